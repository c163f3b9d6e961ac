# Layout rules

# Every number the drawing code needs, in um.  The values follow the
# sky130 periphery rules; Magic's contact types hold the cut itself, so
# contact and via sizes are those of Magic's contact areas.
namespace eval reuprim {
    variable rules [dict create \
        grid              0.005 \
        diff_min_width    0.42 \
        gate_min_length   0.15 \
        contact           0.17 \
        diff_cont_surround 0.06 \
        gate_to_cont      0.06 \
        poly_endcap       0.13 \
        poly_spacing      0.21 \
        poly_cont_surround 0.05 \
        poly_cont_end     0.08 \
        gate_to_polycont  0.40 \
        li_width          0.17 \
        li_spacing        0.17 \
        li_cont_end       0.08 \
        li_pad_end        0.09 \
        mcon              0.17 \
        m1_mcon_end       0.06 \
        m1_width          0.14 \
        m1_spacing        0.14 \
        via1              0.26 \
        via2              0.28 \
        m3_strap          0.40 \
        via1_end          0.05 \
        m2_track          0.36 \
        m2_spacing        0.20 \
        via_track_space   0.30 \
        sd_track_space    0.40 \
        strap_space       0.50 \
        ring_clearance    0.50 \
        ring_min_width    0.41 \
        tap_cont_surround 0.12 \
        well_surround     0.18 \
        dnwell_to_ptap    1.0 \
        dnwell_well_in    1.03 \
        dnwell_well_out   0.4 \
        dnwell_to_nwell   4.5 \
    ]
}

proc reuprim::rule {name} {
    variable rules
    return [dict get $rules $name]
}
