DVCC DC testbench

* set operating point
.param vref=0.9 xref=1.2 vz=0.9 ibias=1u

* device under test with the synapse's resistor and 100 fF on X and XB; Z is
* held by its source
xdvcc y1 y2 xref x xb z inc rx az ibias vdd 0 dvcc
vxsense x xr 0
xr1 xr 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
xr2 xr 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
cx x 0 100f
cxb xb 0 100f

* the DVCC without its sampler, for the Z error that the sampler must remove;
* its feed for the sampler is tied to its supply, because a floating drain
* there sent the operating point to gmin stepping
xcore y1 y2 xref xc xbc zc inc rx az azbc ibiasc vcpc vddc vddc 0 dvcc_core
xrc1 xc 0 xbc xref sky130_fd_pr__pfet_01v8 w=1 l=8
xrc2 xc 0 xbc xref sky130_fd_pr__pfet_01v8 w=1 l=8
cxc xc 0 100f
cxbc xbc 0 100f
vzc zc 0 {vz}
vddc vddc 0 {vdd}
vbiasc brailc 0 {vdd}
ibiasc brailc ibiasc {ibias}

* mismatch flag: no mismatch row reads the ramps, so mismatch samples skip them
.csparam mismatch={MC_MM_SWITCH}

* the bias current comes from its own rail and counts in the supply
.csparam ibias_ua={ibias * 1e6}

* Sources.  RX falls at 0.5 us and AZ at 1.5 us, and the offsets are read
* 1 us later.  From 2.5 us Y1 steps to 0.69 V and ramps to 1.11 V at
* 50 mV/us, then Z does the same with Y1 = Y2.  At 21.3 us INC falls, RX and
* AZ are asserted again for the other direction, and both ramps repeat
* 21.3 us later.
vy1 y1 ramp {vref}
vsweep ramp 0 pwl(0 0 2.5u 0 2.7u -0.21 3.2u -0.21 11.6u 0.21 11.8u 0.21 12u 0
+ 23.8u 0 24u -0.21 24.5u -0.21 32.9u 0.21 33.1u 0.21 33.3u 0)
vy2 y2 0 {vref}
vxref xref 0 {xref}
vz z 0 pwl(0 {vz} 12u {vz} 12.2u 0.69 12.7u 0.69 21.1u 1.11 21.3u {vz}
+ 33.3u {vz} 33.5u 0.69 34u 0.69 42.4u 1.11 42.6u {vz})
vinc inc 0 pwl(0 {vdd} 21.3u {vdd} 21.301u 0)
vrx rx 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 21.3u 0 21.301u {vdd} 21.8u {vdd} 21.801u 0)
vaz az 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 21.3u 0 21.301u {vdd} 22.8u {vdd} 22.801u 0)
vdd vdd 0 {vdd}
vbias brail 0 {vdd}
ibias brail ibias {ibias}

* Gear integration, because the trapezoidal rule rings in the current of a
* source that holds a capacitive node
.option method=gear

.control
if mismatch > 0.5
  tran 0.1u 2.6u 0 20n
else
  tran 0.1u 42.6u 0 50n
end

* offsets, supply and the core's Z error 1 us after AZ falls, and the steps
* of X and XB when RX falls
meas tran x_level avg v(x) from = 2.4u to = 2.5u
meas tran xb_level avg v(xb) from = 2.4u to = 2.5u
meas tran x_reset avg v(x) from = 0.4u to = 0.49u
meas tran xb_reset avg v(xb) from = 0.4u to = 0.49u
meas tran x_released avg v(x) from = 1.3u to = 1.4u
meas tran xb_released avg v(xb) from = 1.3u to = 1.4u
meas tran z_zero avg i(vzc) from = 2.4u to = 2.5u
meas tran supply avg i(vdd) from = 2.4u to = 2.5u
let x_offset_abs_mv = 1000 * abs(x_level - 1.2)
let xcm_offset_mv = 1000 * ((x_level + xb_level) / 2 - 1.2)
let z_zero_na = 1e9 * z_zero
let z_zero_abs_na = abs(z_zero_na)
let supply_ua = -1e6 * supply + ibias_ua
let x_step_mv = 1000 * (x_released - x_reset)
let xb_step_mv = 1000 * (xb_released - xb_reset)
echo "x_offset_abs_mv = $&x_offset_abs_mv"
echo "xcm_offset_mv = $&xcm_offset_mv"
echo "z_zero_na = $&z_zero_na"
echo "z_zero_abs_na = $&z_zero_abs_na"
echo "supply_ua = $&supply_ua"
echo "x_step_mv = $&x_step_mv"
echo "xb_step_mv = $&xb_step_mv"

