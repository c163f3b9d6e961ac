# Active resistor without the dummy at the right end of its row

set layout [reuprim::actres_layout {w 1 l 4 nf 2 ring 0.5}]
cellname create actres_no_dummy
load actres_no_dummy
reuprim::paint_layout $layout

# Take out the poly of the right dummy, pad and contact with it
set left [expr {5 * [dict get $layout pitch]}]
box values ${left}um -20um [expr {$left + 4}]um 20um
erase poly
erase pc
save [file join $::env(CASE_DIR) actres_no_dummy]
