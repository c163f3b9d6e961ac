DVCC
====

The DVCC drives the synapse's active resistor from its X and XB outputs and
copies the X current into the integrating node through Z. X follows
XREF + (Y1 - Y2) and XB follows XREF - (Y1 - Y2), so the resistor between them
is driven in antiphase about XREF. Z pushes the current that leaves X into its
node when INC is high and sinks it when INC is low.

X and XB take their gain from capacitors, not from matched transconductors.
Y1 is coupled to the input of a unity-gain follower through a MiM capacitor,
and XB is an inverting amplifier whose gain is the ratio of two MiM
capacitors. Both inputs are reset while RX is asserted, with Y1 tied to Y2, so
the capacitors store the levels at which X = XB = XREF. Z copies the output
devices of X or XB, and an offset sampler removes the Z current that is left
at zero input while AZ is asserted.

The schematic (``cells/dvcc/dvcc.spice``) is built only from instances of the
primitives' reference subcircuits, each of which is in the sweep and passes
drc, lvs and the layout check, and from lone MiM capacitors of the kit, which
need no matching (the coupling, Miller, class-AB and hold capacitors).
``make dvcc`` writes ``build/spice/dvcc.spice``, which holds the DVCC's own
subcircuits followed by the reference netlists of the primitives it places,
and ``signoff/dvcc.toml`` holds it to the DVCC rows. The DVCC (``dvcc``) is the
core (``dvcc_core``: amplifiers, outputs, Z steering, resets and bias) with its
offset sampler. The layout is not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level or function
   * - Y1
     - input, high impedance
     - 0.7 V to 1.1 V
   * - Y2
     - reference input
     - the level of Y1 at zero signal (VREF, 0.9 V); X follows Y1 - Y2 with
       Y2 taken at the end of the last RX phase, so Y2 must not move between
       two resets
   * - XREF
     - reference input
     - 1.2 V; it biases the sampler's cascodes and the reset switches' n-wells,
       and draws no DC current
   * - X
     - output
     - XREF + (Y1 - Y2)
   * - XB
     - output
     - XREF - (Y1 - Y2)
   * - Z
     - current output
     - the X current, pushed out when INC is high and sunk when INC is low,
       at 0.7 V to 1.1 V
   * - INC
     - digital input
     - direction of the Z copy
   * - RX
     - digital input
     - reset of X and XB: the follower's input is reset to XREF and the
       inverter's input is shorted to XB, so both outputs sit at XREF while RX
       is asserted; RX rises with AZ and falls at least 1 us before AZ
   * - AZ
     - digital input
     - offset sampling phase; while AZ is asserted a pfet switch ties Y1 to
       Y2 and Z is disconnected, so the node that drives Y1 must be
       disconnected from it and Z steered away from the integrating node
   * - IBIAS
     - bias current input
     - 1 uA into the pin, which is a diode-connected nfet_01v8 to VSS
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, 0 V

Circuit
-------

Amplifiers
^^^^^^^^^^

X and XB use one amplifier (``dvcc_amp``). An nfet pair
(``ccpair_n_w2_l1_f2_r1``, W=4 L=1 a side) on a 1 uA tail folds onto split
pfet cascodes (``ccpair_p_w1_l1_f2_r1_split``), whose sources are fed 1 uA each
by ``mirror_p_w0p5_l2_r2x2``. A cascoded nfet mirror
(``mirror_n_w0p5_l1_r1x1_c``) turns the two branches into the gate node T of
the output stage. The pair works at X's own level, 1.0 V to 1.4 V, where an
nfet pair has headroom.

X is a follower. Its non-inverting input P is coupled to Y1 through Cc, a
1 pF MiM capacitor (22.2 um square) with P on its top plate, because the
bottom plate's capacitance to the substrate then loads Y1 and not P. The gain
is Cc/(Cc + Cp), where Cp is what is left on P: the pair's gate, which the
follower bootstraps, and the reset switch. It reads 0.991 to 0.996 over the 45
points (the sign-off run of Figures).

XB is an inverting amplifier with its non-inverting input on XREF. C1 from X
and C2 from XB meet at its inverting input G (``mimarray_u3p4_r1x1``, 50 fF
each, common centroid), so XB's gain is C1/C2. C1 is kept small because its
displacement current leaves X and is copied into Z with the resistor's.

