# Synapse sizes from the bias-scheme study
#
# Written by hand from the study's tables (Bias-scheme study, sections
# Corners and crossings, Drift of the multiplier gate and The choice).  The
# later steps read this dictionary; lengths and widths are in um, capacitor
# sides in um of cap_mim_m3_1, levels in V.

set synapse_sizes {
    scheme {
        multiplier_gate  level_shifted
        resistor_drive   antiphase
    }
    levels {
        vref        0.9
        xref        1.2
        vp          0.0
        gate_reset  vp
        node_reset  xref
        node_run    vref
    }
    multiplier {type p w 4 l 0.15 well vref}
    resistor {type p w 1 l 8 count 2 gates vp well xref between {x xb} primitive actres_w1_l8_f1}
    integrating_capacitor {side 45}
    level_shift_capacitor {side 32}
    gate_switch {type n w 0.42 l 4 well isolated body gate off vss}
    node_switches {wn 18 wp 36 l 0.15}
    z_steering_switches {wn 12 wp 24 l 0.15}
    sequence_us {
        gate_release      0.375
        node_move         0.875
        release_armed     1.875
        release           first_positive_peak
    }
    dvcc {
        outputs          {x xb z}
        y_input_ff       20
        x_output_kohm    1
        pole_mhz         50
        z_output_mohm    10
    }
}
