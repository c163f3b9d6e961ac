linear resistor driven by a sine
.param amp=0.2
.param freq=1e6
.param res=10k
.csparam tstep={1/freq/1000}
.csparam tstop={2.1/freq}

* Start at a positive peak and sense the current into dut
vin in 0 sin(0 {amp} {freq} 0 0 90)
vsense in dut 0
rdut dut 0 {res}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
write resistor.raw v(in) i(vsense) i(vin)
set filetype=ascii
write resistor_ascii.raw v(in) i(vsense) i(vin)
.endc
.end
