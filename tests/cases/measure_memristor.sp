ideal flux-controlled memristor driven by a sine
.param amp=0.2
.param freq=1e6
.param w0=100u
.param dmem=0.15
.param kflux={dmem*6.283185307179586e6*w0/amp}
.csparam tstep={1/freq/2000}
.csparam tstop={2.1/freq}

* Release at a positive peak, so the flux is centred on zero
vin in 0 sin(0 {amp} {freq} 0 0 90)
vsense in dut 0

* Integrate the flux on a 1 F capacitor
gflux 0 flux dut 0 1
cflux flux 0 1
bmem dut 0 i = v(dut) * ({w0} + {kflux} * v(flux))
.ic v(flux)=0

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep uic
write memristor.raw v(in) i(vsense) v(flux)
set filetype=ascii
write memristor_ascii.raw v(in) i(vsense) v(flux)
.endc
.end