Output stage
^^^^^^^^^^^^

Each amplifier drives a class-AB output (``dvcc_output``). T drives the pfet
source (``mirror_p_w1p5_l1_r1x1``, W=6 L=1) directly, and the nfet sink's gate
NG hangs on T through a 200 fF capacitor. While RX is asserted, NG is tied to
IBIAS, so the sink mirrors the bias diode and the source carries the same
current, 2 uA, with no load current. When RX falls, the capacitor holds that
offset, both gates move with T, and the stage sources and sinks the
resistor's 1.1 uA to 2.5 uA with 0.22 V above X = 1.4 V at 1.62 V. The sinks
(``mirror_n_w0p5_l1_r4x4_c``) are cascoded on VCN, so each sink and its copy
share one drain level. The sink's fingers are as wide as the bias diode's,
because with 1 um fingers the sink carried about 40% less current than its
ratio at sf, -40 C, 1.62 V (a run made while designing, not kept).

Each amplifier is compensated by a Miller capacitor from X to T (210 fF for X,
110 fF for XB, whose feedback factor is one half). A nulling resistor made of
an nfet in triode ran from 27 kohm to 217 kohm over the corners and
destabilised the hot corners, and a buffered Miller capacitor and cascode
compensation both left a dip below -3 dB in X's response near 10 MHz (AC
runs of a plain-device copy of the core, made while designing and not kept),
so the capacitor stands alone.

Reset switches
^^^^^^^^^^^^^^

P is reset to XREF and G is shorted to XB through two pfets in series
(``ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15`` next to the node, then
``ring_n_w0p5_2p5x3_fet_w0p42_l0p15``), whose middle node is held at X (for P)
or XREF (for G) once RX falls. No voltage then stands across the channel of
the pfet on the floating node, so the channel does not leak. A transmission
gate on G leaked about 3 pA at fs, 125 C, 1.62 V through its nfets'
gate-induced drain leakage, and on 50 fF that moved XB by about 58 uV/us,
which through the resistor is 3 nA of drift in Z. A single pfet on G, with XB
up to 1.4 V on one side, leaked about 1.25 nA at the same point. Both figures
come from the drift of XB in runs made while designing, not kept. A half-size
pfet on each floating node, driven by the other phase, takes back the charge
that the opening switch leaves. The n-wells of all these pfets are on XREF.
The diffusions on P of its reset pfet and its half-size pfet are therefore
forward-biased while a positive input holds P above XREF. The class-AB nodes
NG are reset by minimum transmission gates to IBIAS.

Z path
^^^^^^

The copy sink of each output sits in the output sink's cell, and the copy
source in the output source's cell. The copy source's drain is held by a pfet
cascode (``ring_n_w0p5_3x4p5_fet_w2_l1``) whose gate VGC is one pfet diode
below a node K at XREF's level. K is a diode from the XB pair's common source,
which sits one gate voltage below XREF, so K draws no current from XREF, and
the copy source's drain sits at about 1.33 V (at tt, 27 C, 1.8 V, in a run
made while designing, not kept). Z is the copy of X's output when
INC is high and of XB's output when INC is low, through a minimum
transmission gate, so no pfet mirror stands in the Z path. The idle copy is
shorted to VSS by an nfet, so that its node does not swing with the signal.
When its node floated, it swung from rail to rail at each zero crossing and
kicked the output stage's gates through the copy devices.

A pfet cascode could hold the copy source's drain at X only down to about
1.2 V at -40 C, because its gate would have to go below VSS to follow X to
1.0 V. The drain therefore sits at a fixed level, and the copy differs from
the output source by the drain voltage between them. That sets the Z copy and
even-order figures at -40 C, 1.62 V (see Figures).

Bias
^^^^

IBIAS is the diode of ``mirror_n_w0p5_l1_r2x2``, whose other branch is X's
tail. ``mirror_n_w0p5_l1_r3x2`` gives XB's tail (1.5 uA, of which 0.5 uA is
K's diode) and the pfet bias diode's current, and ``mirror_n_w0p5_l1_r2x1``
the currents of the pfet cascode bias and of VGC. The pfet cascode bias VCP is
a diode above a long pfet in triode, which holds the fold sources' drains
0.30 V to 0.49 V below VDD. The nfet cascode bias VCN is two nfet W=0.42 L=4
diodes in series, about 0.8 V to 0.9 V. These levels come from operating
points over the corners made while designing, not kept.

