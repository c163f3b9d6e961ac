* Ideal DVCC, Z directions exchanged
* Ideal sources model the cell for the bench tests only. They are never part of a signed-off block.
.subckt dvcc_core Y1 Y2 XREF X XB ZI INC RX AZ AZB IBIAS VCP SD VDD VSS

* load Y1, tie it to Y2 through 10 kohm while AZ is asserted
ry1 Y1 VSS 1meg
btie Y1 Y2 i = v(Y1, Y2) / 10k / (1 + exp((v(VDD) / 2 - v(AZ)) / 0.005))
bazb AZB VSS v = v(VDD) - v(AZ)

* drive X: gain 1, 0.25/V square term, 2 mV below XREF, and sense its current
bx xo VSS v = v(XREF) - 0.002 + 1.0 * v(Y1, Y2) + 0.25 * v(Y1, Y2) * v(Y1, Y2)
vxsense xo X 0

* drive XB: gain -1, the same square term and offset
bxb XB VSS v = v(XREF) - 0.002 - 1.0 * v(Y1, Y2) + 0.25 * v(Y1, Y2) * v(Y1, Y2)

* copy X to Z: 0.9 with a 10 % rectified term when INC is high, 1.0 with 4 % when low
bz VSS ZI i = (v(INC) > v(VDD) / 2)
+ ? (0.9 * (i(vxsense) + 0.1 * abs(i(vxsense))) + (0.9 - v(ZI)) / 50meg)
+ : (-1.0 * (i(vxsense) + 0.04 * abs(i(vxsense))) + (0.9 - v(ZI)) / 20meg)
izoffset ZI VSS 3n

* load the bias nodes and draw the supply
rbias IBIAS VSS 100k
rvcp VCP VSS 1meg
rsd SD VSS 1meg
isupply VDD VSS 25u
.ends dvcc_core

.subckt dvcc Y1 Y2 XREF X XB Z INC RX AZ IBIAS VDD VSS
xcore Y1 Y2 XREF xc xbc zcore INC RX AZ AZB IBIAS VCP SD VDD VSS dvcc_core

* Reset of X and XB, kept outside the core so that the core's Z error reads
* its offset current alone.  The held node sits at 0 V while RX is asserted
* and charges at 1 V/us once RX falls.  X and XB follow it up to 11.5 V only,
* which is reached between the Y1 and Z ramps, so that the Z ramp sees no
* drift current.
chold held VSS 1p
icharge VSS held 1u
breset held VSS i = v(held) * 0.01 / (1 + exp((v(VDD) / 2 - v(RX)) / 0.005))
brelease released VSS v = 1 / (1 + exp((v(RX) - v(VDD) / 2) / 0.005))

* Step X by -2 mV and drift it by 0.1 mV/us, XB by -0.62 mV and -0.1 mV/us.
* X and XB meet again 6.9 us after RX falls, at the middle of each Y1 ramp,
* so that the copy and even-order rows see no resistor current at Y1 = Y2.
bxreset X xc v = -0.002 * v(released) + 1e-4 * min(v(held), 11.5)
bxbreset XB xbc v = -0.00062 * v(released) - 1e-4 * min(v(held), 11.5)

* disconnect Z from the core while AZ is asserted
bzswitch zcore Z i = v(zcore, Z) * 1e-3 / (1 + exp((v(AZ) - v(VDD) / 2) / 0.005))
.ends dvcc
