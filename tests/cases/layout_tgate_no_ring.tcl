# Transmission gate without the p-tap ring around its nfet

set layout [reuprim::tgate_layout {wn 1 wp 2 l 0.15 nfn 2 nfp 2 ring 0.5}]
set layout [dict set layout shapes [lsearch -all -inline -not -regexp [dict get $layout shapes] {^(psd|psc) }]]
cellname create tgate_no_ring
load tgate_no_ring
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) tgate_no_ring]