Offset sampler
--------------

While AZ is asserted, a transmission gate (``tgate_n0p42_p0p84_l0p15_f1x1``)
ties the internal Z node ZI to the gate of the sampling nfet (W=2 L=4), whose
gate is the hold node on a 1 pF MiM capacitor. A cascoded pfet source pushes
1 uA into ZI, and the Z pin is cut off from ZI by a transmission gate
(``tgate_n2_p4_l0p15_f2x2``). The sampling transistor's gate settles where it
sinks the bias current plus the core's Z error. When AZ falls, the diode switch
opens and ZI is reconnected to Z two gate delays later, so the sampling
transistor goes on sinking the sampled current. The sampling transistor is
cascoded by an nfet on XREF and degenerated by an nfet W=0.42 L=4 in triode
with its gate on XREF, which lowers its transconductance and keeps the
sampling level of ZI at 0.70 V to 0.84 V over the 45 points and the 40
mismatch samples (the sign-off run of Figures). The Z switch is wide because the
whole Z current flows through it, and at -40 C, 1.62 V neither of its devices
is well on at 0.9 V.

A chain of minimum inverters (``ring_p_w0p5_2p5x3_fet_w0p42_l0p15`` and
``ring_n_w0p5_2p5x3p5_fet_w0p84_l0p15``) makes the phases of both switches
from AZ. The Y1 tie switch (``ring_n_w0p5_2p5x5p5_fet_w3_l0p15``, W=3, gate
low while AZ is asserted, n-well on Y2) conducts at 0.9 V where a transmission
gate does not.

Sequencing
----------

The synapse's sequencer must follow these rules.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rule
   * - reset
     - RX and AZ rise together, with Z steered away from the integrating node
       and the node that drives Y1 disconnected from it; XREF must be driven
   * - release of X and XB
     - RX falls at least 1 us before AZ, so that the sampler holds the
       current that the charge steps of X and XB put into Z; with 0.5 us the
       residual reached 6.1 nA at fs, 125 C, 1.98 V (a run made while
       designing, not kept)
   * - end of sampling
     - AZ falls in at most 1 ns, at least 2 us after it rose; Z may be steered
       back into the integrating node 100 ns after AZ falls
   * - operation
     - at most 10 us until the next reset
   * - change of INC
     - a new reset (RX, then AZ) follows, because the two directions copy
       different devices
   * - first reset after power-up
     - RX is held for at least 2 us once VDD has reached its level, and AZ
       falls at least 1 us after RX, because a reset of the shortest timing
       above leaves X more than 1 mV from XREF, and with the primitives'
       extracted netlists Z above 3 nA, at -40 C, 1.62 V

The tie switch must bring Y1 from its last level back to Y2 while AZ is
asserted. The sampling bench starts the second phase with the node that
drives Y1 0.2 V away from Y2, and Y1 is back at Y2 within the bench's
resolution of 0.1 uV when AZ falls, 2 us later, at every point and in every
mismatch sample (the sign-off run of Figures).

After power-up, the charge on Cc and every other node start anywhere. The
first-reset rule comes from ``signoff sim`` of a copy of the sampling bench on
the schematic of commit 769c70c, once with the reference netlists and once
with the primitives' netlists from ``signoff extract
signoff/primitives.toml``, at ss_cap_high and sf_cap_high, -40 C and
fs_cap_low, 125 C, all at 1.62 V, with INC high. The copy raises every supply,
reference and bias from 0 V in 20 us or 10 ns with RX and AZ asserted, or
starts with the supplies at their levels and every node of the DVCC held at
VSS or at VDD for the operating point. Its first reset holds RX for 1 us to
8 us after the supply has reached its level, and AZ for 1 us longer. The copy
was not kept.

One reset of the shortest timing (RX 1 us, AZ 2 us) leaves X 1.75 mV from XREF
at sf_cap_high, -40 C, 1.62 V, because Y1 is still settling through the tie
switch when RX falls (1.4 mV above Y2 when the nodes start at VSS, from a
measure added to the same deck). With the primitives' extracted netlists it
leaves X 1.82 mV from XREF at that point and 9.8 nA in Z at ss_cap_high, -40 C,
1.62 V. With RX held for 2 us and AZ for 3 us, X is at most 0.33 mV from XREF
and Z carries at most 0.97 nA 1 us after AZ falls in every case, within 0.03 mV
and 0.06 nA of what an 8 us reset leaves.

