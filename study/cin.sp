synapse study input capacitance

* The sequencer is replaced by fixed levels in the state of operation with the
* integrator held at its move level.  The multiplier gate is tied to VGR
* through its switch, and VGR is set to the level that the gate reaches after
* the move, so the multiplier sees its operating source-gate voltage.
.param vdd=1.8 vp=0 greset=0 vref_level=0.9 xref_level=1.2

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-5 chgtol=1e-16
.include synapse_study.sp

* supplies, references and switch levels
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vxref xref 0 {xref_level}
vvp vp 0 {vp}
vvgr vgr 0 {vp+greset-(xref_level-vref_level)}
vinc inc 0 {vdd}
vrg rg 0 {vdd}
vrgb rgb 0 0
vrx rx 0 0
vrxb rxb 0 {vdd}
vmv mv 0 {vdd}
vmvb mvb 0 0
vyin yin 0 {vdd}
vyinb yinb 0 0
vzc zc 0 0
vzcb zcb 0 {vdd}

* small signal on IN about VREF
vsig source vref dc 0 ac 1
vsense source in 0

* the run driver may change the cell to synapse_bootstrap or synapse_fallback
xsyn in vref xref vp vgr inc vdd 0 rg rgb rx rxb mv mvb yin yinb zc zcb synapse_antiphase

.control
set num_threads=1
ac lin 20 1meg 20meg
let admittance = i(vsense)
let cin = imag(admittance) / (2 * pi * real(frequency))
let last = length(cin) - 1
let cin_1meg_ff = real(cin[0]) * 1e15
let cin_20meg_ff = real(cin[last]) * 1e15
let w0_us = real(admittance[0]) * 1e6
echo "cin_1meg_ff = $&cin_1meg_ff"
echo "cin_20meg_ff = $&cin_20meg_ff"
echo "w0_us = $&w0_us"
.endc
.end
