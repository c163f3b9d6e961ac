# MiM array with one dummy unit taken out of its ring

set layout [reuprim::mimarray_layout {unit 4 ratio {1 1}}]
cellname create mimarray_no_dummy
load mimarray_no_dummy
reuprim::paint_layout $layout

# Erase the capacitor layers of the bottom-left unit
box values 0um 0um 4um 4um
erase mimcap
erase mimcc
save [file join $::env(CASE_DIR) mimarray_no_dummy]
