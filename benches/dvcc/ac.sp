DVCC AC testbench

* set operating point
.param vref=0.9 xref=1.2 vz=0.9 ibias=1u

* device under test with the synapse's resistor, 100 fF on X, XB and Z
xdvcc y1 y2 xref x xb z inc az ibias vdd 0 dvcc
xr1 x 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
xr2 x 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
cx x 0 100f
cxb xb 0 100f
cz z 0 100f

* sources: Y1 carries the signal, X takes a test current for its impedance,
* and AZ is asserted so that the sampler's hold node has a level
vy1 y1 0 dc {vref} ac 1
vy2 y2 0 {vref}
vxref xref 0 {xref}
vz z 0 {vz}
vinc inc 0 {vdd}
vaz az 0 {vdd}
vdd vdd 0 {vdd}
vbias brail 0 {vdd}
ibias brail ibias {ibias}
itest 0 x dc 0 ac 0

.control
* X and XB over Y1 - Y2
ac dec 40 1k 1g
let gain_x = abs(v(x))
let gain_xb = abs(v(xb))
let low_x = gain_x[0]
let low_xb = gain_xb[0]
let x_peaking_db = 20 * log10(vecmax(gain_x) / low_x)
let xb_peaking_db = 20 * log10(vecmax(gain_xb) / low_xb)
let corner = low_x / sqrt(2)
meas ac x_bandwidth_hz when gain_x = corner fall = last
let x_bandwidth_mhz = x_bandwidth_hz / 1e6
echo "x_peaking_db = $&x_peaking_db"
echo "xb_peaking_db = $&xb_peaking_db"
echo "x_bandwidth_mhz = $&x_bandwidth_mhz"

* input capacitance of Y1 at 1 MHz
ac lin 1 1meg 1meg
let y1_cin_ff = 1e15 * abs(imag(i(vy1))) / (2 * pi * 1e6)
echo "y1_cin_ff = $&y1_cin_ff"

* X output impedance at 1 MHz, Y1 quiet
alter vy1 acmag = 0
alter itest acmag = 1
ac lin 1 1meg 1meg
let x_zout_kohm = abs(v(x)) / 1e3
echo "x_zout_kohm = $&x_zout_kohm"
.endc
.end
