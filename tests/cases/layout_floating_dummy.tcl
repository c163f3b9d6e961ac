# Pair whose left dummy gate is cut off from the ring

set layout [reuprim::ccpair_layout {type n w 1.5 l 0.5 nf 2 rows 1 ring 0.5}]
cellname create ccpair_n_floating_dummy
load ccpair_n_floating_dummy
reuprim::paint_layout $layout

# Cut the li tie between the dummy's gate pad and the ring
lassign [dict get $layout box] x1 y1 x2 y2
set ring [expr {$x1 + 0.5}]
box values [expr {$ring + 0.2}]um ${y1}um [expr {$ring + 0.4}]um ${y2}um
erase li
save [file join $::env(CASE_DIR) ccpair_n_floating_dummy]
