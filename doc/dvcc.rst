DVCC
====

The DVCC drives the synapse's active resistor from its X and XB outputs and
copies the X current into the integrating node through Z. X follows
XREF + (Y1 - Y2) and XB follows XREF - (Y1 - Y2), so the resistor between them
is driven in antiphase about XREF. Z pushes the current that leaves X into its
node when INC is high and sinks it when INC is low.

The schematic (``cells/dvcc/dvcc.spice``) is built only from instances of the
primitives' reference subcircuits, each of which is in the sweep and passes
drc, lvs and the layout check, and one MiM capacitor of the kit (the
sampler's hold capacitor). ``make dvcc`` writes ``build/spice/dvcc.spice``,
which holds the DVCC's own subcircuits followed by the reference netlists of
the primitives it places, and which ``signoff/dvcc.toml`` holds to the DVCC
rows. The DVCC (``dvcc``) is the core (``dvcc_core``, the loops, the bias and
the Z stage) with its offset sampler. The layout is not built yet.

This schematic meets the systematic offset, input capacitance and supply
rows, but not the tracking, bandwidth, Z copy or even-order rows, and the
core oscillates once it is disturbed, which also spoils the sampler's rows
(see Figures). Every row that misses stands in ``signoff/pending`` with its
best figure and the point where it misses.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level or function
   * - Y1, Y2
     - input
     - 0.7 V to 1.1 V, high impedance
   * - XREF
     - reference input
     - 1.2 V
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
   * - AZ
     - digital input
     - offset sampling phase, asserted only with Y1 = Y2 (see Sequencing);
       Z is disconnected while AZ is high
   * - IBIAS
     - bias current input
     - 1 uA into the pin, which is a diode-connected nfet_01v8 to VSS
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, 0 V

Circuit
-------

X and XB are two loops of one circuit (``dvcc_loop``). Each loop compares two
input voltages with two feedback voltages in a pair of transconductors
(``dvcc_gm``), folds their currents into a folded cascode and drives a
class-A output, whose pfet_01v8 source is fixed and whose nfet_01v8 sink the
loop controls. The X loop compares Y1 - Y2 with X - XREF, and the XB loop
compares Y2 - Y1 with XB - XREF. An earlier schematic drove the XB loop from
X to keep Y1 on one pair, but XB then followed X through the resistor, and
with the X loop's rising output impedance the two loops oscillated together
after a 1 mV step. Y1 now drives one pair in each loop, which still leaves
its capacitance under half of its row.

Each transconductor is a split-source nfet pair
(``ccpair_n_w2_l0p5_f2_r1_split``) with a tail of 0.5 uA on each source
(``mirror_n_w8_l4_r4x4``). Two nfet W=0.42 L=8 in triode degenerate the pair
between its sources, and their gate VG sits one diode voltage above the
sources, set by two replica diodes of the same size, one from each source,
fed with 0.25 uA each from ``mirror_p_w2_l2_r2x2``. All four are
``ring_p_w0p5_10x3_fet_w0p42_l8``, because a common-centroid pair needs at
least two fingers a side, and two fingers of twice the length put four times
the gate capacitance on the sources, which gave 5 dB to 32 dB of peaking over
the 45 points in a sign-off run of an uncommitted working tree. The
degeneration therefore follows neither the input common mode nor the falling
input, and the transconductance at 0.2 V stays at about 56% to 78% of its
centre value in a run of the transconductor alone with ideal tails (made
while designing, not kept). The Krummenacher-Joehl degeneration of the first
schematic turned off with the falling input and left 3%. The
folding sources are ``mirror_p_w1_l8_r10x10`` on their own bias (VBF), the
cascodes a split pfet pair with both gates on the cascode bias
(``ccpair_p_w2_l2_f2_r1_split``), and the load ``mirror_n_w1_l4_r2x2``, sized
so that its two drains sit close together. Each loop is compensated by both
capacitors of ``mimarray_u2_r4x1`` (46 fF) from the sink's gate to the
output.

The output sink is a cascoded nfet mirror of ratio 2 to 1
(``mirror_n_w2_l1_r2x1_c``): the two-unit branch sinks from the output and the
one-unit branch is a copy at half the current, whose drain sits at the same
voltage behind a cascode of the same gate. Both outputs have a fixed source of
3.5 uA from one matched pfet mirror (``mirror_p_w4_l2_r14x14_rows2``). Because
the resistor carries the same current out of X and into XB, the XB sink
carries 3.5 uA + Ix and the X sink 3.5 uA - Ix, so half of their difference
is Ix and the 3.5 uA cancels. The internal Z node (ZI) takes the half-size
copy of one sink directly and the other through a cascoded pfet mirror
(``mirror_p_w2_l2_r3x3_c``). Four transmission gates
(``tgate_n4_p8_l0p15_f4x2``) choose which copy goes through the pfet mirror,
which sets the sign of the copy, and an inverter of two single transistors
(``ring_p_w0p5_6x4_fet_w1_l0p5`` and ``ring_n_w0p8_3x8_fet_w3_l0p5``) makes
the gates' second phase from INC.

The bias comes from IBIAS through ``mirror_n_w8_l4_r4x4`` (the IBIAS diode),
``mirror_n_w8_l4_r2x2`` (the sinks for the pfet bias VBP and the pfet cascode
bias VCP) and ``mirror_n_w8_l4_r1x1`` (the sink for the folding bias VBF).
The pfet bias diode is ``mirror_p_w2_l2_r2x2``, whose second branch feeds the
nfet cascode bias, the folding bias diode is ``mirror_p_w1_l8_r1x1``, and
the pfet cascode bias is a single pfet W=0.5 L=16
(``ring_n_w0p5_18x3_fet_w0p5_l16``). The nfet cascode bias VCN is two nfet
W=0.42 L=8 in series with their gates tied (``ring_p_w0p5_10x3_fet_w0p42_l8``),
which puts it at 0.82 V to 0.90 V, so that the sinks under the cascodes keep
0.18 V to 0.25 V across them. A wider diode of the first schematic sat at
0.61 V and left them in triode.

Note that the pfet_01v8 threshold is about 0.95 V, so at a supply of 1.62 V
the pfet cascode bias can't leave the pfet mirror devices under it in
saturation. Those devices work in triode, as degeneration of their cascodes.

Offset sampler
--------------

While AZ is high, a transmission gate (``tgate_n0p42_p0p84_l0p15_f1x1``)
ties the internal Z node (ZI) to the gate of the sampling transistor, an
nfet cascode mirror with both branches on ZI (``mirror_n_w1_l8_r1x1_c``,
eight W=1 L=8 devices under eight cascodes). Its gate is the hold node, which
carries a MiM capacitor of 30 um by 30 um (1.8 pF) to VSS. A pfet cascode
mirror with both branches on ZI (``mirror_p_w2_l2_r3x3_c``, biased like the
rest of the pfet sources, about 1.5 uA at tt) pushes a fixed bias current
into ZI, and the Z pin is cut off from ZI by a second transmission gate of
the same size. The sampling transistor's gate therefore settles where it
sinks the bias current plus the core's Z error. When AZ falls, the diode
switch opens and ZI is reconnected to Z two gate delays later, so the
sampling transistor goes on sinking the sampled current and the core's error
no longer reaches Z.

The sampling transistor's source is degenerated by two nfet W=0.42 L=8
(``ring_p_w0p5_10x3_fet_w0p42_l8``) in triode with their gates on XREF, and
its cascodes have their gates on XREF. The degeneration lowers its effective
transconductance, which scales down the error that the switch's charge leaves
on the hold node, and it lifts the sampling level of ZI to between 0.75 V and
0.89 V over the 45 points (the sign-off run in CI on commit 1427005). The
integrating node runs at about
0.9 V, so the currents in ZI move little between sampling and operation. The
threshold of the sampling transistor falls with temperature while the
resistance of the degeneration rises, so the two terms of the sampling level
partly cancel. The cascode gates must be above about 1 V, and XREF (1.2 V) is
the only steady level of that height, so XREF must be driven even while the
DVCC is only sampling.

The sampler's range is set by its bias current (see Figures).

A 5-stage chain of single-transistor inverters (``ring_p_w0p5_6x4_fet_w1_l0p5``,
``ring_n_w0p8_3x8_fet_w3_l0p5`` and, in the fourth stage,
``ring_p_w1_10x3_fet_w0p8_l2``) makes the phases of both switches from AZ.
The diode switch's nfet gate falls two gate delays after AZ crosses the
inverter threshold and its pfet gate rises one gate delay later. The Z
switch closes one and two gate delays after that.

Sequencing
----------

The synapse's sequencer must follow these rules. The hold node of a DVCC
that has not sampled since power-up is discharged, and a run of the sampler
from a hold node at 0 V settled within 100 uV in
4.0 us at ss, -40 C, 1.62 V, 2.6 us at sf, -40 C, 1.62 V and 3.2 us at tt,
27 C, 1.8 V (ngspice 45 by hand on the schematic, deck not kept). A sampling
phase that starts from the other direction's hold level takes 2 us, which
the sampling bench holds at the 45 points.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rule
   * - sampling
     - AZ high only while Y1 = Y2 and Z is steered away from the integrating
       node (the run-level node at VREF); XREF must be driven, because it
       biases the sampler's cascodes
   * - first sampling after power-up
     - AZ high for at least 5 us
   * - sampling after an INC change
     - AZ high for at least 2 us, so that each direction is sampled on its
       own
   * - end of sampling
     - AZ falls in at most 1 ns; Z may be steered back into the integrating
       node 100 ns after AZ falls
   * - operation
     - at most 10 us until the next sampling

The synapse's reset, which ends 2.5 us after RST at the earliest, is long
enough for a new direction but not for the first sampling after power-up, so
the synapse must hold AZ high from power-up until its first reset ends.

Testbenches
-----------

``benches/dvcc/dc.sp``, ``benches/dvcc/ac.sp`` and ``benches/dvcc/az.sp``
load X and XB with the synapse's resistor (two pfet_01v8 W=1 L=8, gates on
VSS, n-well on XREF) and put 100 fF on X, XB and Z. Y2 is at 0.9 V, XREF at
1.2 V and Z is held by a source at 0.9 V.

