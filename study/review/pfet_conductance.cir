pfet_01v8 channel conductance at 10 mV drain to source
.param width=2 length=2 vsource=1.2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vs s 0 {vsource}
vd s d 0.01
vsg s g 1.2
xm1 d g s s sky130_fd_pr__pfet_01v8 w={width} l={length}

.control
set num_threads=1
set wr_singlescale

* resistor device of the conductance table
echo "running W=2 L=2 at VSG 0.8 V to 1.5 V"
alterparam width=2
alterparam length=2
alterparam vsource=1.2
reset
dc vsg 0.8 1.5 0.005
let gpath = -i(vd)/0.01
let slope = deriv(gpath)/gpath
meas dc g_w2l2_vsg0p9 find gpath at=0.9
meas dc g_w2l2_vsg1p2 find gpath at=1.2
meas dc slope_w2l2_vsg0p9 find slope at=0.9
meas dc slope_w2l2_vsg1p2 find slope at=1.2
wrdata pfet_conductance_w2l2.dat gpath

* resistor device of the spread study
echo "running W=1 L=4"
alterparam width=1
alterparam length=4
reset
dc vsg 0.8 1.5 0.005
let gpath = -i(vd)/0.01
let slope = deriv(gpath)/gpath
meas dc g_w1l4_vsg0p9 find gpath at=0.9
meas dc g_w1l4_vsg1p2 find gpath at=1.2
meas dc slope_w1l4_vsg0p9 find slope at=0.9
meas dc slope_w1l4_vsg1p2 find slope at=1.2
wrdata pfet_conductance_w1l4.dat gpath

* multiplier, source and n-well on VREF
echo "running multiplier W=4 L=0.15"
alterparam width=4
alterparam length=0.15
alterparam vsource=0.9
reset
dc vsg 0.8 1.5 0.005
let gpath = -i(vd)/0.01
let slope = deriv(gpath)/gpath
meas dc g_w4l0p15_vsg0p9 find gpath at=0.9
meas dc g_w4l0p15_vsg1p2 find gpath at=1.2
meas dc slope_w4l0p15_vsg0p9 find slope at=0.9
meas dc slope_w4l0p15_vsg1p2 find slope at=1.2
wrdata pfet_conductance_w4l0p15.dat gpath

.endc
.end
