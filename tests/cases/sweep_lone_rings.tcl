# Rings with nothing inside, both tap types

set instances {
    ring_p_w0p5_6x4 ring {tap p width 0.5 box {0 0 6 4}}
    ring_n_w0p5_6x4 ring {tap n width 0.5 box {0 0 6 4}}
    ring_p_w1_10x3  ring {tap p width 1 box {0 0 10 3}}
    ring_n_w0p8_3x8 ring {tap n width 0.8 box {0 0 3 8}}
}
