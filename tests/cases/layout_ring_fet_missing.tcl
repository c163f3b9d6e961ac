# Ring named for a transistor, drawn without it

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
cellname create ring_p_case_fet_missing
load ring_p_case_fet_missing
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) ring_p_case_fet_missing]
