# Ring with a gap in its bottom side

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
cellname create ring_p_gap_bottom
load ring_p_gap_bottom
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the bottom side
box values 3um -0.5um 3.15um 0um
erase
save [file join $::env(CASE_DIR) ring_p_gap_bottom]
