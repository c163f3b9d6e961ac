DVCC
====

The DVCC drives the synapse's active resistor from its X and XB outputs and
copies the X current into the integrating node through Z. X follows
XREF + (Y1 - Y2) and XB follows XREF - (Y1 - Y2), so the resistor between them
is driven in antiphase about XREF. Z pushes the current that leaves X into its
node when INC is high and sinks it when INC is low.

The schematic (``cells/dvcc/dvcc.spice``) is built only from instances of the
primitives' reference subcircuits, each of which is in the sweep and passes
drc, lvs and the layout check. ``make dvcc`` writes
``build/spice/dvcc.spice``, which holds the DVCC's own subcircuits followed by
the reference netlists of the primitives it places, and which
``signoff/dvcc.toml`` holds to the DVCC rows. The layout and the offset sampler
are not built yet. AZ is a port of the subcircuit with nothing behind it.

This first schematic meets the systematic offset, input capacitance and supply
rows, but not the tracking, bandwidth, Z copy or even-order rows (see
Figures). Every row that misses stands in ``signoff/pending`` with its best
figure and the point where it misses.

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
     - offset sampling phase, not connected yet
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
loop controls. The X loop compares Y1 - Y2 with X - XREF. The XB loop takes X
as its input and compares XREF - X with XB - XREF, so its two transconductors
work at the same common mode and the same differential voltage, and XB stays
the mirror image of X about XREF whatever the X loop's own error is. Only the
X loop loads Y1.

Each transconductor is a split-source nfet pair
(``ccpair_n_w2_l1_f2_r1_split``) with a tail of 0.5 uA on each source
(``mirror_n_w1_l8_r1x1``) and a Krummenacher-Joehl degeneration between the
sources, two nfet in series whose gates are the pair's own inputs
(``ccpair_n_w1_l2_f2_r1``). The gates of the degeneration follow the input
common mode. Even so, the Y pair at 0.9 V and the feedback pair at 1.2 V
differed by about 4% in transconductance in a run of the two transconductors
alone at tt, 27 C (made while designing, not kept in the project), mostly from
their different drain-source voltages, and that difference is a gain error of
X. The folded cascode's sources are
``mirror_p_w2_l2_r3x3``, its cascodes a split pfet pair with both gates on the
cascode bias (``ccpair_p_w2_l2_f2_r1_split``), and its load
``mirror_n_w1_l8_r1x1``.

The output sink is a cascoded nfet mirror of ratio 2 to 1
(``mirror_n_w2_l1_r2x1_c``): the two-unit branch sinks from the output and the
one-unit branch is a copy at half the current, whose drain sits at the same
voltage behind a cascode of the same gate. Both outputs have a fixed source of
3 uA from one matched pfet mirror (``mirror_p_w4_l2_r6x6_rows2``). Because the
resistor carries the same current out of X and into XB, the XB sink carries
3 uA + Ix and the X sink 3 uA - Ix, so half of their difference is Ix and the
3 uA cancels. The Z output takes the half-size copy of one sink directly and
the other through a cascoded pfet mirror (``mirror_p_w2_l2_r3x3_c``). Four
transmission gates (``tgate_n4_p8_l0p15_f4x2``) choose which copy goes
through the pfet mirror, which sets the sign of the copy, and an inverter of
two single transistors (``ring_p_w0p5_6x4_fet_w1_l0p5`` and
``ring_n_w0p8_3x8_fet_w3_l0p5``) makes the gates' second phase from INC. The
pfet sources at X and XB and the two sinks carry no signal-dependent drain
voltage into the copy, except the pfet sources, whose drains move with X and
XB. Each loop is compensated by a MiM capacitor of about 32 fF from its
high-impedance node to VSS (``mimarray_u4_r1x1``, one capacitor for each
loop).

The bias comes from IBIAS through ``mirror_n_w1_l8_r4x1`` (the IBIAS diode,
whose one-unit branch feeds the pfet cascode bias) and
``mirror_n_w1_l8_r1x1`` (the sinks for the pfet bias and cascode bias). The
pfet bias diode is ``mirror_p_w2_l2_r2x3``, whose three-unit branch feeds the
nfet cascode bias diode. The cascode biases are diodes of a lower W/L
(``mirror_p_w0p5_l8_r1x1`` and ``mirror_n_w1_l8_r1x1`` with both branches
tied).

