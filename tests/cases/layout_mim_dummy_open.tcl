# MiM array whose bottom-left dummy unit has its top plate off the bottom plate

set layout [reuprim::mimarray_layout {unit 4 ratio {1 1}}]
cellname create mimarray_dummy_open
load mimarray_dummy_open
reuprim::paint_layout $layout

# Erase the via that ties the unit's top plate down
box values 4um 0um 5.2um 4um
erase via3
save [file join $::env(CASE_DIR) mimarray_dummy_open]
