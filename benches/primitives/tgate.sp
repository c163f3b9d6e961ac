tgate on-resistance testbench

* reference gate turned on, A swept from 0.7 V to 1.1 V, B held 10 mV below A
xgate a b vdd 0 0 vdd tgate_n2_p4_l0p15_f22x22
vvdd vdd 0 {vdd}
va a 0 0.9
eb follow 0 a 0 1
vb follow b 0.01

.control
dc va 0.7 1.1 0.02
let resistance = 0.01 / abs(i(vb)) / 1e3
let ron = vecmax(resistance)
set ron_kohm = "$&ron"
echo "ron_kohm = $ron_kohm"
.endc

.end