Testbenches
-----------

``benches/dvcc/dc.sp`` and ``benches/dvcc/ac.sp`` load X and XB with the
synapse's resistor (two pfet_01v8 W=1 L=8, gates on VSS, n-well on XREF) and
put 100 fF on X, XB and Z. Y2 is at 0.9 V, XREF at 1.2 V and Z is held by a
source at 0.9 V. The DC bench reads the offsets, the Z current and the supply
at zero input from an operating point. It reads tracking and the Z copy from a
slow ramp of Y1 from 0.7 V to 1.1 V (40 mV/us), and the Z output resistance
from a ramp of Z from 0.7 V to 1.1 V, once in each direction, because a DC
sweep of the loops fell back to gmin stepping at every point in signoff's
HSPICE-compatible mode and took five minutes a run. A slope is the difference
of neighbouring points 10 mV apart. The Z copy ratio is the change of Iz over
the change of Ix from zero input, for every point at least 20 mV from it. The
AC bench reads the -3 dB frequency and peaking of X and XB over Y1 from 1 kHz
to 1 GHz, the capacitance into Y1 at 1 MHz, and the X output impedance at
1 MHz from a test current into X. ``tests/test_dvcc_benches.py`` runs both
benches on behavioural cells with known gains, offsets, square terms, poles,
copy ratios, output resistances and input capacitance, and holds every
figure to its hand value, with the two Z directions in both orders.

Figures
-------

The figures below are from ``signoff run signoff/dvcc.toml`` on commit
1775043, on the schematic at the 45 points and in 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Point
   * - ``x_offset_systematic``
     - at most 1 mV
     - 0.71 mV, met
     - sf_cap_high, -40 C, 1.98 V
   * - ``x_peaking``
     - at most 2 dB
     - 0.51 dB, met
     - sf_cap_high, -40 C, 1.62 V
   * - ``y1_input_capacitance``
     - at most 20 fF
     - 18.8 fF, met
     - ff_cap_low, -40 C, 1.62 V
   * - ``z_zero_sigma``
     - at most 200 nA
     - 124 nA, met (stretch 50 nA missed)
     - tt, 40 samples
   * - ``x_common_mode_offset_sigma``
     - at most 8 mV
     - 7.1 mV, met (stretch 3 mV missed)
     - tt, 40 samples
   * - ``supply_current``
     - at most 20 uA
     - 15.5 uA, met (stretch 8 uA missed)
     - sf_cap_high, 125 C, 1.98 V
   * - ``x_bandwidth``
     - at least 10 MHz
     - 1.13 MHz, missed
     - ff_cap_low, 125 C, 1.98 V
   * - ``xb_peaking``
     - at most 2 dB
     - 8.0 dB, missed at 30 points
     - sf_cap_high, -40 C, 1.62 V
   * - ``x_output_impedance``
     - at most 10 kohm
     - 72 kohm, missed
     - sf_cap_high, -40 C, 1.98 V
   * - ``z_zero_systematic``
     - at most 30 nA
     - 41.3 nA, missed at 3 points
     - sf_cap_high, -40 C, 1.62 V
   * - tracking, Z copy, Z output resistance, even-order Z current
     - see the rows
     - missed: the schematic oscillates on the ramp
     - every point

The schematic oscillates on the slow Y1 ramp at every point, with X swinging
by up to 1.2 V near Y1 = 0.7 V, so the tracking, Z copy, output resistance and
even-order figures of the DC bench read the oscillation. A DC sweep of the
same schematic at tt, 27 C, 1.8 V (the DC bench of commit 8f663b1, run by
hand) gave X tracking of 0.37 to 0.98, a Z copy of 0.967 to 0.982, an
even-order Z current of 7.0% and a Z output resistance of 11.6 Mohm. The X
tracking falls off beyond about 0.1 V because each Krummenacher-Joehl pair
has steered its tails by then (its degeneration turns off with the input that
falls), so the loop gain is gone at the ends of the swing.

What is not built yet
---------------------

The schematic misses the rows above, and they stand in ``signoff/pending``
with these figures. A wider transconductor (a degeneration that does not turn
off, at the same common mode in the Y and feedback pairs), more
transconductance for the bandwidth, and compensation of both loops together
are the next steps. The layout, the offset sampler and its bench
(``dvcc_az``) are not built. AZ is not connected.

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
