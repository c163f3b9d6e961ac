* DVCC

* Amplifier: an nfet pair folded onto pfet cascodes, with a cascoded nfet
* mirror as its load.  INN takes the side of the mirror's input, so T falls
* when INP rises.
.subckt dvcc_amp INP INN T S IBIAS VBF VCP VCN VDD VSS
xpair F1 F2 INN INP S VSS ccpair_n_w2_l1_f2_r1
xfold F1 F2 VBF VDD VDD mirror_p_w0p5_l2_r2x2
xcascode A1 T VCP VCP F1 F2 VDD ccpair_p_w1_l1_f2_r1_split
xload A1 T A1 VCN VSS VSS mirror_n_w0p5_l1_r1x1_c
.ends dvcc_amp

* Class-AB output with its copy for Z.  The sink's gate NG hangs on T through
* a capacitor that RX charges, so both output devices move with T.  The copy
* sinks share the output sinks' drain level behind cascodes on VCN, and the
* copy source's drain is held near X's level by its cascode on VGC.
.subckt dvcc_output OUT T NG ZC VCN VGC VDD VSS
xsource OUT D T VDD VDD mirror_p_w1p5_l1_r1x1
xsink OUT ZC NG VCN VSS VSS mirror_n_w0p5_l1_r4x4_c
xcopy ZC VGC D VDD ring_n_w0p5_3x4p5_fet_w2_l1
.ends dvcc_output

* DVCC without its offset sampler; ZI is the internal Z node
.subckt dvcc_core Y1 Y2 XREF X XB ZI INC RX AZ AZB IBIAS VCP SD VDD VSS

* Bias from IBIAS: nfet units of W=1 L=1 (0.5 uA), pfet units of W=1 L=2
xtailx IBIAS SX IBIAS VSS VSS mirror_n_w0p5_l1_r2x2
xtailxb SXB VBF IBIAS VSS VSS mirror_n_w0p5_l1_r3x2
xsinks VCP VGC IBIAS VSS VSS mirror_n_w0p5_l1_r2x1
xpbias VBF K VBF VDD VDD mirror_p_w0p5_l2_r2x2
xfeeds VCN SD VBF VDD VDD mirror_p_w0p5_l2_r1x2

* pfet cascode bias: a diode above a long device in triode, about 0.3 V
* below VDD at the cascodes' sources
xcptop CP VCP VDD VDD ring_n_w0p5_6x3_fet_w0p42_l4
xcpdiode VCP VCP CP VDD ring_n_w0p5_3x7_fet_w4_l1

* nfet cascode bias: two diodes in series
xcn1 VCN VCN CN VSS ring_p_w0p5_6x3_fet_w0p42_l4
xcn2 CN VCN VSS VSS ring_p_w0p5_6x3_fet_w0p42_l4

* Copy cascode gate: K sits one diode above the XB pair's common source,
* which is XREF, and VGC one pfet diode below K
xkdiode K K SXB VSS ring_p_w0p5_3x7_fet_w4_l1
xgcdiode VGC VGC K VDD ring_n_w0p5_3x7_fet_w4_l1

* Phases; AZB also drives the sampler's switches
xazn AZB AZ VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xazp AZB AZ VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xrxn RXB RX VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xrxp RXB RX VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xincn INCB INC VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xincp INCB INC VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15

* Y1 tied to Y2 while AZ is asserted, n-well on Y2
xtie Y1 AZB Y2 Y2 ring_n_w0p5_2p5x5p5_fet_w3_l0p15

* X: follower of P, which Cc couples to Y1 and RX resets to XREF.  The
* reset is two pfets in series whose middle node follows X once RX falls, so
* that no voltage stands across the channel of the pfet on P.  The half-size
* pfet on P takes back the charge that the opening switch leaves.  Both have
* diffusions on P in an n-well on XREF, forward-biased while P is above XREF.
xcc P Y1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xresetp P RXB MP XREF ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xresetpx MP RXB XREF XREF ring_n_w0p5_2p5x3_fet_w0p42_l0p15
xholdp MP RX X XREF ring_n_w0p5_2p5x3_fet_w0p42_l0p15
xdummyp P RX P XREF ring_n_w0p5_2p5x3_fet_w0p42_l0p15
xampx P X TX SX IBIAS VBF VCP VCN VDD VSS dvcc_amp
xclassx NGX TX sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xresetngx NGX IBIAS RX RXB VSS VDD tgate_n0p42_p0p42_l0p15_f1x1
xmillerx TX X sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
xoutx X TX NGX ZX VCN VGC VDD VSS dvcc_output

* XB: inverting amplifier, gain C1/C2, G shorted to XB while RX is asserted
* by a reset like P's, whose middle node rests on XREF
xgain X XB G mimarray_u3p4_r1x1
xresetg G RXB MG XREF ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xresetgx MG RXB XB XREF ring_n_w0p5_2p5x3_fet_w0p42_l0p15
xholdg MG RX XREF XREF ring_n_w0p5_2p5x3_fet_w0p42_l0p15
xdummyg G RX G XREF ring_n_w0p5_2p5x3_fet_w0p42_l0p15
xampxb XREF G TXB SXB IBIAS VBF VCP VCN VDD VSS dvcc_amp
xclassxb NGXB TXB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xresetngxb NGXB IBIAS RX RXB VSS VDD tgate_n0p42_p0p42_l0p15_f1x1
xmillerxb TXB XB sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27
xoutxb XB TXB NGXB ZXB VCN VGC VDD VSS dvcc_output

* Z: X's copy when INC is high, XB's when it is low.  The idle copy is
* shorted to VSS, so that its node does not swing with the signal.
xsteerx ZX ZI INC INCB VSS VDD tgate_n0p42_p0p42_l0p15_f1x1
xsteerxb ZXB ZI INCB INC VSS VDD tgate_n0p42_p0p42_l0p15_f1x1
xidlex ZX INCB VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xidlexb ZXB INC VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
.ends dvcc_core

* DVCC with its offset sampler.  The sampler's hold node settles while AZ is
* asserted with Y1 tied to Y2, and the internal Z node is reconnected to Z
* after AZ falls.
.subckt dvcc Y1 Y2 XREF X XB Z INC RX AZ IBIAS VDD VSS
xcore Y1 Y2 XREF X XB ZI INC RX AZ AZB IBIAS VCP SD VDD VSS dvcc_core

* Offset sampler: a degenerated, cascoded nfet that samples near the run
* level, fed from a cascoded pfet source
xdiode ZI HOLD AZS AZSB VSS VDD tgate_n0p42_p0p84_l0p15_f1x1
xhold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsamplec ZI XREF SM VSS ring_p_w0p5_4x3p5_fet_w1_l2
xsample SM HOLD SS VSS ring_p_w0p5_6x4p5_fet_w2_l4
xsampler SS XREF VSS VSS ring_p_w0p5_6x3_fet_w0p42_l4
xsbiasc ZI VCP SD VDD ring_n_w0p5_3x4p5_fet_w2_l1
xzswitch ZI Z AZDB AZD VSS VDD tgate_n2_p4_l0p15_f2x2

* Switch drive: the Z switch closes two gate delays after the diode switch opens
xsn AZS AZB VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xsp AZS AZB VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xsbn AZSB AZS VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xsbp AZSB AZS VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xdn AZD AZSB VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xdp AZD AZSB VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
xdbn AZDB AZD VSS VSS ring_p_w0p5_2p5x3_fet_w0p42_l0p15
xdbp AZDB AZD VDD VDD ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15
.ends dvcc
