* DVCC

* Transconductor: split-tail pair with triode degeneration.  The degeneration
* gate sits one replica Vgs above the pair's sources, so the degeneration
* follows neither the input common mode nor the falling input.
.subckt dvcc_gm P M DP DM VG VBN VSS
xpair DP DM P M S1 S2 VSS ccpair_n_w2_l0p5_f2_r1_split
xdegen1 S1 VG MID VSS ring_p_w0p5_10x3_fet_w0p42_l8
xdegen2 S2 VG MID VSS ring_p_w0p5_10x3_fet_w0p42_l8
xreplica1 VG VG S1 VSS ring_p_w0p5_10x3_fet_w0p42_l8
xreplica2 VG VG S2 VSS ring_p_w0p5_10x3_fet_w0p42_l8
xtail S1 S2 VBN VSS VSS mirror_n_w8_l4_r4x4
.ends dvcc_gm

* One output loop: OUT - FBREF follows INP - INM, with a half-size copy
* of the output stage's sink on COPY
.subckt dvcc_loop INP INM OUT FBREF COPY N VBN VBP VBF VCP VCN VDD VSS
xin INP INM B A VGIN VBN VSS dvcc_gm
xfb OUT FBREF A B VGFB VBN VSS dvcc_gm
xreplica VGIN VGFB VBP VDD VDD mirror_p_w2_l2_r2x2
xsource A B VBF VDD VDD mirror_p_w1_l8_r10x10
xcascode OA N VCP VCP A B VDD ccpair_p_w2_l2_f2_r1_split
xload OA N OA VSS VSS mirror_n_w1_l4_r2x2
xsink OUT COPY N VCN VSS VSS mirror_n_w2_l1_r2x1_c
xmiller N N OUT mimarray_u2_r4x1
.ends dvcc_loop

* DVCC without its offset sampler; ZI is the internal Z node
.subckt dvcc_core Y1 Y2 XREF X XB ZI INC IBIAS VBP VCP VDD VSS

* Bias from IBIAS
xbias IBIAS IBIAS IBIAS VSS VSS mirror_n_w8_l4_r4x4
xbiasout VBP VCP IBIAS VSS VSS mirror_n_w8_l4_r2x2
xbiasfold VBF VBF IBIAS VSS VSS mirror_n_w8_l4_r1x1
xpbias VBP VCN VBP VDD VDD mirror_p_w2_l2_r2x2
xfbias VBF VBF VBF VDD VDD mirror_p_w1_l8_r1x1
xcpbias VCP VCP VDD VDD ring_n_w0p5_18x3_fet_w0p5_l16
xcnbias1 VCN VCN CN VSS ring_p_w0p5_10x3_fet_w0p42_l8
xcnbias2 CN VCN VSS VSS ring_p_w0p5_10x3_fet_w0p42_l8

* X loop from Y1 - Y2, XB loop from Y2 - Y1
xloopx Y1 Y2 X XREF CA NX IBIAS VBP VBF VCP VCN VDD VSS dvcc_loop
xloopxb Y2 Y1 XB XREF CB NXB IBIAS VBP VBF VCP VCN VDD VSS dvcc_loop
xoutsource X XB VBP VDD VDD mirror_p_w4_l2_r14x14_rows2

* Z: copies of both sinks, one of them turned by a PMOS mirror, steered by INC
xzmirror PD ZI PD VCP VDD VDD mirror_p_w2_l2_r3x3_c
xinvn INCB INC VSS VSS ring_p_w0p5_6x4_fet_w1_l0p5
xinvp INCB INC VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
xsteer1 CA ZI INC INCB VSS VDD tgate_n4_p8_l0p15_f4x2
xsteer2 CB PD INC INCB VSS VDD tgate_n4_p8_l0p15_f4x2
xsteer3 CA PD INCB INC VSS VDD tgate_n4_p8_l0p15_f4x2
xsteer4 CB ZI INCB INC VSS VDD tgate_n4_p8_l0p15_f4x2
.ends dvcc_core

* DVCC with its offset sampler.  The sampler's hold node settles while AZ is
* asserted with Y1 = Y2, and the internal Z node is reconnected to Z after AZ
* falls.
.subckt dvcc Y1 Y2 XREF X XB Z INC AZ IBIAS VDD VSS
xcore Y1 Y2 XREF X XB ZI INC IBIAS VBP VCP VDD VSS dvcc_core

* Offset sampler, its source degenerated so that it samples near the run level
xdiode ZI HOLD AZS AZSB VSS VDD tgate_n0p42_p0p84_l0p15_f1x1
xhold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsample ZI ZI HOLD XREF SOURCE VSS mirror_n_w1_l8_r1x1_c
xdegen1 SOURCE XREF VSS VSS ring_p_w0p5_10x3_fet_w0p42_l8
xdegen2 SOURCE XREF VSS VSS ring_p_w0p5_10x3_fet_w0p42_l8
xsbias ZI ZI VBP VCP VDD VDD mirror_p_w2_l2_r3x3_c
xzswitch ZI Z AZDB AZD VSS VDD tgate_n0p42_p0p84_l0p15_f1x1

* Switch drive: the Z switch closes two gate delays after the diode switch opens
xinv1n AZB AZ VSS VSS ring_p_w0p5_6x4_fet_w1_l0p5
xinv1p AZB AZ VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
xinv2n AZS AZB VSS VSS ring_p_w0p5_6x4_fet_w1_l0p5
xinv2p AZS AZB VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
xinv3n AZSB AZS VSS VSS ring_p_w0p5_6x4_fet_w1_l0p5
xinv3p AZSB AZS VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
xinv4n AZD AZSB VSS VSS ring_p_w1_10x3_fet_w0p8_l2
xinv4p AZD AZSB VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
xinv5n AZDB AZD VSS VSS ring_p_w0p5_6x4_fet_w1_l0p5
xinv5p AZDB AZD VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
.ends dvcc
