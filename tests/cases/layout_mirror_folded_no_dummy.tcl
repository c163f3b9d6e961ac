# Mirror in two rows whose second row lacks the dummy at its right end

set layout [reuprim::mirror_layout {type n w 2 l 1 ratio {1 1} cascode 0 rows 2 ring 0.5}]
cellname create mirror_n_folded_no_dummy
load mirror_n_folded_no_dummy
reuprim::paint_layout $layout

# Take out the poly of the last finger of the second row, pad and contact with it
set pitch [dict get $layout pitch]
set count [expr {[llength [lindex [dict get $layout pattern] 1]] + 2}]
set left [expr {($count - 1) * $pitch}]
set edge [lindex [dict get $layout edges] 1]
box values ${left}um [expr {$edge - 0.5}]um [expr {$left + 1}]um [expr {$edge + 3.5}]um
erase poly
erase pc
save [file join $::env(CASE_DIR) mirror_n_folded_no_dummy]
