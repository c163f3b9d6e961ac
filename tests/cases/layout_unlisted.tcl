# Cell of no primitive in the check's table

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
cellname create widget_1
load widget_1
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) widget_1]
