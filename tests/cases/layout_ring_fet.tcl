# Rings of both tap types, each around its transistor

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4} fet 1 w 1 l 0.5}]
cellname create ring_p_case_fet_inside
load ring_p_case_fet_inside
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) ring_p_case_fet_inside]

set layout [reuprim::ring_layout {tap n width 0.5 box {0 0 3 8} fet 1 w 3 l 0.5}]
cellname create ring_n_case_fet_inside
load ring_n_case_fet_inside
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) ring_n_case_fet_inside]
