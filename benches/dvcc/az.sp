DVCC offset sampling testbench

* set operating point
.param vref=0.9 xref=1.2 vz=0.9 ibias=1u

* device under test with the synapse's resistor, 100 fF on X, XB and Z
xdvcc y1 y2 xref x xb z inc az ibias vdd 0 dvcc
xr1 x 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
xr2 x 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
cx x 0 100f
cxb xb 0 100f
cz z 0 100f

* sources: Y1 = Y2 and Z held at the run level throughout
* AZ is asserted at the operating point and falls at 0.5 us (incremental).
* INC falls and AZ rises at 12 us, and AZ falls again at 14 us (decremental).
vy1 y1 0 {vref}
vy2 y2 0 {vref}
vxref xref 0 {xref}
vz z 0 {vz}
vinc inc 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
vaz az 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0)
vdd vdd 0 {vdd}
vbias brail 0 {vdd}
ibias brail ibias {ibias}

* The residual is a few nA of a few uA in every branch, so the default
* tolerances leave it in the integration error.  Gear integration, because
* the trapezoidal rule rings in the current of vz.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear

.control
tran 10n 25.5u 0 20n

* Z current 1 us and 11 us after each sampling phase, 100 ns averages
let iz = 1e9 * i(vz)
meas tran inc_early avg iz from = 1.45u to = 1.55u
meas tran inc_late avg iz from = 11.45u to = 11.55u
meas tran dec_early avg iz from = 14.95u to = 15.05u
meas tran dec_late avg iz from = 24.95u to = 25.05u

* hold node across the first sampling phase's end
meas tran hold_sampled avg v(xdvcc.hold) from = 0.4u to = 0.49u
meas tran hold_early avg v(xdvcc.hold) from = 1.45u to = 1.55u
meas tran hold_late avg v(xdvcc.hold) from = 11.45u to = 11.55u
meas tran sample_level avg v(xdvcc.zi) from = 0.4u to = 0.49u
let z_hold_step_uv = 1e6 * (hold_early - hold_sampled)
let z_hold_drift_uv = 1e6 * (hold_late - hold_early)
let z_sample_level_v = sample_level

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
.endc
.end
