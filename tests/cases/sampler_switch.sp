Diode switch of the offset sampler on its hold node

* The DVCC's sampling edges at tt: the nfet gate falls in 70 ps, and the pfet
* gate rises over 65 ps from 35 ps later.  The hold node carries the MiM
* capacitor and the sampling transistor's gate, whose drain and source stay at
* their levels in the az bench.  The other side of the switch is the internal
* Z node at its sampling level.
vdd vdd 0 1.8
vn en 0 pwl(0 1.8 100n 1.8 100.07n 0)
vp enb 0 pwl(0 0 100.035n 0 100.1n 1.8)
vlevel level 0 0.7664
rlevel level zi 1meg
czi zi 0 100f
xswitch zi hold en enb 0 vdd tgate_n0p42_p0p84_l0p15_f1x1
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsample drain hold source 0 sky130_fd_pr__nfet_01v8 w=2 l=4
vdrain drain 0 0.418
vsource source 0 0.0748
.ic v(hold)=0.7664

.option reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear

* hold node before the edges and 1 us after them, as the az bench reads it
.control
tran 10p 1.2u 0 5n
meas tran before avg v(hold) from = 0n to = 90n
meas tran after avg v(hold) from = 1.05u to = 1.15u
let hold_step_uv = 1e6 * (after - before)
echo "hold_step_uv = $&hold_step_uv"
.endc
.end
