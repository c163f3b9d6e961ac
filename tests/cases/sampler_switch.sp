Diode switch of the offset sampler on its hold node

* The DVCC's sampling edges: the nfet gate falls first, the pfet gate rises one
* gate delay later.  The hold node carries the MiM capacitor and the sampling
* transistor's gate, the other side the internal Z node.
vdd vdd 0 1.8
vn en 0 pwl(0 1.8 1n 1.8 1.05n 0)
vp enb 0 pwl(0 0 1.1n 0 1.15n 1.8)
vlevel level 0 0.83
rlevel level zi 1meg
czi zi 0 100f
xswitch zi hold en enb 0 vdd tgate_n0p42_p0p84_l0p15_f1x1
chold hold 0 2.07p
.ic v(hold)=0.83

.option reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear

.control
tran 1p 3n
meas tran before find v(hold) at = 0.9n
meas tran after find v(hold) at = 2.9n
let hold_step_uv = 1e6 * (after - before)
echo "hold_step_uv = $&hold_step_uv"
.endc
.end
