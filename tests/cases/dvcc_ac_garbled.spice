* Ideal DVCC for the AC bench, cut off
* Ideal sources model the cell for the bench tests only. They are never part of a signed-off block.
.subckt dvcc Y1 Y2 XREF X XB Z INC RX AZ IBIAS VDD VSS

* load Y1
cy1 Y1 VSS 12f

* drive X: gain 1, one pole at 15.9 MHz
bxin xin VSS v = v(Y1, Y2
rxq xin xq 10k
cxq xq VSS 1p
bxout xout VSS v = v(XREF) + v(xq)
vxsense xout X
