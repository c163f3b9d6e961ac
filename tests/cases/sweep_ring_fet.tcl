# Rings around a transistor, both tap types, one box exactly as large as the transistor needs

set instances {
    ring_p_w0p5_6x4_fet_w1_l0p5         ring {tap p width 0.5 box {0 0 6 4} fet 1 w 1 l 0.5}
    ring_n_w0p5_1p94x2p525_fet_w0p42_l0p15 ring {tap n width 0.5 box {0 0 1.94 2.525} fet 1 w 0.42 l 0.15}
}
