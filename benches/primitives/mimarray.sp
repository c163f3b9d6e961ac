mimarray ratio testbench

* The shared bottom plate is driven and both top plates sit at virtual ground,
* as in a switched-capacitor stage, so each top takes the charge of its own
* capacitor to the bottom plate and the coupling between the tops carries none.
xarray c1 c2 bot mimarray_u30_r2x1
vbot bot 0 dc 0 ac 1
v1 c1 0 0
v2 c2 0 0

* The supply is not used by a capacitor; the rows still step it.
vvdd vdd 0 {vdd}

.control
ac lin 1 1meg 1meg
let first = abs(imag(i(v1))) / (2 * pi * 1e6)
let second = abs(imag(i(v2))) / (2 * pi * 1e6)
let error = 100 * abs(first / second / 2 - 1)
set c1_ff = "$&first"
set ratio_error_pct = "$&error"
echo "c1_f = $c1_ff"
echo "ratio_error_pct = $ratio_error_pct"
.endc

.end
