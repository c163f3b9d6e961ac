* Synapse periphery for the bias-scheme study

* The DVCC is the behavioural dvcc_macro; everything else is drawn from the
* PDK's devices.  Three cells share one core:
*   synapse_antiphase  level-shifted multiplier gate, resistor channel between
*                      X and XB with its n-well on XREF
*   synapse_bootstrap  level-shifted multiplier gate, second resistor gate at
*                      VP + v and n-well at XREF + v/2 through MiM capacitors,
*                      Y1 held at VREF until the bootstrap nodes are released
*   synapse_fallback   multiplier gate on the integrating node, which is moved
*                      to VSS, antiphase resistor
* ngspice's .if is not used, because it breaks the parameters of the PDK's
* library.  The multiplier gate is reset to VGR, which is VP for the baseline.
.include dvcc_macro.sp

.subckt study_tgate a b en enb vdd vss wn=1 wp=2 length=0.15
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l={length}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l={length}
.ends study_tgate

* nfet in an isolated p-well whose body is the switched node, which can sit
* below VSS.  The p-well to deep n-well junction is left out: with the PDK's
* pw2dn diode beside this nfet, ngspice 45 gave an operating point whose
* source currents did not add up to zero (242 nA at tt, 27 C).
.subckt study_isoswitch a node en dnw width=0.42 length=4
vleak a channel 0
xn channel en node node sky130_fd_pr__nfet_01v8 w={width} l={length}
.ends study_isoswitch

.subckt synapse_core in y1 vref xref vmove inc vdd vss rx rxb mv mvb zc zcb x xb vc g
+ wm=4 lm=0.15 cint=45 wnr=18 wpr=36 vos=0 ioff=0 gain_error=0 vz=0.9 pole=50meg rout=1k

* DVCC
xdvcc y1 vref x xb xref zout inc vdd vss dvcc_macro vos={vos} ioff={ioff} gain_error={gain_error} vz={vz}
+ pole={pole} rout={rout}
* Z into the node once it is released, to the run level before, so that the
* node's switches carry no signal current while they hold it
xzc zout zside zc zcb vdd vss study_tgate wn=12 wp=24
vzsense zside vc 0
xzd zout vmove zcb zc vdd vss study_tgate wn=12 wp=24

* integrating capacitor and its reset to XREF, then to the move level
xcint vc vss sky130_fd_pr__cap_mim_m3_1 w={cint} l={cint}
vrxsense vc rxside 0
xrx rxside xref rx rxb vdd vss study_tgate wn={wnr} wp={wpr}
vmvsense vc mvside 0
xmv mvside vmove mv mvb vdd vss study_tgate wn={wnr} wp={wpr}

* multiplier
xmult in g vref vref sky130_fd_pr__pfet_01v8 w={wm} l={lm}
.ends synapse_core

.subckt synapse_antiphase in vref xref vp vgr inc vdd vss rg rgb rx rxb mv mvb yin yinb zc zcb
+ wm=4 lm=0.15 cint=45 cls=32 lsw=4 vos=0 ioff=0 gain_error=0 pole=50meg rout=1k wr=1 lr=8
xcore in in vref xref vref inc vdd vss rx rxb mv mvb zc zcb x xb vc g synapse_core
+ wm={wm} lm={lm} cint={cint} vos={vos} ioff={ioff} gain_error={gain_error} pole={pole} rout={rout}

* multiplier gate through the level-shift capacitor, reset to VGR
xcls vc g sky130_fd_pr__cap_mim_m3_1 w={cls} l={cls}
vgatesense vgr gatereset 0
xsg gatereset g rg vdd study_isoswitch length={lsw}

* resistor
xr1 x vp xb xref sky130_fd_pr__pfet_01v8 w={wr} l={lr}
xr2 x vp xb xref sky130_fd_pr__pfet_01v8 w={wr} l={lr}
.ends synapse_antiphase

.subckt synapse_bootstrap in vref xref vp vgr inc vdd vss rg rgb rx rxb mv mvb yin yinb zc zcb
+ wm=4 lm=0.15 cint=45 cls=32 lsw=4 vos=0 ioff=0 gain_error=0 pole=50meg rout=1k wr=1 lr=4 cb=16 cn=16 cwell=20f
+ wny=12 wpy=24
xcore in y1 vref xref vref inc vdd vss rx rxb mv mvb zc zcb x xb vc g synapse_core
+ wm={wm} lm={lm} cint={cint} vos={vos} ioff={ioff} gain_error={gain_error} pole={pole} rout={rout}

* Y1 from IN in operation, from VREF until the bootstrap nodes are released
xyin in y1 yin yinb vdd vss study_tgate wn={wny} wp={wpy}
xyref vref y1 yinb yin vdd vss study_tgate wn={wny} wp={wpy}

* multiplier gate through the level-shift capacitor, reset to VGR
xcls vc g sky130_fd_pr__cap_mim_m3_1 w={cls} l={cls}
vgatesense vgr gatereset 0
xsg gatereset g rg vdd study_isoswitch length={lsw}

* resistor with its second gate and n-well driven through capacitors
xr1 x vp xref nw sky130_fd_pr__pfet_01v8 w={wr} l={lr}
xr2 x b2 xref nw sky130_fd_pr__pfet_01v8 w={wr} l={lr}
xcb x b2 sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xsb vp b2 rg vdd study_isoswitch length={lsw}
xcn1 x nw sky130_fd_pr__cap_mim_m3_1 w={cn} l={cn}
xcn2 nw xref sky130_fd_pr__cap_mim_m3_1 w={cn} l={cn}
xsn nw xref rg rgb vdd vss study_tgate wn=2 wp=4

* n-well to substrate, estimated; the PDK has no model of this junction
cwell nw vss {cwell}
.ends synapse_bootstrap

.subckt synapse_fallback in vref xref vp vgr inc vdd vss rg rgb rx rxb mv mvb yin yinb zc zcb
+ wm=4 lm=0.15 cint=45 vos=0 ioff=0 gain_error=0 pole=50meg rout=1k wr=1 lr=8
* the Z copy's output resistance is referred to the node's level near VSS
xcore in in vref xref vss inc vdd vss rx rxb mv mvb zc zcb x xb vc g synapse_core
+ wm={wm} lm={lm} cint={cint} vos={vos} ioff={ioff} gain_error={gain_error} pole={pole} rout={rout} vz=0

* gate on the node; no gate switch, so the testbench's sense of its current reads zero
vgatewire vc g 0
vgatesense vgr gatereset 0

* resistor
xr1 x vp xb xref sky130_fd_pr__pfet_01v8 w={wr} l={lr}
xr2 x vp xb xref sky130_fd_pr__pfet_01v8 w={wr} l={lr}
.ends synapse_fallback
