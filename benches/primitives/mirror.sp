mirror ratio and output resistance testbench

* set bias
.param iref=5u vout=0.9

* simple reference mirror, input diode-connected, output held at the input's drain voltage
xsimple d1s d2s d1s 0 0 mirror_n_w1_l8_r1x1
iins vdd d1s {iref}
eouts d2s 0 d1s 0 1

* cascode reference mirror, the same way
xcascode d1c d2c d1c gc 0 0 mirror_n_w1_l8_r1x1_c
iinc vdd d1c {iref}
eoutc d2c 0 d1c 0 1
* cascode gate from a diode of a fifth of the branch's W/L at the same current,
* which keeps the mirror devices just out of triode at every corner
xbias gc gc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10
ibias vdd gc {iref}

* the cascode reference mirror folded into four rows, the same way
xfolded d1f d2f d1f gc 0 0 mirror_n_w1_l8_r1x1_c_rows4
iinf vdd d1f {iref}
eoutf d2f 0 d1f 0 1

* cascode reference mirror with its output on a source, for its output resistance
xrout d1r d2r d1r gc 0 0 mirror_n_w1_l8_r1x1_c
iinr vdd d1r {iref}
vout d2r 0 {vout}

vvdd vdd 0 {vdd}

* reference current, read back by the analysis
vcurrent current 0 {iref}

.control
op

* ratio of each mirror, output current over input current
* Values go into variables, because each op opens a plot of its own.
let reference = v(current)
let error_simple = 100 * (-i(eouts) / reference - 1)
let error_cascode = 100 * (-i(eoutc) / reference - 1)
let error_folded = 100 * (-i(eoutf) / reference - 1)
let ratio_error = max(max(abs(error_simple), abs(error_cascode)), abs(error_folded))
set ratio_error_pct = "$&ratio_error"
set ratio_dev_pct = "$&error_simple"

* output resistance from plus and minus 0.1 V about the output level
let high = v(d2r) + 0.1
let low = v(d2r) - 0.1
set high = "$&high"
set low = "$&low"
alter vout dc = $high
op
let current_high = -i(vout)
set current_high = "$&current_high"
alter vout dc = $low
op
let rout = 0.2 / ($current_high + i(vout)) / 1e6
set rout_mohm = "$&rout"

echo "ratio_error_pct = $ratio_error_pct"
echo "ratio_dev_pct = $ratio_dev_pct"
echo "rout_mohm = $rout_mohm"
.endc

.end
