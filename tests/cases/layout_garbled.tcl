# Layout file that is not a Magic layout

set channel [open [file join $::env(CASE_DIR) ccpair_n_garbled.mag] w]
puts $channel "this is not a layout"
close $channel
