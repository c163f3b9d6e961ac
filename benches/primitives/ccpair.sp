ccpair offset testbench

* set bias and loop gain
.param vcm=0.9
.param itail=1u
.param headroom=0.7
.param rbalance=1e10

* place the pair
xdut d1 d2 g1 g2 s 0 ccpair_n_w3_l1_f4_r2

* bias tail and drains
itail s 0 {itail}
vdrain rail 0 {vdd-headroom}
vsense1 rail d1 0
vsense2 rail d2 0

* hold G1 at common mode
vg1 g1 0 {vcm}

* drive G2 until the drain currents match
* The 10 GOhm transresistance leaves under 1 pA of imbalance for offsets up to 10 mV, below 0.1 uV at the gate.
bbalance g2 0 v={vcm} + {rbalance}*(i(vsense1) - i(vsense2))

.control
op

* report the offset
* offset_mv is V(G1) - V(G2) at balance
let offset_mv = 1e3*(v(g1) - v(g2))
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc

.end