if mismatch < 0.5

* drift of X and XB over the first pass, both read with Y1 = Y2
meas tran x_after avg v(x) from = 21.2u to = 21.3u
meas tran xb_after avg v(xb) from = 21.2u to = 21.3u
let x_drift_mv = 1000 * (x_after - x_level)
let xb_drift_mv = 1000 * (xb_after - xb_level)
echo "x_drift_mv = $&x_drift_mv"
echo "xb_drift_mv = $&xb_drift_mv"

* Samples every 10 mV, 0.2 us apart on the 0.1 us grid: Y1 from 0.70 V at
* 3.4 us, Z from 0.70 V at 12.9 us, and the same 21.3 us later with INC low
linearize
let step = 2
let index = 34 + step * vector(41)
let zindex = 129 + step * vector(41)
let offset = 213
let centre = 20
let outer = abs(vector(41) - centre) gt 1

let direction = 0
while direction < 2
  let vy = vector(41)
  let vx = vector(41)
  let vxb = vector(41)
  let ix = vector(41)
  let iz = vector(41)
  let vzr = vector(41)
  let izr = vector(41)
  let k = 0
  while k < 41
    let vy[k] = v(y1)[index[k]]
    let vx[k] = v(x)[index[k]]
    let vxb[k] = v(xb)[index[k]]
    let ix[k] = i(vxsense)[index[k]]
    let iz[k] = i(vz)[index[k]]
    let vzr[k] = v(z)[zindex[k]]
    let izr[k] = i(vz)[zindex[k]]
    let k = k + 1
  end

  * Z pushes the X current out when INC is high and sinks it when INC is low
  if direction > 0.5
    let iz = -iz
  end
  let dy = vy[1,40] - vy[0,39]
  let gx = (vx[1,40] - vx[0,39]) / dy
  let gxb = -(vxb[1,40] - vxb[0,39]) / dy
  let copy = (iz - iz[centre]) / (ix - ix[centre] + 1 - outer)
  let copy_min = vecmin(copy * outer + 1e3 * (1 - outer))
  let copy_max = vecmax(copy * outer - 1e3 * (1 - outer))
  let even = 100 * abs((iz[40] + iz[0]) / 2 - iz[centre]) / abs((iz[40] - iz[0]) / 2)
  let slope = (izr[1,40] - izr[0,39]) / (vzr[1,40] - vzr[0,39])
  let rout = 1e-6 / vecmax(abs(slope))
  if direction < 0.5
    let x_gain_min = vecmin(gx)
    let x_gain_max = vecmax(gx)
    let xb_gain_min = vecmin(gxb)
    let xb_gain_max = vecmax(gxb)
    let z_copy_min = copy_min
    let z_copy_max = copy_max
    let z_even_pct = even
    let z_rout_mohm = rout
  else
    let x_gain_min = min(x_gain_min, vecmin(gx))
    let x_gain_max = max(x_gain_max, vecmax(gx))
    let xb_gain_min = min(xb_gain_min, vecmin(gxb))
    let xb_gain_max = max(xb_gain_max, vecmax(gxb))
    let z_copy_min = min(z_copy_min, copy_min)
    let z_copy_max = max(z_copy_max, copy_max)
    let z_even_pct = max(z_even_pct, even)
    let z_rout_mohm = min(z_rout_mohm, rout)
  end
  let index = index + offset
  let zindex = zindex + offset
  let direction = direction + 1
end

* worse of both directions
echo "x_gain_min = $&x_gain_min"
echo "x_gain_max = $&x_gain_max"
echo "xb_gain_min = $&xb_gain_min"
echo "xb_gain_max = $&xb_gain_max"
echo "z_copy_min = $&z_copy_min"
echo "z_copy_max = $&z_copy_max"
echo "z_even_pct = $&z_even_pct"
echo "z_rout_mohm = $&z_rout_mohm"
end
.endc
.end
