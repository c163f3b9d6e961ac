# Pair whose left dummy has its outer diffusion cut off from the drain

set layout [reuprim::ccpair_layout {type n w 1.5 l 0.5 nf 2 rows 1 ring 0.5}]
cellname create ccpair_n_dummy_joins
load ccpair_n_dummy_joins
reuprim::paint_layout $layout

# Take the outer region's metal off its track, leaving it on its own net
set pitch [dict get $layout pitch]
set sd [expr {$pitch - 0.5}]
box values [expr {-$sd}]um -20um 0um 20um
erase m1
erase via1
save [file join $::env(CASE_DIR) ccpair_n_dummy_joins]
