# Ring with a gap in its right side

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
cellname create ring_p_gap_right
load ring_p_gap_right
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the right side
box values 6um 1um 6.5um 1.15um
erase
save [file join $::env(CASE_DIR) ring_p_gap_right]