The DC bench reads the offsets and the supply at zero input from an operating
point in which AZ is high, and the Z error that the sampler must remove from
a second instance, ``dvcc_core`` with its own load and supply. It then
reads tracking and the Z copy from a
slow ramp of Y1 from 0.7 V to 1.1 V (40 mV/us), and the Z output resistance
from a ramp of Z from 0.7 V to 1.1 V, once in each direction. Each ramp
follows a sampling phase in its own direction that ends at 0.5 us. The ramps
stand in for DC sweeps, because a DC sweep of the loops fell back to gmin
stepping at every point in signoff's HSPICE-compatible mode and took five
minutes a run. In a mismatch sample the bench stops after the operating
point, because no mismatch row reads the ramps. A slope is the difference of neighbouring points 10 mV apart.
The Z copy ratio is the change of Iz over the change of Ix from zero input,
for every point at least 20 mV from it. The AC bench, with AZ high, reads the
-3 dB frequency and peaking of X and XB over Y1 from 1 kHz to 1 GHz, the
capacitance into Y1 at 1 MHz, and the X output impedance at 1 MHz from a test
current into X.

The sampling bench holds Y1 = Y2 = 0.9 V and Z at 0.9 V throughout. AZ is
high in the operating point and falls at 0.5 us with INC high. INC falls and
AZ rises at 12 us, and AZ falls again at 14 us, so the second direction is
sampled for 2 us starting from the first direction's hold level. The
residual is the Z current averaged over 100 ns at 1 us after each fall, and
the drift its change over the next 10 us. The bench prints the worse of the
two directions, the signed residuals, the step of the hold node across the
first fall, its drift and the sampling level of ZI. It runs with a relative
tolerance of 1e-5 and Gear integration, because the residual is a few nA in
branches of a few uA, and at the default tolerance the integration error
alone moved the Z current by 60 nA over 10 us in a run made while designing.

