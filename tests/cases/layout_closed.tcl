# Pair and ring as drawn

set layout [reuprim::ccpair_layout {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}]
cellname create ccpair_n_closed
load ccpair_n_closed
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) ccpair_n_closed]

set layout [reuprim::ring_layout {tap n width 0.5 box {0 0 6 4}}]
cellname create ring_n_closed
load ring_n_closed
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) ring_n_closed]
