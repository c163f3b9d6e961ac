# Layout rules

# Every number the drawing code needs, in um, each with a short label.  The
# values follow the sky130 periphery rules; Magic's contact types hold the cut
# itself, so contact and via sizes are those of Magic's contact areas.  The
# mim_ entries are the MiM array's own spacing, chosen at or above the rules.
namespace eval reuprim {
    variable rules {}
    foreach {name value label} {
        grid               0.005 "manufacturing grid"
        diff_min_width     0.42  "narrowest transistor finger"
        gate_min_length    0.15  "shortest gate"
        contact            0.17  "li contact, as Magic draws it"
        diff_cont_surround 0.06  "diffusion around a contact"
        gate_to_cont       0.06  "gate to a diffusion contact"
        poly_endcap        0.13  "poly beyond the diffusion"
        poly_spacing       0.21  "poly to poly"
        poly_cont_surround 0.05  "poly around a contact, sides"
        poly_cont_end      0.08  "poly around a contact, ends"
        gate_to_polycont   0.40  "diffusion edge to the gate contact's centre"
        li_width           0.17  "narrowest li"
        li_spacing         0.17  "li to li"
        li_cont_end        0.08  "li beyond a contact"
        li_pad_end         0.09  "li beyond a poly contact"
        mcon               0.17  "li to m1 contact"
        m1_mcon_end        0.06  "m1 beyond an mcon"
        m1_width           0.14  "narrowest m1"
        m1_spacing         0.14  "m1 to m1"
        via1               0.26  "m1 to m2 via"
        via2               0.28  "m2 to m3 via"
        m3_strap           0.40  "width of an m3 strap"
        via1_end           0.05  "metal beyond a via1"
        m2_track           0.36  "width of an m2 track"
        m2_spacing         0.20  "m2 track to track"
        via_track_space    0.30  "gate contact's centre to its first track"
        sd_track_space     0.40  "source and drain tracks to the diffusion"
        strap_space        0.50  "diffusion end to an m1 strap, strap to strap"
        ring_clearance     0.50  "shapes to the guard ring"
        ring_min_width     0.41  "narrowest guard ring"
        tap_reach          15.0  "diffusion to its tap ring, below (LU.2, LU.3)"
        tap_cont_surround  0.12  "tap around its contacts"
        well_surround      0.18  "n-well around an n-tap"
        dnwell_to_ptap     1.0   "isolated p-tap ring to its n-well"
        dnwell_well_in     1.03  "n-well over the deep n-well, inside its edge"
        dnwell_well_out    0.4   "n-well outside the deep n-well's edge"
        dnwell_to_nwell    4.5   "deep n-well to another n-well"
        mim_column_gap     1.2   "MiM array: unit to unit across columns"
        mim_channel        2.4   "MiM array: routing channel between rows"
        mim_contact_in     0.2   "MiM array: capacitor contact inside the unit"
        mim_pad_out        0.01  "MiM array: m4 pad beyond the contact"
        mim_stub           0.6   "MiM array: width of a top-plate stub and track"
        mim_track_space    0.4   "MiM array: unit to its track or tie via"
        mim_via            0.4   "MiM array: m3 to m4 via"
        mim_strap_space    1.4   "MiM array: plate join to a top-plate strap"
        mim_plate_out      0.5   "MiM array: bottom plate beyond the units"
        mim_join           0.6   "MiM array: width of the bottom plate's end joins"
        mim_min_unit       2.0   "MiM array: smallest unit side"
    } {
        dict set rules $name $value
    }
    unset name value label
}

proc reuprim::rule {name} {
    variable rules
    return [dict get $rules $name]
}
