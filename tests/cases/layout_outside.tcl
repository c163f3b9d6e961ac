# Pair with a transistor placed outside its ring

set layout [reuprim::ccpair_layout {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}]
cellname create ccpair_n_outside
load ccpair_n_outside
reuprim::paint_layout $layout

# Paint a gate two um beyond the ring's right side
lassign [dict get $layout box] x1 y1 x2 y2
box values [expr {$x2 + 2}]um 0um [expr {$x2 + 3}]um 1um
paint ndiff
box values [expr {$x2 + 2.4}]um -0.2um [expr {$x2 + 2.6}]um 1.2um
paint poly
save [file join $::env(CASE_DIR) ccpair_n_outside]
