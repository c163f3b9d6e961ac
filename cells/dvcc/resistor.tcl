# Active resistor sizes
# Written by cells/dvcc/size.tcl from a triode probe at tt, 27 C; do not edit.

set resistor_sizes {
    w            1
    l            8
    count        2
    vsg          1.2
    primitive    actres_w1_l8_f1
    req_target   1.2e+05
    req_formula  1.194e+05
    upcox        7.278e-05
    vth          0.9699
}
