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
    ccpair_p_w3_l1_f4_r2      ccpair {type p w 3 l 1 nf 4 rows 2 ring 0.5}
    ccpair_p_w3_l2_f2_r2      ccpair {type p w 3 l 2 nf 2 rows 2 ring 0.5}
    ccpair_p_w1p5_l0p5_f2_r1  ccpair {type p w 1.5 l 0.5 nf 2 rows 1 ring 0.5}
    ccpair_p_w1p5_l0p15_f4_r2 ccpair {type p w 1.5 l 0.15 nf 4 rows 2 ring 0.5}
    ccpair_p_w3_l0p15_f4_r1   ccpair {type p w 3 l 0.15 nf 4 rows 1 ring 0.5}
    ccpair_p_w1p5_l2_f2_r1    ccpair {type p w 1.5 l 2 nf 2 rows 1 ring 0.5}
    ring_p_w0p5_6x4           ring   {tap p width 0.5 box {0 0 6 4}}
    ring_n_w0p5_6x4           ring   {tap n width 0.5 box {0 0 6 4}}
    ring_p_w1_10x3            ring   {tap p width 1 box {0 0 10 3}}
}
