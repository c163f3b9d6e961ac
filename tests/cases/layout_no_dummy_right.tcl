# Pair without the dummy at the right end of its row

set layout [reuprim::ccpair_layout {type n w 1.5 l 0.5 nf 2 rows 1 ring 0.5}]
cellname create ccpair_n_no_dummy_right
load ccpair_n_no_dummy_right
reuprim::paint_layout $layout

# Take out the poly of the dummy at the right end, pad and contact with it
set pitch [dict get $layout pitch]
set count [expr {[llength [lindex [dict get $layout pattern] 0]] + 2}]
set left [expr {($count - 1) * $pitch}]
box values ${left}um -20um [expr {$left + 0.5}]um 20um
erase poly
erase pc
save [file join $::env(CASE_DIR) ccpair_n_no_dummy_right]