Testbenches
-----------

``benches/dvcc/dc.sp``, ``benches/dvcc/ac.sp`` and ``benches/dvcc/az.sp`` load
X and XB with the synapse's resistor (two pfet_01v8 W=1 L=8, gates on VSS,
n-well on XREF) and put 100 fF on X and XB. Y2 is at 0.9 V, XREF at 1.2 V
and Z is held by a source at 0.9 V. The operating point of every bench is the
reset state, so RX and AZ are asserted there, RX falls at 0.5 us and AZ at
1.5 us.

The DC bench reads the X offset, the common-mode offset and the supply 1 us
after AZ falls, and the Z error that the sampler must remove from a second
instance, ``dvcc_core`` with its own load and supply. It prints the steps of X
and XB when RX falls and their drift over the first pass. Y1 then steps to
0.69 V and ramps to 1.11 V at 50 mV/us, and Z does the same with Y1 at Y2. At
21.3 us INC falls, RX and AZ are asserted again, and both ramps repeat. A gain
or a slope is the difference of neighbouring samples 10 mV apart, the Z copy
ratio is the change of Iz over the change of Ix from zero input for every
sample at least 20 mV from it, and each figure is the worse of both
directions. The ramps are slow because XB, whose loop has half of X's
bandwidth, lags by a few mV at the ends of the swing, and at 0.1 V/us the
copy ratio read up to 3% worse (runs made while designing, not kept). In a mismatch sample the bench stops after
the offsets, because no mismatch row reads the ramps. It uses Gear
integration, because the trapezoidal rule rings in the current of a source
that holds a capacitive node.

The AC bench takes every figure from two transient runs, because P and G
have no DC path once RX has fallen. The first drives Y1 with 44 tones of
0.5 mV on a 0.5 MHz grid from 0.5 MHz to 60 MHz, and the second drives X with
0.1 uA at 1 MHz. ``python3 -m measure dvcc-ac`` fits every tone over a 2 us
window from 2.5 us and prints the -3 dB frequency of X (the first crossing,
interpolated on log frequency), the peaking of X and XB, the X output
impedance, the Y1 capacitance from the quadrature current at 1 MHz, and for
the synapse's designers the gain and phase of XB and X - XB at 10 MHz and
20 MHz and Iz over Ix at 1 MHz and 20 MHz.

The sampling bench holds Z at 0.9 V. The first phase ends at 1.5 us with INC
high. Y1 is driven through a switch like the synapse's, which is open while AZ
is asserted. The node behind it moves to 1.1 V at 12.5 us, INC falls and RX
and AZ rise at 13 us, the node returns at 14.5 us, RX falls at 14 us and AZ at
15 us. The residual is the Z current averaged over 100 ns at 1 us after each
fall, and the drift its change over the next 10 us. The bench prints the
worse of the two directions, the signed residuals, the step and drift of the
hold node, the sampling level and the error of Y1 at the end of the second
phase. It runs with a relative tolerance of 1e-5 and Gear integration,
because the residual is a few nA in branches of a few uA.

``tests/test_dvcc_benches.py`` runs the DC and sampling benches, and
``tests/test_dvcc_ac.py`` the AC bench and its measurement, on behavioural
cells with known gains, offsets, steps, drifts, square terms, poles, copy
ratios, output resistances, input capacitance, sampler transconductance,
injection and leakage, and holds every figure to its hand value.
``tests/test_dvcc_sampler.py`` compares the sampling bench's hold step on the
schematic at tt, 27 C, 1.8 V with a hand calculation and with the diode switch
alone on the same hold capacitance.

Figures
-------

The figures below are from ``signoff run signoff/dvcc.toml`` on the schematic
of commit f8d3d4f, at the 45 points and in 40 mismatch samples at tt. The
run on commit 8b002e4, whose benches are only cheaper, and the clean-clone CI
run of commit ad8368d gave the same figures. The CI chapter gives the run's
cost.

