actres formula and even-order testbench

* set the synapse's antiphase drive: A and B move by plus and minus v about XREF
.param xref=1.2 vp=0 small=0.01 peak=0.2 width=1 length=8 fingers=1

xres a b vp vp xref actres_w1_l8_f1
va a 0 {xref}
vb b 0 {xref}
vxref xref 0 {xref}
vvp vp 0 {vp}

* The resistor sees no supply in the synapse (its n-well is on XREF), so VDD
* connects to nothing here; the rows still step it.
vvdd vdd 0 {vdd}

* one PMOS of the pair at the same source-gate voltage, in saturation, for upCox and Vth
xprobe drain vp xref xref sky130_fd_pr__pfet_01v8 w={width} l={length}
vdrain drain 0 {xref-0.6}

* pair size, read back by the analysis
vsize size 0 {2*fingers*width/length}

.control
op

* upCox and Vth of one PMOS, and the formula
* Values go into variables, because each op opens a plot of its own.
let gm = @m.xprobe.msky130_fd_pr__pfet_01v8[gm]
let id = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[id])
let vth = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[vth])
let ratio = v(size)
let upcox = gm * gm / (2 * id * ratio / 2)
let req_formula = 1 / (2 * upcox * ratio * (v(xref) - v(vp) - vth))
set req_formula = "$&req_formula"
let plus = v(xref) + 0.01
let minus = v(xref) - 0.01
set small_plus = "$&plus"
set small_minus = "$&minus"
let plus = v(xref) + 0.2
let minus = v(xref) - 0.2
set peak_plus = "$&plus"
set peak_minus = "$&minus"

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

* even-order residue at plus and minus 0.2 V
alter va dc = $peak_plus
alter vb dc = $peak_minus
op
let current = -i(va)
set current_plus = "$&current"
alter va dc = $peak_minus
alter vb dc = $peak_plus
op
let even = 100 * abs($current_plus - i(va)) / abs($current_plus + i(va))
set even_order_pct = "$&even"

echo "req_ohm = $req"
echo "req_formula_ohm = $req_formula"
echo "req_error_pct = $req_error_pct"
echo "even_order_pct = $even_order_pct"
.endc

.end