``tests/test_dvcc_benches.py`` runs the three benches on behavioural cells
with known gains, offsets, square terms, poles, copy ratios, output
resistances, input capacitance, sampler transconductance, injection and
leakage, and holds every figure to its hand value, with the two directions
in both orders. A cell without the sampler's nodes must void the sampling
figures, and a garbled netlist must print none. ``tests/test_dvcc_sampler.py``
compares the hold step of the sampling bench on the DVCC schematic at tt,
27 C, 1.8 V with a hand calculation and with a run of the diode switch alone
on the same hold capacitance (see Figures).

Figures
-------

The figures below are from ``signoff run signoff/dvcc.toml`` on the
schematic of the commit that added the offset sampler, at the 45 points and
in 40 mismatch samples at tt. The run took 12.7 minutes and 94 CPU-minutes on
8 cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Point
   * - ``x_offset_systematic``
     - at most 1 mV
     - 0.21 mV, met
     - fs_cap_low, 27 C, 1.98 V
   * - ``y1_input_capacitance``
     - at most 20 fF
     - 9.8 fF, met
     - ff_cap_low, -40 C, 1.98 V
   * - ``z_zero_systematic``
     - at most 30 nA
     - 1.32 nA, met
     - sf_cap_high, -40 C, 1.62 V
   * - ``z_zero_sigma``
     - at most 200 nA
     - 76.7 nA, met (stretch 50 nA missed)
     - tt, 40 samples
   * - ``supply_current``
     - at most 20 uA
     - 18.6 uA, met (stretch 8 uA missed)
     - sf_cap_high, 125 C, 1.98 V
   * - ``z_residual``
     - at most 3 nA
     - 2.16 nA, met
     - ss_cap_high, 125 C, 1.98 V
   * - ``z_residual_mismatch``
     - at most 3 nA
     - 0.55 nA, met in every sample
     - tt, sample 27 of 40
   * - ``z_residual_drift``
     - at most 2 nA
     - 0.089 nA, met
     - ff_cap_low, -40 C, 1.98 V
   * - ``x_gain_min``
     - at least 0.97
     - 0.673, missed at 44 points
     - fs_cap_low, 125 C, 1.62 V
   * - ``x_gain_max``
     - at most 1.03
     - 1.090, missed at 7 points
     - fs_cap_low, -40 C, 1.62 V
   * - ``xb_gain_min``
     - at least 0.97
     - -0.119, missed at 13 points
     - fs_cap_low, 125 C, 1.62 V
   * - ``xb_gain_max``
     - at most 1.03
     - 1.56, missed at 30 points
     - fs_cap_low, 125 C, 1.62 V
   * - ``x_bandwidth``
     - at least 10 MHz
     - 3.64 MHz, missed at 5 points
     - ss_cap_high, 125 C, 1.62 V
   * - ``x_peaking``
     - at most 2 dB
     - 7.19 dB, missed at 17 points
     - ff_cap_low, -40 C, 1.62 V
   * - ``xb_peaking``
     - at most 2 dB
     - 4.95 dB, missed at 12 points
     - ff_cap_low, -40 C, 1.62 V
   * - ``x_output_impedance``
     - at most 10 kohm
     - 10.3 kohm, missed at 2 points
     - ss_cap_high, 125 C, 1.62 V
   * - ``z_copy_min``
     - at least 0.97
     - 0.762, missed at 3 points
     - ss_cap_high, -40 C, 1.62 V
   * - ``z_copy_max``
     - at most 1.03
     - 1.26, missed at 13 points
     - ss_cap_high, -40 C, 1.62 V
   * - ``z_output_resistance``
     - at least 10 Mohm
     - 2.95 Mohm, missed at 6 points
     - ss_cap_high, -40 C, 1.62 V
   * - ``z_even_order``
     - at most 1%
     - 4.44%, missed at 43 points
     - fs_cap_low, -40 C, 1.62 V
   * - ``x_common_mode_offset_sigma``
     - at most 8 mV
     - 9.44 mV, missed
     - tt, 40 samples

