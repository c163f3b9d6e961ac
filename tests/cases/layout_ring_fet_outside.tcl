# Rings of both tap types with their transistor placed beyond the ring

foreach tap {p n} {
    set layout [reuprim::ring_layout [list tap $tap width 0.5 box {0 0 6 4}]]
    set fet [reuprim::ring_fet_placed $tap 1 0.5 {8 0 14 4}]
    dict lappend layout shapes {*}[dict get $fet shapes]
    cellname create ring_${tap}_case_fet_outside
    load ring_${tap}_case_fet_outside
    reuprim::paint_layout $layout
    save [file join $::env(CASE_DIR) ring_${tap}_case_fet_outside]
}
