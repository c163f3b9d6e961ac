DVCC AC testbench

* set operating point
.param vref=0.9 xref=1.2 vz=0.9 ibias=1u

* set reset and sampling phases, and the window that is measured
.param rx_fall=0.5u az_fall=1.5u edge=1n start=2.5u
.csparam save=2.4u stop=4.5u

* Tones of 0.5 mV and a test current of 0.1 uA keep the DVCC small-signal. On
* the schematic of commit e5e9fd8 at tt, 27 C, 1.8 V (signoff sim with --at),
* 2 mV a tone read 0.49 dB of X peaking against 0.33 dB and 8.45 fF on Y1
* against 8.07 fF, and 1 uA read 3.263 kohm on X against 3.273 kohm.
.param tone=0.5m tones=44 ramp=0.5u
.param test_current=0.1u test_frequency=1meg

* set runs: run 1 drives Y1 with the fine step, run 2 drives X
.param y1_on=1 x_on=0
.csparam fine=1n coarse=10n

* Device under test with the synapse's resistor and 100 fF on X and XB; Z is
* held by its source. The pfet model's charges kink at Vds = 0, where the
* resistor sits, so its current holds terms in |X - XB| that fall on every
* tone, and an AC analysis sees one side of the kink only. On the core that
* this one replaced (schematic of commit a19c139), XB's gain at 10 MHz read
* 5 % lower here than in an AC analysis. The present core has no AC analysis
* to compare with, since its amplifier inputs have no DC path.
xdvcc y1 y2 xref x xb z inc rx az ibias vdd 0 dvcc
vxsense x xr 0
xr1 xr 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
xr2 xr 0 xb xref sky130_fd_pr__pfet_01v8 w=1 l=8
cx x 0 100f
cxb xb 0 100f

* The amplifier inputs have no DC path once the reset ends, so every figure
* comes from a transient run. RX and AZ are asserted at the operating point,
* and Y1 stays at Y2 until AZ falls.
vrx rx 0 pwl(0 {vdd} {rx_fall} {vdd} {rx_fall + edge} 0)
vaz az 0 pwl(0 {vdd} {az_fall} {vdd} {az_fall + edge} 0)

* Y1 tones on a 0.5 MHz grid, so that the 2 us window holds whole periods of
* each. tone(k, mhz) is the k-th tone, with the Schroeder phase of its place,
* which keeps the peak of the sum near 16 tone amplitudes. The envelope's last
* corner puts a time point on the window's start, where measure reads drift.
.func tone(k, mhz) {tone * sin(2 * pi * mhz * 1e6 * time - pi * k * (k - 1) / tones)}
venvelope envelope 0 pwl(0 0 {az_fall} 0 {az_fall + ramp} {y1_on} {start} {y1_on})
by1 y1drive 0 v = {vref} + v(envelope) * (0
+ + tone(1, 0.5) + tone(2, 1) + tone(3, 1.5) + tone(4, 2)
+ + tone(5, 2.5) + tone(6, 3) + tone(7, 3.5) + tone(8, 4)
+ + tone(9, 4.5) + tone(10, 5) + tone(11, 5.5) + tone(12, 6)
+ + tone(13, 6.5) + tone(14, 7) + tone(15, 7.5) + tone(16, 8)
+ + tone(17, 8.5) + tone(18, 9) + tone(19, 9.5) + tone(20, 10)
+ + tone(21, 11) + tone(22, 12) + tone(23, 13) + tone(24, 14)
+ + tone(25, 15) + tone(26, 16) + tone(27, 17) + tone(28, 18)
+ + tone(29, 19) + tone(30, 20) + tone(31, 22) + tone(32, 24)
+ + tone(33, 26) + tone(34, 28) + tone(35, 30) + tone(36, 32)
+ + tone(37, 34) + tone(38, 36) + tone(39, 38) + tone(40, 40)
+ + tone(41, 45) + tone(42, 50) + tone(43, 55) + tone(44, 60))
vy1 y1drive y1 0

* X test current, from AZ's fall
itest 0 xtest sin(0 {test_current * x_on} {test_frequency} {az_fall})
vtest xtest x 0

* other sources: Z held at its run level, bias fed from its own rail
vy2 y2 0 {vref}
vxref xref 0 {xref}
vz z 0 {vz}
vinc inc 0 {vdd}
vdd vdd 0 {vdd}
vbias brail 0 {vdd}
ibias brail ibias {ibias}

* The figures come from python3 -m measure dvcc-ac, which takes the DFT of
* these files over 2.5 us to 4.5 us.
.control
* run 1: X and XB over Y1 - Y2, the Y1 current and the Z copy
tran $&fine $&stop $&save $&fine
write dvcc_ac_tones.raw v(y1) v(y2) v(x) v(xb) i(vy1) i(vxsense) i(vz)

* run 2: X output impedance, Y1 quiet
alterparam y1_on=0
alterparam x_on=1
reset
tran $&coarse $&stop $&save $&coarse
write dvcc_ac_zout.raw v(x) i(vtest)
.endc
.end