The schematic places the primitives' reference netlists, which give no source
or drain area. With the primitives' extracted netlists in the same benches,
``x_peaking`` and ``xb_peaking`` fail their 2 dB limit (at ff_cap_low, -40 C,
1.62 V and fs_cap_low, 27 C, 1.62 V among others), and ``x_gain_min`` and
``xb_gain_min`` fail at 125 C. ``x_offset_systematic`` fails its 1 mV limit at
125 C when it is read with Y1 back at Y2 after a positive input, which no
bench of the DVCC does, and Z then carries tens of nA at zero input.

``signoff sim`` of the three benches at the 45 points on the schematic of
commit 769c70c, with the netlists that ``signoff extract
signoff/primitives.toml`` writes in place of the reference netlists, gives
these worst figures. x_peaking reaches 4.53 dB and xb_peaking 3.86 dB, above
2 dB at 33 and 14 points, from the junction capacitance on the amplifiers'
internal nodes. x_gain_min falls to 0.953 and xb_gain_min to 0.954 at
fs_cap_low, 125 C, 1.62 V, and both are below 0.97 at every 125 C point,
because P droops through the diffusions of its reset pfet and half-size pfet.
With the reference netlists of those two pfet cells, the same bench reads
0.989 there. z_copy reads 0.870 to 1.146 and z_even_order 1.79% at -40 C,
1.62 V, and z_output_resistance 10.05 Mohm at ss_cap_high, -40 C, 1.62 V, just
above its limit. The bandwidth falls to 11.04 MHz, and the X output impedance
rises to 5.71 kohm and the Y1 capacitance to 13.5 fF. The DC bench reads X at
zero input 1 us after AZ falls, 0.104 mV at worst.

The positive-input case comes from ``signoff sim`` of a copy of the sampling
bench with INC low, on the same two sets of netlists, at ff_cap_low,
fs_cap_low and sf with low capacitance and resistance (a corner added to a
copy of the configuration), all at 125 C, 1.62 V. It resets with RX 1 us and
AZ 2 us, steps Y1 to -0.2 V and up to +0.2 V in 50 mV steps of 500 ns, holds
it at zero, +0.2 V and -0.2 V for 1.2 us each and returns it to Y2. With the
extracted primitives, X is then 3.09 mV to 3.36 mV from XREF 10 us after AZ
falls (0.27 mV to 0.31 mV with the reference netlists), and Z carries 18 nA to
32 nA at zero input. Z stepped to 0.7 V, 0.9 V and 1.1 V for 400 ns each in
the zero hold reads 18.3 Mohm to 32.5 Mohm (108 Mohm to 129 Mohm with the
reference netlists), though Z drifts while it is read. The DC bench, which
reads the Z output resistance with Y1 at Y2, gives 32.2 Mohm at sf with low
capacitance, 125 C, 1.62 V with the extracted primitives. The copy was not
kept.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Point
   * - ``x_gain_min``, ``x_gain_max``
     - 0.97 to 1.03
     - 0.9908 to 0.9956, met on the reference netlists, failing with the
       extracted primitives
     - fs_cap_low, 125 C, 1.62 V and sf_cap_high, 27 C, 1.62 V
   * - ``xb_gain_min``, ``xb_gain_max``
     - 0.97 to 1.03
     - 0.9897 to 1.0076, met on the reference netlists, failing with the
       extracted primitives
     - ff_cap_low, -40 C, 1.98 V and sf_cap_high, 125 C, 1.62 V
   * - ``x_offset_systematic``
     - at most 1 mV
     - 0.124 mV, met on the reference netlists, failing with the extracted
       primitives
     - ff_cap_low, 125 C, 1.98 V
   * - ``x_bandwidth``
     - at least 10 MHz
     - 12.26 MHz, met (stretch 25 MHz missed)
     - ss_cap_high, 125 C, 1.98 V
   * - ``x_peaking``
     - at most 2 dB
     - 1.59 dB, met on the reference netlists, failing with the extracted
       primitives
     - ff_cap_low, -40 C, 1.62 V
   * - ``xb_peaking``
     - at most 2 dB
     - 0.08 dB, met on the reference netlists, failing with the extracted
       primitives (stretch 1 dB met on the reference netlists)
     - ff_cap_low, -40 C, 1.62 V
   * - ``x_output_impedance``
     - at most 10 kohm
     - 5.03 kohm, met
     - ss_cap_high, 125 C, 1.62 V
   * - ``y1_input_capacitance``
     - at most 20 fF
     - 8.24 fF, met
     - ss_cap_high, -40 C, 1.62 V
   * - ``z_copy_min``, ``z_copy_max``
     - 0.97 to 1.03
     - 0.963 to 1.047, missed at one point
     - ss_cap_high, -40 C, 1.62 V
   * - ``z_zero_systematic``
     - at most 30 nA
     - 17.6 nA, met
     - sf_cap_high, -40 C, 1.62 V
   * - ``z_output_resistance``
     - at least 10 Mohm
     - 32.3 Mohm, met
     - ss_cap_high, -40 C, 1.62 V
   * - ``z_even_order``
     - at most 1%
     - 1.99%, missed (stretch 0.2% missed)
     - sf_cap_high, -40 C, 1.62 V
   * - ``z_zero_sigma``
     - at most 200 nA
     - 184 nA, met (stretch 50 nA missed)
     - tt, 40 samples
   * - ``x_common_mode_offset_sigma``
     - at most 8 mV
     - 5.02 mV, met (stretch 3 mV missed)
     - tt, 40 samples
   * - ``z_residual``
     - at most 3 nA
     - 1.37 nA, met
     - fs_cap_low, 125 C, 1.62 V
   * - ``z_residual_mismatch``
     - at most 3 nA
     - 0.97 nA, met in every sample
     - tt, sample 15 of 40
   * - ``z_residual_drift``
     - at most 2 nA
     - 0.14 nA, met
     - ff_cap_low, -40 C, 1.98 V
   * - ``supply_current``
     - at most 20 uA
     - 17.8 uA, met (stretch 8 uA missed)
     - ff_cap_low, 125 C, 1.98 V

