# Ring with a gap in its top side

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
cellname create ring_p_gap_top
load ring_p_gap_top
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the top side
box values 3um 4um 3.15um 4.5um
erase
save [file join $::env(CASE_DIR) ring_p_gap_top]
