# Ring with a gap in its left side

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
cellname create ring_p_gap_left
load ring_p_gap_left
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the left side
box values -0.5um 1um 0um 1.15um
erase
save [file join $::env(CASE_DIR) ring_p_gap_left]
