DVCC DC testbench

* set operating point
.param vref=0.9 xref=1.2 vz=0.9 ibias=1u

* device under test with the synapse's resistor, 100 fF on X, XB and Z
xdvcc y1 y2 xref x xb z inc az ibias vdd 0 dvcc
vxsense x xr 0
xr1 xr 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
xr2 xr 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
cx x 0 100f
cxb xb 0 100f
cz z 0 100f

* the DVCC without its sampler, for the Z error that the sampler must remove
xcore y1 y2 xref xc xbc zc inc ibiasc vbpc vcpc vddc 0 dvcc_core
xrc1 xc 0 xbc xref sky130_fd_pr__pfet_01v8 w=1 l=8
xrc2 xc 0 xbc xref sky130_fd_pr__pfet_01v8 w=1 l=8
cxc xc 0 100f
cxbc xbc 0 100f
vzc zc 0 {vz}
vddc vddc 0 {vdd}
vbiasc brailc 0 {vdd}
ibiasc brailc ibiasc {ibias}

* mismatch flag: no mismatch row reads the ramps, so mismatch samples skip them
bmismatch mismatch 0 v = {MC_MM_SWITCH}

* sources: Z held at its run level, bias fed from its own rail
vy1 y1 ramp {vref}
vsweep ramp 0 pwl(0 0 0.6u 0 1.4u -0.21 1.75u -0.21 12.25u 0.21 13u 0)
vy2 y2 0 {vref}
vxref xref 0 {xref}
vz z 0 pwl(0 {vz} 13u {vz} 14u 0.68 14.5u 0.68 25.5u 1.12)
vinc inc 0 {vdd}
vaz az 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vdd vdd 0 {vdd}
vbias brail 0 {vdd}
ibias brail ibias {ibias}

.control
* zero input, sampling: offsets, supply, and the Z error without the sampler
op
let x_offset_abs_mv = 1000 * abs(v(x) - 1.2)
let xcm_offset_mv = 1000 * ((v(x) + v(xb)) / 2 - 1.2)
let z_zero_na = 1e9 * i(vzc)
let z_zero_abs_na = abs(z_zero_na)
let supply_ua = -1e6 * i(vdd) + 1
let supply_level = v(vdd)
set supply_level = $&supply_level
echo "x_offset_abs_mv = $&x_offset_abs_mv"
echo "xcm_offset_mv = $&xcm_offset_mv"
echo "z_zero_na = $&z_zero_na"
echo "z_zero_abs_na = $&z_zero_abs_na"
echo "supply_ua = $&supply_ua"

if v(mismatch) < 0.5

* Each ramp follows an offset sampling phase, which ends at 0.5 us.
* Slow ramps in place of DC sweeps, because a DC sweep of the loops falls back
* to gmin stepping at every point in signoff's HSPICE-compatible mode (five
* minutes a run).  Y1 passes 0.7 V to 1.1 V at 10 mV per 0.25 us from 2 us to
* 12 us, then Z passes 0.7 V to 1.1 V at 20 mV per 0.5 us from 15 us to 25 us.
* Each ramp starts a step early, so that the constant 4 nA that a 100 fF node
* draws on it has settled at the first point, and the differences below cancel
* it.

* decremental: Z sinks the X current
alter vinc dc = 0
tran 0.25u 25.5u 0 0.05u
linearize
let centre = 20
let iz = -i(vz)[8,48]
let ix = i(vxsense)[8,48]
let outer = abs(vector(41) - centre) gt 1
let copy = (iz - iz[centre]) / (ix - ix[centre] + 1 - outer)
let copy_min = vecmin(copy * outer + 1e3 * (1 - outer))
let copy_max = vecmax(copy * outer - 1e3 * (1 - outer))
let even = 100 * abs((iz[40] + iz[0]) / 2 - iz[centre]) / abs((iz[40] - iz[0]) / 2)
let slope = (i(vz)[61,100] - i(vz)[60,99]) / (v(z)[61,100] - v(z)[60,99])
let rout_min = 1e-6 / vecmax(abs(slope))
set copy_min_dec = $&copy_min
set copy_max_dec = $&copy_max
set even_dec = $&even
set rout_dec = $&rout_min

* incremental: Z sources the X current
alter vinc dc = $supply_level
tran 0.25u 25.5u 0 0.05u
linearize
let centre = 20
let step = v(y1)[9,48] - v(y1)[8,47]
let gx = (v(x)[9,48] - v(x)[8,47]) / step
let gxb = -(v(xb)[9,48] - v(xb)[8,47]) / step
let x_gain_min = vecmin(gx)
let x_gain_max = vecmax(gx)
let xb_gain_min = vecmin(gxb)
let xb_gain_max = vecmax(gxb)
echo "x_gain_min = $&x_gain_min"
echo "x_gain_max = $&x_gain_max"
echo "xb_gain_min = $&xb_gain_min"
echo "xb_gain_max = $&xb_gain_max"
let iz = i(vz)[8,48]
let ix = i(vxsense)[8,48]
let outer = abs(vector(41) - centre) gt 1
let copy = (iz - iz[centre]) / (ix - ix[centre] + 1 - outer)
let copy_min = vecmin(copy * outer + 1e3 * (1 - outer))
let copy_max = vecmax(copy * outer - 1e3 * (1 - outer))
let even = 100 * abs((iz[40] + iz[0]) / 2 - iz[centre]) / abs((iz[40] - iz[0]) / 2)
let slope = (i(vz)[61,100] - i(vz)[60,99]) / (v(z)[61,100] - v(z)[60,99])
let rout_min = 1e-6 / vecmax(abs(slope))

* worse of both directions
let z_copy_min = min(copy_min, $copy_min_dec)
let z_copy_max = max(copy_max, $copy_max_dec)
let z_even_pct = max(even, $even_dec)
let z_rout_mohm = min(rout_min, $rout_dec)
echo "z_copy_min = $&z_copy_min"
echo "z_copy_max = $&z_copy_max"
echo "z_even_pct = $&z_even_pct"
echo "z_rout_mohm = $&z_rout_mohm"
end
.endc
.end