Nothing oscillates on the ramps or after a step any more, and the sampler's
three rows hold at every point and in every sample. The tracking rows miss at
the ends of the swing. At 125 C the resistor takes most of the 3.5 uA class-A
bias when X is high, so the sinks nearly cut off at Y1 = 1.1 V, and at
-40 C, 1.62 V the input tails have little headroom at Y1 = 0.7 V. The copy,
even-order and output-resistance rows miss at -40 C, 1.62 V, where the pfet
cascode mirror of the Z stage has little headroom. The common-mode offset
sigma, which the first schematic met at 7.1 mV because its XB loop followed
X, now misses at 9.44 mV, because the X and XB loops have offsets of their
own.

The sampling bench's hold step on the schematic at tt, 27 C, 1.8 V is
-36.7 uV. The hand calculation of ``tests/test_dvcc_sampler.py`` (the nfet's
thin channel, its gate overlap over the level plus its threshold, and the
pfet's gate overlap over the supply, on the MiM capacitor and the sampling
transistor's gate) gives -49.3 uV, 1.3 times that and inside the factor of 2 that the
test allows. The switch alone on the same hold capacitance
(``tests/cases/sampler_switch.sp``) gives -31.9 uV, within 15% of the bench. Note
that the hand calculation is not close enough to catch a factor of 2 on its
own, and the second simulation is what does. A hand calculation of the
leakage drift at 125 C is not compared with the bench, because the
primitives' reference netlists carry no diffusion areas, so the schematic has
no junction leakage. That comparison needs the extracted netlist.

In a run of the sampler with an error current of plus or minus 0.6 uA forced
into ZI (about 4.7 sigma of the core's Z error, ngspice 45 by hand on a copy
of the schematic, not kept), the residual stayed at most 1.75 nA at
ss, -40 C, 1.62 V and ff, 125 C, 1.98 V. The sampling level of ZI is 0.67 V
to 0.91 V in those runs.
The currents in ZI are not all as flat as the sizing aimed for. With a
behavioural core and ZI moved from 0.7 V to 0.9 V after sampling, the pfet
bias source changed by 0.6 nA to 2.5 nA and the pfet Z mirror by 0.3 nA to
1.6 nA over six corners, worst at ss, -40 C, 1.62 V (runs by hand, not kept).

The planted fault ``sampler_switch_closed`` (``tests/faults``), a diode
switch stuck closed, fails the ``z_residual`` row, so signoff's faults check
passes.

What is not built yet
---------------------

The schematic misses the rows marked above, and they stand in
``signoff/pending`` with these figures. The next steps are a class-AB or
adaptive output stage for the tracking at 125 C, compensation that holds
the peaking at -40 C without the hot droop, and more headroom for the Z
stage's pfet mirror at 1.62 V. The layout is not built. The DC bench reads
the Z error from a second instance of ``dvcc_core``, which the layout must
also provide when the rows move to the extracted netlist.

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
