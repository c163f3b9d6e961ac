* Ideal DVCC, cut off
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

* copy X to Z: 1.0 with a 4 % rectified term when INC is high, 0.9 with 10 % when low
bz VSS ZI i = (v(INC) > v(VDD) / 2)
+ ? (1.0 * (i(vxsense) +
