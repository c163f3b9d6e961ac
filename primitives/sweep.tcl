# Primitive instances
#
# Each entry is a cell name, its generator and its parameters.  The name
# must be the one that the parameters make, so the build refuses a copy error.

set instances {
    ccpair_n_w3_l1_f4_r2      ccpair {type n w 3 l 1 nf 4 rows 2 ring 0.5}
    ccpair_n_w3_l1_f4_r1      ccpair {type n w 3 l 1 nf 4 rows 1 ring 0.5}
    ccpair_n_w1p5_l0p5_f2_r2  ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ccpair_n_w1p5_l0p15_f2_r1 ccpair {type n w 1.5 l 0.15 nf 2 rows 1 ring 0.5}
    ccpair_n_w3_l0p5_f2_r1    ccpair {type n w 3 l 0.5 nf 2 rows 1 ring 0.5}
    ccpair_n_w1p5_l1_f4_r2    ccpair {type n w 1.5 l 1 nf 4 rows 2 ring 0.5}
    ccpair_n_w0p42_l0p15_f2_r2 ccpair {type n w 0.42 l 0.15 nf 2 rows 2 ring 0.5}
    ccpair_n_w2_l0p5_f8_r1    ccpair {type n w 2 l 0.5 nf 8 rows 1 ring 0.5}
    ccpair_p_w3_l1_f4_r2      ccpair {type p w 3 l 1 nf 4 rows 2 ring 0.5}
    ccpair_p_w4_l4_f6_r2_g1   ccpair {type p w 4 l 4 nf 6 rows 2 ring 1}
    ccpair_p_w3_l2_f2_r2      ccpair {type p w 3 l 2 nf 2 rows 2 ring 0.5}
    ccpair_p_w1p5_l0p5_f2_r1  ccpair {type p w 1.5 l 0.5 nf 2 rows 1 ring 0.5}
    ccpair_p_w1p5_l0p15_f4_r2 ccpair {type p w 1.5 l 0.15 nf 4 rows 2 ring 0.5}
    ccpair_p_w3_l0p15_f4_r1   ccpair {type p w 3 l 0.15 nf 4 rows 1 ring 0.5}
    ccpair_p_w1p5_l2_f2_r1    ccpair {type p w 1.5 l 2 nf 2 rows 1 ring 0.5}
    ccpair_n_w2_l1_f2_r1_split ccpair {type n w 2 l 1 nf 2 rows 1 split 1 ring 0.5}
    ccpair_n_w1_l2_f4_r2_split ccpair {type n w 1 l 2 nf 4 rows 2 split 1 ring 0.5}
    ccpair_p_w2_l2_f2_r1_split ccpair {type p w 2 l 2 nf 2 rows 1 split 1 ring 0.5}
    mirror_n_w1_l8_r1x1       mirror {type n w 1 l 8 ratio {1 1} cascode 0 ring 0.5}
    mirror_n_w1_l8_r1x1_c     mirror {type n w 1 l 8 ratio {1 1} cascode 1 ring 0.5}
    mirror_n_w2_l1_r1x2       mirror {type n w 2 l 1 ratio {1 2} cascode 0 ring 0.5}
    mirror_n_w2_l1_r1x4_c     mirror {type n w 2 l 1 ratio {1 4} cascode 1 ring 0.5}
    mirror_p_w2_l2_r2x3       mirror {type p w 2 l 2 ratio {2 3} cascode 0 ring 0.5}
    mirror_p_w1_l8_r1x2_c     mirror {type p w 1 l 8 ratio {1 2} cascode 1 ring 0.5}
    mirror_p_w1_l4_r1x4       mirror {type p w 1 l 4 ratio {1 4} cascode 0 ring 0.5}
    mirror_n_w0p42_l0p15_r1x1 mirror {type n w 0.42 l 0.15 ratio {1 1} cascode 0 ring 0.5}
    mirror_n_w4_l2_r3x2_c     mirror {type n w 4 l 2 ratio {3 2} cascode 1 ring 0.5}
    mirror_n_w1_l8_r1x1_c_rows4 mirror {type n w 1 l 8 ratio {1 1} cascode 1 rows 4 ring 0.5}
    mirror_p_w1_l4_r1x4_rows5 mirror {type p w 1 l 4 ratio {1 4} cascode 0 rows 5 ring 0.5}
    mirror_n_w1_l8_r4x1       mirror {type n w 1 l 8 ratio {4 1} cascode 0 ring 0.5}
    mirror_p_w2_l2_r3x3       mirror {type p w 2 l 2 ratio {3 3} cascode 0 ring 0.5}
    mirror_p_w4_l2_r6x6_rows2 mirror {type p w 4 l 2 ratio {6 6} cascode 0 rows 2 ring 0.5}
    mirror_p_w0p5_l8_r1x1     mirror {type p w 0.5 l 8 ratio {1 1} cascode 0 ring 0.5}
    ccpair_n_w1_l2_f2_r1      ccpair {type n w 1 l 2 nf 2 rows 1 ring 0.5}
    actres_w1_l8_f1           actres {w 1 l 8 nf 1 ring 0.5}
    actres_w1_l4_f2           actres {w 1 l 4 nf 2 ring 0.5}
    actres_w2_l8_f2           actres {w 2 l 8 nf 2 ring 0.5}
    actres_w0p42_l0p15_f1     actres {w 0.42 l 0.15 nf 1 ring 0.5}
    actres_w1_l16_f4          actres {w 1 l 16 nf 4 ring 0.5}
    actres_w1_l16_f4_rows4    actres {w 1 l 16 nf 4 rows 4 ring 0.5}
    actres_w2_l8_f2_rows4     actres {w 2 l 8 nf 2 rows 4 ring 0.5}
    tgate_n2_p4_l0p15_f22x22  tgate  {wn 2 wp 4 l 0.15 nfn 22 nfp 22 ring 0.5}
    tgate_n1_p2_l0p15_f1x1    tgate  {wn 1 wp 2 l 0.15 nfn 1 nfp 1 ring 0.5}
    tgate_n0p42_p0p84_l0p5_f2x2 tgate {wn 0.42 wp 0.84 l 0.5 nfn 2 nfp 2 ring 0.5}
    tgate_n0p42_p0p84_l4_f1x1_iso tgate {wn 0.42 wp 0.84 l 4 nfn 1 nfp 1 ring 0.5 iso 1}
    tgate_n0p42_p0p84_l0p15_f1x1 tgate {wn 0.42 wp 0.84 l 0.15 nfn 1 nfp 1 ring 0.5}
    mimarray_u30_r2x1         mimarray {unit 30 ratio {2 1}}
    mimarray_u5_r2x1          mimarray {unit 5 ratio {2 1}}
    mimarray_u4_r1x1          mimarray {unit 4 ratio {1 1}}
    mimarray_u3_r1x3          mimarray {unit 3 ratio {1 3}}
    mimarray_u2_r4x1          mimarray {unit 2 ratio {4 1}}
    mimarray_u10_r3x2         mimarray {unit 10 ratio {3 2}}
    ring_p_w0p5_6x4_fet_w1_l0p5      ring {tap p width 0.5 box {0 0 6 4} fet 1 w 1 l 0.5}
    ring_n_w0p5_6x4_fet_w0p42_l0p15  ring {tap n width 0.5 box {0 0 6 4} fet 1 w 0.42 l 0.15}
    ring_p_w1_10x3_fet_w0p8_l2       ring {tap p width 1 box {0 0 10 3} fet 1 w 0.8 l 2}
    ring_n_w0p8_3x8_fet_w3_l0p5      ring {tap n width 0.8 box {0 0 3 8} fet 1 w 3 l 0.5}
    ccpair_n_w2_l1_f2_r1      ccpair {type n w 2 l 1 nf 2 rows 1 ring 0.5}
    ccpair_p_w1_l1_f2_r1_split ccpair {type p w 1 l 1 nf 2 rows 1 split 1 ring 0.5}
    mirror_p_w0p5_l2_r2x2     mirror {type p w 0.5 l 2 ratio {2 2} cascode 0 ring 0.5}
    mirror_p_w0p5_l2_r1x2     mirror {type p w 0.5 l 2 ratio {1 2} cascode 0 ring 0.5}
    mirror_n_w0p5_l1_r1x1_c   mirror {type n w 0.5 l 1 ratio {1 1} cascode 1 ring 0.5}
    mirror_p_w1p5_l1_r1x1     mirror {type p w 1.5 l 1 ratio {1 1} cascode 0 ring 0.5}
    mirror_n_w0p5_l1_r4x4_c   mirror {type n w 0.5 l 1 ratio {4 4} cascode 1 ring 0.5}
    mirror_n_w0p5_l1_r2x2     mirror {type n w 0.5 l 1 ratio {2 2} cascode 0 ring 0.5}
    mirror_n_w0p5_l1_r3x2     mirror {type n w 0.5 l 1 ratio {3 2} cascode 0 ring 0.5}
    mirror_n_w0p5_l1_r2x1     mirror {type n w 0.5 l 1 ratio {2 1} cascode 0 ring 0.5}
    tgate_n0p42_p0p42_l0p15_f1x1 tgate {wn 0.42 wp 0.42 l 0.15 nfn 1 nfp 1 ring 0.5}
    tgate_n2_p4_l0p15_f2x2    tgate  {wn 2 wp 4 l 0.15 nfn 2 nfp 2 ring 0.5}
    mimarray_u3p4_r1x1        mimarray {unit 3.4 ratio {1 1}}
    ring_n_w0p5_3x4p5_fet_w2_l1      ring {tap n width 0.5 box {0 0 3 4.5} fet 1 w 2 l 1}
    ring_n_w0p5_6x3_fet_w0p42_l4     ring {tap n width 0.5 box {0 0 6 3} fet 1 w 0.42 l 4}
    ring_n_w0p5_3x7_fet_w4_l1        ring {tap n width 0.5 box {0 0 3 7} fet 1 w 4 l 1}
    ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15 ring {tap n width 0.5 box {0 0 2.5 3.5} fet 1 w 0.84 l 0.15}
    ring_n_w0p5_2p5x3_fet_w0p42_l0p15 ring {tap n width 0.5 box {0 0 2.5 3} fet 1 w 0.42 l 0.15}
    ring_n_w0p5_2p5x5p5_fet_w3_l0p15 ring {tap n width 0.5 box {0 0 2.5 5.5} fet 1 w 3 l 0.15}
    ring_p_w0p5_3x7_fet_w4_l1        ring {tap p width 0.5 box {0 0 3 7} fet 1 w 4 l 1}
    ring_p_w0p5_2p5x3_fet_w0p42_l0p15 ring {tap p width 0.5 box {0 0 2.5 3} fet 1 w 0.42 l 0.15}
    ring_p_w0p5_4x3p5_fet_w1_l2      ring {tap p width 0.5 box {0 0 4 3.5} fet 1 w 1 l 2}
    ring_p_w0p5_6x4p5_fet_w2_l4      ring {tap p width 0.5 box {0 0 6 4.5} fet 1 w 2 l 4}
    ring_p_w0p5_6x3_fet_w0p42_l4     ring {tap p width 0.5 box {0 0 6 3} fet 1 w 0.42 l 4}
}
