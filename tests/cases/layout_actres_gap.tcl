# Active resistor whose ring has a gap in its top side

set layout [reuprim::actres_layout {w 1 l 8 nf 1 ring 0.5}]
cellname create actres_gap
load actres_gap
reuprim::paint_layout $layout

# Cut a slot of one minimum tap width (0.15 um) across the top side
lassign [dict get $layout box] x1 y1 x2 y2
box values [expr {$x1 + 2}]um [expr {$y2 - 0.5}]um [expr {$x1 + 2.15}]um ${y2}um
erase
save [file join $::env(CASE_DIR) actres_gap]
