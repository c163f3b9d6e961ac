# p-tap ring around a pfet instead of an nfet

set layout [reuprim::ring_layout {tap p width 0.5 box {0 0 6 4}}]
set fet [reuprim::ring_fet_placed n 1 0.5 {0 0 6 4}]
dict lappend layout shapes {*}[dict get $fet shapes]
cellname create ring_p_case_fet_wrong_type
load ring_p_case_fet_wrong_type
reuprim::paint_layout $layout
save [file join $::env(CASE_DIR) ring_p_case_fet_wrong_type]
