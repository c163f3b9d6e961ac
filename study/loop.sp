synapse study loop at one frequency and mode

* run settings
.param freq=1meg inc=1 static=0 amplitude=0.2 vdd=1.8 vp=0 greset=0
.param vref_level=0.9 xref_level=1.2 points=600
.param period={1/freq}
.param trelease={(ceil(1.875u*freq-0.25)+0.25)/freq}
.param tstop={trelease+2.02*period}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-5 chgtol=1e-16
.include synapse_study.sp
.include sequencer.sp

* supplies and references
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vxref xref 0 {xref_level}
vvp vp 0 {vp}
vvgr vgr 0 {vp+greset}
vinc inc 0 {inc*vdd}

* input about VREF, zero at t = 0, current sensed into IN
vsig source vref sin(0 {amplitude} {freq})
vsense source in 0

* sequencer clock and peak strobe; static runs never release the integrator
vclk clk 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
vpeak peak 0 pulse(0 {vdd*(1-static)} {0.25/freq} 0.1n 0.1n {0.1/freq} {1/freq})
xseq clk peak rg rgb rx rxb mv mvb yin yinb zc zcb sequencer level={vdd}

* the run driver may change the cell to synapse_bootstrap or synapse_fallback
xsyn in vref xref vp vgr inc vdd 0 rg rgb rx rxb mv mvb yin yinb zc zcb synapse_antiphase

* window of the second full period after release, read back in .control
vwindow window 0 {trelease+period}
vperiod periodnode 0 {period}
vmode modenode 0 {inc}

.tran {period/points} {tstop} 0 {period/points}
.save v(in) v(vref) i(vsense) i(vvdd) v(window) v(periodnode) v(modenode) v(xsyn.vc) v(xsyn.g)
+ i(v.xsyn.xcore.vzsense) i(v.xsyn.xcore.vrxsense) i(v.xsyn.xcore.vmvsense) i(v.xsyn.vgatesense) v(mv) v(rg)

.control
set num_threads=1
run

* window
let start = v(window)[0]
let stop = start + v(periodnode)[0]
let vin = v(in) - v(vref)
let iin = i(vsense)
meas tran vpeak max vin from=$&start to=$&stop
let edge = 0.1 * vpeak

* slopes by central difference at +-10% of the peak
meas tran tfall when vin=0 fall=1 from=$&start
meas tran trise when vin=0 rise=1 from=$&start
meas tran ifall_hi find iin when vin=$&edge fall=1 from=$&start
meas tran ifall_lo find iin when vin=-$&edge fall=1 from=$&start
meas tran irise_lo find iin when vin=-$&edge rise=1 from=$&start
meas tran irise_hi find iin when vin=$&edge rise=1 from=$&start
let slope_fall = (ifall_hi - ifall_lo) / (2 * edge)
let slope_rise = (irise_hi - irise_lo) / (2 * edge)
let incremental = v(modenode)[0]
if incremental > 0.5
  let gmax_gmin = slope_fall / slope_rise
else
  let gmax_gmin = slope_rise / slope_fall
end
let static_ratio = max(slope_fall, slope_rise) / min(slope_fall, slope_rise)

* pinch
meas tran izero_fall find iin when vin=0 fall=1 from=$&start
meas tran izero_rise find iin when vin=0 rise=1 from=$&start
let iabs = abs(iin)
meas tran ipeak max iabs from=$&start to=$&stop
let pinch_pct = 100 * max(abs(izero_fall), abs(izero_rise)) / ipeak

* signed lobes, integral of i dv over each half of the window
let power = iin * deriv(vin)
meas tran lobe_head integ power from=$&start to=$&tfall
meas tran lobe_neg integ power from=$&tfall to=$&trise
meas tran lobe_tail integ power from=$&trise to=$&stop
let lobe_pos = lobe_head + lobe_tail

* supply and DC currents
let isupply = -i(vvdd)
meas tran supply avg isupply from=$&start to=$&stop
let supply_ua = supply * 1e6
meas tran iz_mean avg i(v.xsyn.xcore.vzsense) from=$&start to=$&stop
meas tran irx_mean avg i(v.xsyn.xcore.vrxsense) from=$&start to=$&stop
meas tran imv_mean avg i(v.xsyn.xcore.vmvsense) from=$&start to=$&stop
meas tran ileak_gate avg i(v.xsyn.vgatesense) from=$&start to=$&stop

* drift of the integrating node and of the multiplier gate against it
let vc = v(xsyn.vc)
let gate_to_node = v(xsyn.g) - v(xsyn.vc)
meas tran vc_begin find vc at=$&start
meas tran vc_end find vc at=$&stop
meas tran gate_begin find gate_to_node at=$&start
meas tran gate_end find gate_to_node at=$&stop
let vc_offset = (vc - v(vref)) * 1e3
let settle_time = start - v(periodnode)[0] - 2e-9
meas tran node_settle find vc_offset at=$&settle_time
meas tran vc_low min vc from=$&start to=$&stop
meas tran vc_high max vc from=$&start to=$&stop
let node_drift = (vc_end - vc_begin) / v(periodnode)[0] * 1e-3
let gate_drift = (gate_end - gate_begin) / v(periodnode)[0] * 1e-3

* report
echo "measure_start = $&start"
echo "slope_fall = $&slope_fall"
echo "slope_rise = $&slope_rise"
echo "gmax_gmin = $&gmax_gmin"
echo "static_ratio = $&static_ratio"
echo "pinch_pct = $&pinch_pct"
echo "lobe_pos = $&lobe_pos"
echo "lobe_neg = $&lobe_neg"
echo "supply_ua = $&supply_ua"
let iz_na = iz_mean * 1e9
let rx_na = irx_mean * 1e9
let mv_na = imv_mean * 1e9
let gate_na = ileak_gate * 1e9
echo "iz_na = $&iz_na"
echo "reset_switch_na = $&rx_na"
echo "move_switch_na = $&mv_na"
echo "gate_switch_na = $&gate_na"
echo "node_drift_mv_per_us = $&node_drift"
echo "gate_drift_mv_per_us = $&gate_drift"
echo "node_settle_mv = $&node_settle"
echo "node_low = $&vc_low"
echo "node_high = $&vc_high"
write loop.raw time v(in) v(vref) i(vsense) i(vvdd) v(xsyn.vc) v(xsyn.g) v(mv) v(rg)
.endc
.end
