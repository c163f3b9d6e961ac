known resistor from a supply beside a resistor on IN
.param amp=0.2
.param freq=1e6
.param vdd=1.8
.param rsupply=18k
.csparam tstep={1/freq/1000}
.csparam tstop={2.1/freq}

vref vref 0 0.9
vin in vref sin(0 {amp} {freq} 0 0 90)
vsense in dut 0
rdut dut vref 10k

* The supply current swings with v(in) and averages (vdd - 0.9) / rsupply
vdd vdd 0 {vdd}
rsupply vdd in {rsupply}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
write supply.raw v(in) v(vref) i(vsense) i(vdd)
.endc
.end
