# Pairs with split sources, in one row and in two

set instances {
    ccpair_n_w2_l1_f2_r1_split ccpair {type n w 2 l 1 nf 2 rows 1 split 1 ring 0.5}
    ccpair_p_w1_l2_f4_r2_split ccpair {type p w 1 l 2 nf 4 rows 2 split 1 ring 0.5}
}
