bootstrapped resistor device released at an offset
.param width=1 length=4 xref=1.2 vp=0 follow=0 vrelease=0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* signal and reference terminals
vsig sig 0 0
vref r 0 {xref}
bx x 0 v={xref}+v(sig)
vmeter x xd 0

* gate at VP, or at VP + v - vrelease for the bootstrapped device
bgate g 0 v={vp}+{follow}*(v(sig)-{vrelease})

* n-well at XREF + (v - vrelease)/2
bwell w 0 v={xref}+(v(sig)-{vrelease})/2

xm1 xd g r w sky130_fd_pr__pfet_01v8 w={width} l={length}

.control
set num_threads=1
set wr_singlescale

* operating point at v = 0 without offset
op
print @m.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xm1.msky130_fd_pr__pfet_01v8[vgsteff]

* sweep each device of the pair at each release level
foreach follow 0 1
  foreach vrelease -0.2 0 0.2
    echo "running follow $follow release $vrelease"
    alterparam follow = $follow
    alterparam vrelease = $vrelease
    reset
    dc vsig -0.2 0.2 0.002
    set name = "bootstrap_release_f{$follow}_r{$vrelease}.dat"
    wrdata $name i(vmeter)
  end
end
.endc
.end
