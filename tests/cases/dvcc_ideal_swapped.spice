* Ideal DVCC, X and XB swapped, Z inverted
* Ideal sources model the cell for the bench tests only. They are never part of a signed-off block.
.subckt dvcc Y1 Y2 XREF X XB Z INC AZ IBIAS VDD VSS

* load Y1
cy1 Y1 VSS 12f
ry1 Y1 VSS 1meg

* drive X with the XB signal: gain -1, 0.25/V square term
bxin xin VSS v = -1.0 * v(Y1, Y2) + 0.25 * v(Y1, Y2) * v(Y1, Y2)
rxq xin xq1 10k
lxq xq1 xq2 100u
cxq xq2 VSS 1p
bxout xout VSS v = v(XREF) - 0.002 + v(xq2)

* give X 20 ohm at DC, 10 ohm at high frequency, and sense its current
rxo1 xout xo1 10
rxo2 xo1 xo2 10
cxo xo1 xo2 10n
vxsense xo2 X 0

* drive XB with the X signal: gain 1, the same square term and offset
bxbin xbin VSS v = 1.0 * v(Y1, Y2) + 0.25 * v(Y1, Y2) * v(Y1, Y2)
rxbq xbin xbq1 10k
lxbq xbq1 xbq2 100u
cxbq xbq2 VSS 0.25p
bxbout xbout VSS v = v(XREF) - 0.002 + v(xbq2)
rxbo xbout XB 10

* copy X to Z with the INC sense inverted: sunk when INC is high, pushed out when low
bz VSS Z i = (v(INC) > v(VDD) / 2)
+ ? (-1.0 * (i(vxsense) + 0.04 * abs(i(vxsense))) + (0.9 - v(Z)) / 20meg)
+ : (0.9 * (i(vxsense) + 0.1 * abs(i(vxsense))) + (0.9 - v(Z)) / 50meg)
izoffset Z VSS 3n

* load IBIAS and draw the supply
rbias IBIAS VSS 100k
isupply VDD VSS 25u
.ends dvcc

* the same cell as the DVCC without its sampler, AZ low
.subckt dvcc_core Y1 Y2 XREF X XB ZI INC IBIAS VBP VCP VDD VSS
xcell Y1 Y2 XREF X XB ZI INC VSS IBIAS VDD VSS dvcc
rvbp VBP VSS 1meg
rvcp VCP VSS 1meg
.ends dvcc_core
