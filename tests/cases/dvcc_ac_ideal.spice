* Ideal DVCC for the AC bench: one pole on X, peaking on XB
* Ideal sources model the cell for the bench tests only. They are never part of a signed-off block.
.subckt dvcc Y1 Y2 XREF X XB Z INC RX AZ IBIAS VDD VSS

* load Y1
cy1 Y1 VSS 12f

* couple Y1 to the amplifier input, which AZ ties to Y2 and which floats once AZ falls
cyin Y1 yin 1p
sswitch yin Y2 AZ VSS azswitch
.model azswitch sw vt=0.9 vh=0 ron=1k roff=1e12

* drive X: gain 1, one pole at 15.9 MHz, held at XREF while RX is high
bxin xin VSS v = v(yin, Y2)
rxq xin xq 10k
cxq xq VSS 1p
bxout xout VSS v = v(XREF) + ((v(RX) < v(VDD) / 2) ? v(xq) : 0)

* give X 100 ohm at DC, 50 ohm at high frequency, and sense its current
rxo1 xout xo1 50
rxo2 xo1 xo2 50
cxo xo1 xo2 3.1831n
vxsense xo2 X 0

* drive XB: gain -1, Q = 1.24 at 25.2 MHz
bxbin xbin VSS v = -v(yin, Y2)
rxbq xbin xbq1 5.1k
lxbq xbq1 xbq2 40u
cxbq xbq2 VSS 1p
bxbout xbout VSS v = v(XREF) + ((v(RX) < v(VDD) / 2) ? v(xbq2) : 0)
rxbo xbout XB 10

* Copy to Z the current into the resistor, which is the X current less that of
* the bench's 100 fF, so that Iz/Ix is this cell's own pole at 25 MHz.
bxcopy xcopy VSS v = v(X)
vload xcopy xload 0
cload xload VSS 100f
bzin zin VSS v = 1e6 * (i(vxsense) - i(vload))
rzq zin zq 1k
czq zq VSS 6.3662p
bz VSS Z i = (v(AZ) < v(VDD) / 2) ? ((v(INC) > v(VDD) / 2) ? 1e-6 * v(zq) : -1e-6 * v(zq)) : 0

* load IBIAS and draw the supply
rbias IBIAS VSS 100k
isupply VDD VSS 25u
.ends dvcc
