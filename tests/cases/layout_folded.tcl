# Folded mirror and resistor as the generators draw them

foreach {name generator parameters} {
    mirror_n_folded mirror {type n w 2 l 1 ratio {1 1} cascode 1 rows 2 ring 0.5}
    actres_folded   actres {w 1 l 4 nf 2 rows 4 ring 0.5}
} {
    set layout [reuprim::${generator}_layout $parameters]
    cellname create $name
    load $name
    reuprim::paint_layout $layout
    save [file join $::env(CASE_DIR) $name]
}
