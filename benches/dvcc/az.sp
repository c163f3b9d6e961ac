DVCC offset sampling testbench

* set operating point
.param vref=0.9 xref=1.2 vz=0.9 ibias=1u vaway=1.1

* device under test with the synapse's resistor and 100 fF on X and XB; Z is
* held by its source
xdvcc y1 y2 xref x xb z inc rx az ibias vdd 0 dvcc
xr1 x 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
xr2 x 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
cx x 0 100f
cxb xb 0 100f

* Y1 driven through a switch like the synapse's, open while AZ is asserted
xinput drive y1 azoff az 0 vdd ydrive
.subckt ydrive a b en enb vss vdd
xn a en b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends ydrive
bazoff azoff 0 v = v(vdd) - v(az)

* Sources, with Z held at the run level throughout.  RX and AZ are asserted
* at the operating point, RX falls at 0.5 us and AZ at 1.5 us (incremental).
* The node that drives Y1 moves 0.2 V away at 12.5 us.  At 13 us INC falls
* and RX and AZ rise while Y1's node is still away; it returns at 14.5 us,
* RX falls at 14 us and AZ at 15 us (decremental).
vdrive drive 0 pwl(0 {vref} 12.5u {vref} 12.6u {vaway} 14.5u {vaway} 14.6u {vref})
vy2 y2 0 {vref}
vxref xref 0 {xref}
vz z 0 {vz}
vinc inc 0 pwl(0 {vdd} 13u {vdd} 13.001u 0)
vrx rx 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0)
vaz az 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 13u 0 13.001u {vdd} 15u {vdd} 15.001u 0)
vdd vdd 0 {vdd}
vbias brail 0 {vdd}
ibias brail ibias {ibias}

* The residual is a few nA of a few uA in every branch, so the default
* tolerances leave it in the integration error.  Gear integration, because
* the trapezoidal rule rings in the current of vz.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear

.control
tran 10n 26u 0 20n

* Z current 1 us and 11 us after each sampling phase, 100 ns averages
let iz = 1e9 * i(vz)
meas tran inc_early avg iz from = 2.45u to = 2.55u
meas tran inc_late avg iz from = 12.35u to = 12.45u
meas tran dec_early avg iz from = 15.95u to = 16.05u
meas tran dec_late avg iz from = 25.9u to = 26u

* hold node across the first sampling phase's end, and Y1 at the end of the
* second phase
meas tran hold_sampled avg v(xdvcc.hold) from = 1.4u to = 1.49u
meas tran hold_early avg v(xdvcc.hold) from = 2.45u to = 2.55u
meas tran hold_late avg v(xdvcc.hold) from = 12.35u to = 12.45u
meas tran sample_level avg v(xdvcc.zi) from = 1.4u to = 1.49u
meas tran y1_tied avg v(y1) from = 14.9u to = 14.99u
let z_hold_step_uv = 1e6 * (hold_early - hold_sampled)
let z_hold_drift_uv = 1e6 * (hold_late - hold_early)
let z_sample_level_v = sample_level
let y1_tie_error_mv = 1000 * (y1_tied - 0.9)

* worse direction
let residual_inc = abs(inc_early)
let residual_dec = abs(dec_early)
let drift_inc = abs(inc_late - inc_early)
let drift_dec = abs(dec_late - dec_early)
let z_residual_abs_na = residual_inc
if residual_dec gt residual_inc
  let z_residual_abs_na = residual_dec
end
let z_drift_abs_na = drift_inc
if drift_dec gt drift_inc
  let z_drift_abs_na = drift_dec
end
echo "z_residual_inc_na = $&inc_early"
echo "z_residual_dec_na = $&dec_early"
echo "z_residual_abs_na = $&z_residual_abs_na"
echo "z_drift_abs_na = $&z_drift_abs_na"
echo "z_hold_step_uv = $&z_hold_step_uv"
echo "z_hold_drift_uv = $&z_hold_drift_uv"
echo "z_sample_level_v = $&z_sample_level_v"
echo "y1_tie_error_mv = $&y1_tie_error_mv"
.endc
.end
