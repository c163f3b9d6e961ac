# Ring around its transistor with a gap in its right side

set layout [reuprim::ring_layout {tap n width 0.5 box {0 0 6 4} fet 1 w 1 l 0.5}]
cellname create ring_n_case_fet_gap
load ring_n_case_fet_gap
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the right side
box values 6um 2um 6.5um 2.15um
erase
save [file join $::env(CASE_DIR) ring_n_case_fet_gap]