The planted fault ``sampler_switch_closed`` (``tests/faults``), a diode switch
stuck closed, fails the ``z_residual`` row, so signoff's faults check passes.

The sampling bench's hold step at tt, 27 C, 1.8 V is -87.3 uV. The hand
calculation of ``tests/test_dvcc_sampler.py`` (the switch's channel and
overlap charges on the 1 pF hold capacitor and the sampling transistor's gate)
gives -108.0 uV, and a run of the diode switch alone on the same hold
capacitance (``tests/cases/sampler_switch.sp``) -92.3 uV, within 6% of the
bench (pytest on the schematic of commit f8d3d4f).

The Z copy and even-order rows miss at -40 C and 1.62 V only. The class-AB
output's off side still carries about 1.3 uA at the peaks of the swing at
sf, -40 C, 1.62 V, and the copy source sees another drain voltage than the
output source, so its error on that current does not cancel between the two
half swings. In static runs with the copy source's drain forced to X by an
ideal source, the copy read 0.995 to 1.000 and the even order at most 0.34%
over the 45 points. A pfet cascode can do that only with its gate below VSS at
-40 C, and with the gate held at 0.1 V or above the even order came back to
about 1%. These runs were made while designing and not kept. Both rows stand
in ``signoff/pending`` with the figures above.

The AC bench also prints figures for the synapse's designers. At tt, 27 C,
1.8 V, XB is 0.79 of Y1 - Y2 at 10 MHz, and X - XB is 0.50 of 2(Y1 - Y2) and
lags it by 131 degrees, because the Miller capacitor feeds X forward and
leaves a right-half-plane zero: X keeps its magnitude to 16 MHz but lags by
86 degrees at 10 MHz in an AC run of the same schematic made while designing.
Over the 45 points X - XB is 0.29 to 0.69 of 2(Y1 - Y2) at 10 MHz. Iz over Ix
is 1.00 to 1.20 at 1 MHz and 4.2 to 7.5 at 20 MHz, where the currents of the
100 fF on X, of C1 and of the Miller capacitor, which Ix does not count, are
larger than the resistor's. The synapse's lobe row at 10 MHz will show how
much of this lag the cell tolerates.

Area
----

The DVCC's primitive cells and MiM capacitors sum to 5506 um2 of bounding
boxes (``make dvcc`` on commit f8d3d4f, outlines read from ``build/gds``). The
MiM capacitors take 1891 um2: the hold capacitor and Cc 505 um2 each, C1 and
C2 with their dummy ring 510 um2, the class-AB capacitors 205 um2 and the
Miller capacitors 165 um2. The largest device cells are the two output sinks
with their copies and cascodes (687 um2) and the three pfet bias and fold
mirrors (448 um2). The aim is about 3800 um2, so that the layout, with its
routing and ring, can meet the row of 5000 um2. Rows of single transistors
that share one ring, and one nfet and one pfet mirror with several outputs for
the bias, are what the layout will need to close the gap.

What is not met yet
-------------------

The Z copy and even-order rows miss at -40 C and 1.62 V, and the cell sum is
above its aim (see above). The gain, peaking and X offset rows fail once the
primitives' extracted netlists stand in for their reference netlists (see
Figures). The layout is not built, so the ``area`` row and every row on the
DVCC's extracted netlist wait for it. The DC bench reads the Z error from a
second instance of ``dvcc_core``, which the layout must also provide when the
rows move to the extracted netlist.

