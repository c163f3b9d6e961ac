actres formula and even-order testbench

* set the synapse's antiphase drive: A and B move by plus and minus v about XREF
.param xref=1.2 vp=0 width=1 length=8 fingers=1 vds=0.01 step=0.005

xres a b vp vp xref actres_w1_l8_f1
va a 0 {xref}
vb b 0 {xref}

* folded resistor, for the even-order residue only
xfolded af bf vp vp xref actres_w1_l16_f4_rows4
vaf af 0 {xref}
vbf bf 0 {xref}
vxref xref 0 {xref}
vvp vp 0 {vp}

* The resistor sees no supply in the synapse (its n-well is on XREF), so VDD
* connects to nothing here; the rows still step it.
vvdd vdd 0 {vdd}

* one finger of the resistor's PMOS in triode at its source-gate voltage, for upCox and Vth
xprobe drain gate xref xref sky130_fd_pr__pfet_01v8 w={width} l={length}
vdrain drain 0 {xref-vds}
vgate gate 0 {vp}

* sizes and levels, read back by the analysis
vsize size 0 {2*fingers*width/length}
vlength lsize 0 {length/width}
vvds vdsval 0 {vds}
vstep stepval 0 {step}

.control
op

* Values go into variables, because each op opens a plot of its own.
let vsg = v(xref) - v(vp)
set vsg = "$&vsg"
let ratio = v(size)
set ratio = "$&ratio"
let shape = v(lsize)
set shape = "$&shape"
let vds = v(vdsval)
set vds = "$&vds"
let step = v(stepval)
set step = "$&step"
let low = v(vp) - step / 2
let high = v(vp) + step / 2
set gate_low = "$&low"
set gate_high = "$&high"
let plus = v(xref) + 0.01
let minus = v(xref) - 0.01
set small_plus = "$&plus"
set small_minus = "$&minus"
let plus = v(xref) + 0.2
let minus = v(xref) - 0.2
set peak_plus = "$&plus"
set peak_minus = "$&minus"

* upCox and Vth by linear extrapolation of the triode current
alter vgate dc = $gate_low
op
let current = abs(i(vdrain))
set current_plus = "$&current"
alter vgate dc = $gate_high
op
let current = abs(i(vdrain))
let slope = ($current_plus - current) / $step
let upcox = slope * $shape / $vds
let vth = $vsg - ($current_plus + current) / (2 * slope) - $vds / 2
let req_formula = 1 / (2 * upcox * $ratio * ($vsg - vth))
set upcox = "$&upcox"
set vth = "$&vth"
set req_formula = "$&req_formula"

* measured resistance at plus and minus 10 mV
alter va dc = $small_plus
alter vb dc = $small_minus
op
let current = -i(va)
set current_plus = "$&current"
alter va dc = $small_minus
alter vb dc = $small_plus
op
let req = 0.02 / ($current_plus + i(va))
let error = 100 * abs(req - $req_formula) / $req_formula
set req = "$&req"
set req_error_pct = "$&error"

* even-order residue at plus and minus 0.2 V, the worse of both resistors
alter va dc = $peak_plus
alter vb dc = $peak_minus
alter vaf dc = $peak_plus
alter vbf dc = $peak_minus
op
let current = -i(va)
set current_plus = "$&current"
let current = -i(vaf)
set folded_plus = "$&current"
alter va dc = $peak_minus
alter vb dc = $peak_plus
alter vaf dc = $peak_minus
alter vbf dc = $peak_plus
op
let even_reference = 100 * abs($current_plus - i(va)) / abs($current_plus + i(va))
let even_folded = 100 * abs($folded_plus - i(vaf)) / abs($folded_plus + i(vaf))
let even = max(even_reference, even_folded)
set even_reference_pct = "$&even_reference"
set even_folded_pct = "$&even_folded"
set even_order_pct = "$&even"

echo "req_ohm = $req"
echo "req_formula_ohm = $req_formula"
let upcox_ua = 1e6 * $upcox
echo "upcox_ua_per_v2 = $&upcox_ua"
echo "vth_v = $vth"
echo "req_error_pct = $req_error_pct"
echo "even_reference_pct = $even_reference_pct"
echo "even_folded_pct = $even_folded_pct"
echo "even_order_pct = $even_order_pct"
.endc

.end
