* DVCC

* Transconductor: split-tail pair with Krummenacher-Joehl degeneration
.subckt dvcc_gm P M DP DM VBN VSS
xpair DP DM P M S1 S2 VSS ccpair_n_w2_l1_f2_r1_split
xdegen S1 S2 P M MID VSS ccpair_n_w1_l2_f2_r1
xtail S1 S2 VBN VSS VSS mirror_n_w1_l8_r1x1
.ends dvcc_gm

* One output loop: OUT - FBREF follows INP - INM, with a half-size copy
* of the output stage's sink on COPY
.subckt dvcc_loop INP INM OUT FBREF COPY N VBN VBP VCP VCN VDD VSS
xin INP INM B A VBN VSS dvcc_gm
xfb OUT FBREF A B VBN VSS dvcc_gm
xsource A B VBP VDD VDD mirror_p_w2_l2_r3x3
xcascode OA N VCP VCP A B VDD ccpair_p_w2_l2_f2_r1_split
xload OA N OA VSS VSS mirror_n_w1_l8_r1x1
xsink OUT COPY N VCN VSS VSS mirror_n_w2_l1_r2x1_c
.ends dvcc_loop

.subckt dvcc Y1 Y2 XREF X XB Z INC AZ IBIAS VDD VSS

* Bias from IBIAS
xbias IBIAS VCP IBIAS VSS VSS mirror_n_w1_l8_r4x1
xsinks VBP VCP IBIAS VSS VSS mirror_n_w1_l8_r1x1
xpbias VBP VCN VBP VDD VDD mirror_p_w2_l2_r2x3
xcpbias VCP VCP VCP VDD VDD mirror_p_w0p5_l8_r1x1
xcnbias VCN VCN VCN VSS VSS mirror_n_w1_l8_r1x1

* X and XB loops, XB driven from X
xloopx Y1 Y2 X XREF CA NX IBIAS VBP VCP VCN VDD VSS dvcc_loop
xloopxb XREF X XB XREF CB NXB IBIAS VBP VCP VCN VDD VSS dvcc_loop
xoutsource X XB VBP VDD VDD mirror_p_w4_l2_r6x6_rows2
xcomp NX NXB VSS mimarray_u4_r1x1

* Z: copies of both sinks, one of them turned by a PMOS mirror
xzmirror PD Z PD VCP VDD VDD mirror_p_w2_l2_r3x3_c
xinvn INCB INC VSS VSS ring_p_w0p5_6x4_fet_w1_l0p5
xinvp INCB INC VDD VDD ring_n_w0p8_3x8_fet_w3_l0p5
xsteer1 CA Z INC INCB VSS VDD tgate_n4_p8_l0p15_f4x2
xsteer2 CB PD INC INCB VSS VDD tgate_n4_p8_l0p15_f4x2
xsteer3 CA PD INCB INC VSS VDD tgate_n4_p8_l0p15_f4x2
xsteer4 CB Z INCB INC VSS VDD tgate_n4_p8_l0p15_f4x2
.ends dvcc
