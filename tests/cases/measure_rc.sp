resistor with a parallel capacitor driven by a sine
.param amp=0.2
.param freq=1e6
.param res=10k
.param cap=7.957747p
.csparam tstep={1/freq/1000}
.csparam tstop={2.1/freq}

vin in 0 sin(0 {amp} {freq} 0 0 90) ac 1
vsense in dut 0
rdut dut 0 {res}
cdut dut 0 {cap}

* Write transient and AC plots into one file
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
write rc.raw v(in) i(vsense)
set filetype=ascii
write rc_ascii.raw v(in) i(vsense)
ac lin 4 250k 1meg
set appendwrite
write rc_ascii.raw v(in) i(vsense)
set filetype=binary
write rc.raw v(in) i(vsense)
.endc
.end
