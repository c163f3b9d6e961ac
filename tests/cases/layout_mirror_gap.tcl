# Mirror whose ring has a gap in its bottom side

set layout [reuprim::mirror_layout {type n w 2 l 1 ratio {1 2} cascode 1 ring 0.5}]
cellname create mirror_n_gap
load mirror_n_gap
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the bottom side
lassign [dict get $layout box] x1 y1 x2 y2
box values [expr {$x1 + 2}]um ${y1}um [expr {$x1 + 2.15}]um [expr {$y1 + 0.5}]um
erase
save [file join $::env(CASE_DIR) mirror_n_gap]
