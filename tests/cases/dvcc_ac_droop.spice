* Ideal DVCC for the AC bench: droop and peaking on X, one pole on XB
* Ideal sources model the cell for the bench tests only. They are never part of a signed-off block.
.subckt dvcc Y1 Y2 XREF X XB Z INC RX AZ IBIAS VDD VSS

* load Y1
cy1 Y1 VSS 18f

* couple Y1 to the amplifier input, which AZ ties to Y2 and which floats once AZ falls
cyin Y1 yin 1p
sswitch yin Y2 AZ VSS azswitch
.model azswitch sw vt=0.9 vh=0 ron=1k roff=1e12

* Drive X: a shelf from 2.65 MHz to 5.3 MHz halves the gain, and Q = 3.16 at
* 25.2 MHz lifts it again, so that it falls 3 dB below its low-frequency value
* at 4.2 MHz, climbs back at 12.8 MHz and falls again at 31.9 MHz. X drifts
* down by 40 uV/us once AZ falls.
bxin xin VSS v = v(yin, Y2)
rxs1 xin xs 3k
rxs2 xs xs2 3k
cxs xs2 VSS 10p
bxq xq0 VSS v = v(xs)
rxq xq0 xq1 2k
lxq xq1 xq2 40u
cxq xq2 VSS 1p
bxout xout VSS v = v(XREF) + ((v(RX) < v(VDD) / 2) ? v(xq2) : 0) - 40 * max(time - 1u, 0)

* give X 120 ohm at DC, 60 ohm at high frequency, and sense its current
rxo1 xout xo1 60
rxo2 xo1 xo2 60
cxo xo1 xo2 2.6526n
vxsense xo2 X 0

* drive XB: gain -1, one pole at 31.8 MHz, drifting by 40 uV/us once AZ falls
bxbin xbin VSS v = -v(yin, Y2)
rxbq xbin xbq 5k
cxbq xbq VSS 1p
bxbout xbout VSS v = v(XREF) + ((v(RX) < v(VDD) / 2) ? v(xbq) : 0) + 40 * max(time - 1u, 0)
rxbo xbout XB 10

* copy to Z the current into the resistor at 1.05, through one pole at 40 MHz
bxcopy xcopy VSS v = v(X)
vload xcopy xload 0
cload xload VSS 100f
bzin zin VSS v = 1.05e6 * (i(vxsense) - i(vload))
rzq zin zq 1k
czq zq VSS 3.9789p
bz VSS Z i = (v(AZ) < v(VDD) / 2) ? ((v(INC) > v(VDD) / 2) ? 1e-6 * v(zq) : -1e-6 * v(zq)) : 0

* load IBIAS and draw the supply
rbias IBIAS VSS 100k
isupply VDD VSS 25u
.ends dvcc
