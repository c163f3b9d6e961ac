# Mirror without the dummy at the left end of its row

set layout [reuprim::mirror_layout {type n w 2 l 1 ratio {1 2} cascode 0 ring 0.5}]
cellname create mirror_n_no_dummy
load mirror_n_no_dummy
reuprim::paint_layout $layout

# Take out the poly of the left dummy, pad and contact with it
box values 0um -20um 1um 20um
erase poly
erase pc
save [file join $::env(CASE_DIR) mirror_n_no_dummy]