Sizing the active resistor
--------------------------

The resistor is two pfet_01v8 between X and XB with their gates on VP and their
n-well on XREF (the ``actres`` primitive). Driven in antiphase about XREF, each
end sees

.. math::

   R_{eq} = \frac{1}{2\,\mu_p C_{ox} (W/L)(V_{SG} - |V_{th}|)}

to the midpoint, where W/L is that of both PMOS together and VSG is
XREF - VP. The script reads upCox and Vth from one finger of the resistor's
own width and length at its own source-gate voltage, in triode with 10 mV
from drain to source, by linear extrapolation: the slope of the drain current
over a 5 mV gate step gives upCox, and the tangent's intercept with the
VDS/2 term taken off gives Vth. Both figures then belong to the geometry that
is drawn and to the region in which it works, near zero drain-source voltage.
Two other ways were tried and rejected. upCox from gm^2/(2 Id) in saturation
returns about upCox/Abulk (Abulk 1.26 to 1.29 here), and the pfet_01v8
threshold moves from 0.93 V at W=0.5 to 1.05 V at W=5, so a reference device of
another width misses Req by 23% to 82% at 0.15 V to 0.27 V of overdrive. upCox
from a triode reference with Vth from the .op of the resistor's own geometry
kept within 6.6% (schematic level, tt).

Run the script from the top folder of the project:

.. code-block:: sh

   make sizes RESISTOR_REQ=120e3
   # or
   tclsh cells/dvcc/size.tcl -req 120e3

It reads the resistor's width, device count and source-gate voltage from
``cells/synapse/sizes.tcl``, writes one ngspice deck with a finger of every
length of the grid (1 um to 16 um in steps of 0.25 um), runs it at tt and
27 C with one thread in ``build/size``, computes Req for each length and picks
the length whose Req is nearest the target. It writes the result to
``cells/dvcc/resistor.tcl``, which the DVCC and synapse scripts read. A target
outside the Req that the grid reaches, a failed ngspice run, and a missing or
garbled figure in ngspice's output each stop the script with an error, and no
sizes are written.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``-req``
     - target Req, ohm
     - none, required
   * - ``-sizes``
     - synapse sizes to read
     - ``cells/synapse/sizes.tcl``
   * - ``-out``
     - sizes to write
     - ``cells/dvcc/resistor.tcl``
   * - ``-work``
     - run folder
     - ``build/size``
   * - ``-corner``, ``-temp``
     - corner of the kit's library and temperature
     - ``tt``, ``27``

For the project's target of 120 kohm (W=1, two PMOS, VSG = 1.2 V) the script
gives the figures below, and ``tests/test_size.py`` holds them against a hand
calculation from the same currents and against a separate simulation of the
two PMOS driven at 1.2 V plus and minus 10 mV.

.. list-table:: Sizes at tt, 27 C (``tclsh cells/dvcc/size.tcl -req 120e3`` and ``tests/test_size.py`` on commit b87923b)
   :header-rows: 1

   * - Figure
     - Script
     - Check
   * - reach of the length grid
     - 14.5 kohm to 238 kohm
     -
   * - length
     - 8 um (``actres_w1_l8_f1``)
     -
   * - upCox
     - 72.8 uA/V2
     - 72.8 uA/V2 by hand
   * - Vth
     - 0.970 V
     - 0.970 V by hand
   * - Req from the formula
     - 119.4 kohm
     - 118.3 kohm simulated

On the extracted ``actres_w1_l8_f1``, the primitives' bench reads upCox and
Vth the same way and measures Req 0.79% below the formula at tt
(``signoff run signoff/primitives.toml --release`` on commit b87923b, row
``actres_formula_error``).
