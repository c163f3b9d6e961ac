Bias-scheme study
=================

The synapse stands on how its two PMOS get gate drive on a signal at 0.9 V,
where pfet_01v8 has a threshold near 1 V. This study builds the synapse's
periphery from the PDK's devices around a behavioural DVCC, runs it over every
point of the specification, the crossings outside CI and two mismatch points,
and chooses the bias scheme and the first sizes that the mirrors, the resistor
primitive and the DVCC are built for. The choice is written to
``cells/synapse/sizes.tcl``.

The circuit
-----------

The DVCC is ``study/dvcc_macro.sp``, a macro-model that is used only here:
X = XREF + (Y1 - Y2) through one pole (50 MHz) and 1 kohm, a second output XB
mirrored about XREF, and a Z output that copies the current leaving X with a
settable gain error, offset current and 10 Mohm of output resistance. Its
inputs load each with 20 fF. DIR sets the direction of the Z copy, which is how
INC selects the mode, so IN carries no mode switch. Everything else
(``study/synapse_study.sp``) is drawn from the PDK's devices. Three cells share
one core (the DVCC, the integrating capacitor with its two switches, and the
multiplier):

.. list-table::
   :header-rows: 1

   * - Element
     - Device and size
     - Connection
   * - multiplier
     - pfet_01v8 W=4 L=0.15
     - between IN and VREF, n-well on VREF, gate G
   * - integrating capacitor C
     - cap_mim_m3_1, 45 x 45 um (4.05 pF)
     - from the integrating node VC to VSS
   * - node switches
     - transmission gates, nfet W=18 and pfet W=36, L=0.15
     - VC to XREF (reset) and VC to its run level (move)
   * - Z steering
     - transmission gates, nfet W=12 and pfet W=24, L=0.15
     - Z to VC once VC is released, to VC's run level before
   * - level-shift capacitor Cls (``synapse_antiphase``, ``synapse_bootstrap``)
     - cap_mim_m3_1, 32 x 32 um (2.05 pF)
     - from VC to G
   * - gate switch (same cells)
     - nfet_01v8 W=0.42 L=4 in an isolated p-well, body on G
     - from VGR (VP in the baseline), gate at VSS when off
   * - resistor, antiphase drive (``synapse_antiphase``, ``synapse_fallback``)
     - two pfet_01v8 W=1 L=8 in parallel
     - channel between X and XB, gates on VP, n-well on XREF
   * - resistor, bootstrapped drive (``synapse_bootstrap``)
     - two pfet_01v8 W=1 L=4 in parallel
     - between X and XREF, first gate on VP, second gate at VP + v through a
       0.5 pF MiM capacitor, n-well at XREF + v/2 through two 0.5 pF MiM
       capacitors, both reset through switches like the gate switch
   * - Y1 selection (``synapse_bootstrap`` only)
     - transmission gates, nfet W=12 and pfet W=24, L=0.15
     - Y1 to IN in operation, to VREF until the bootstrap nodes are released
   * - fallback (``synapse_fallback``)
     - no Cls and no gate switch
     - G on VC, and VC moved to VSS instead of VREF

With the antiphase drive the channel sees X and XB, which move by plus and minus
v about XREF, so the square-law current is odd in v and the resistor is
Req = 1/(2 K (XREF - VP - abs(Vtp))) for the pair's K. Because the channel
stores no signal, Y1 can be tied to IN. The bootstrapped drive cancels the even
term with its second gate and its n-well, through capacitors whose coupling is
less than one, and it needs the Y1 switch on IN so that its capacitors are
released while X sits at XREF (Design review, filed case 2). The node and Y1
switches are sized for the transmission gate row of 25 kohm, because at
ss, -40 C, 1.62 V a gate of nfet W=1 and pfet W=2 reaches 313 kohm at mid-rail.
Until VC is released, the Z copy goes to VC's run level and not into VC, so the
switch that holds VC carries no signal current. Without this steering, the
signal current through the move switch left VC up to 22 mV from VREF at the
release at -40 C, 1.62 V (commit 1ec3648), against the 1 mV that the release
needs. With the steering, the node switches of W=12 and 24 still left 1.35 mV
at ss_cap_high, -40 C, 1.62 V (commit c5f73f0), which set their width of 18
and 36.

Operation
---------

``study/sequencer.sp`` is the sequencer, built from XSPICE digital models (a
thermometer of eight flip-flops on a 4 MHz clock, gates and DAC bridges). It
drives every switch with both polarities.

.. list-table::
   :header-rows: 1

   * - Time
     - Step
   * - 0 to 0.375 us
     - reset: G at VGR, VC at XREF, bootstrap nodes reset, Y1 at VREF
   * - 0.375 us
     - G and the bootstrap nodes are released while X still sits at XREF
   * - 0.625 us
     - Y1 is connected to IN
   * - 0.875 us
     - VC is moved from XREF to its run level, which takes G to about
       VGR - 0.3 V
   * - first positive peak of v after 1.875 us
     - VC is released, Z is steered into VC, and VC starts to integrate

The release of VC is not clocked. A flip-flop armed at 1.875 us takes it at
the first edge of a PEAK strobe that the testbench places on the positive
peaks of v, so that the flux is centred on zero. Each figure is measured in the
second full period after the release.

``study/loop.sp`` is the transient testbench. Its ``.meas`` lines give
Gmax/Gmin by central differences at plus and minus 10% of the peak, signed by
INC (the slope at the flux maximum over the slope at the flux minimum when INC
is 1, the inverse when it is 0), the pinch residual, the two signed lobe areas,
the supply current, the currents into VC, the drift of VC and of G against VC,
VC's offset from its run level just before the release, and VC's range. The
Python package ``measure`` computes Gmax/Gmin, the pinch residual and the lobes
from the raw file with line fits, and lobe_step_max over 1, 2, 5 and 10 MHz.
``study/cin.sp`` is an AC testbench for the capacitance on IN and W0 in the
state of operation with VC held at its run level. Both testbenches run with
``reltol=1e-5`` and ``chgtol=1e-16``, because with the defaults ngspice 45
stopped some 20 MHz runs with a time step too small at a PEAK edge.

Running the study
-----------------

``study/run.tcl`` runs a set of cases, one ngspice thread each, ``WORKERS`` at
once, each in a folder of its own under ``build/study/SET``. It composes each
corner from the PDK's library files, writes the mismatch seed into the run's
deck as ``.option seed``, prints every run as it ends, runs the Python
measurement beside each run, and fails when a ``.meas`` figure and its Python
value differ by more than 1%. Note that ngspice 45 does not repeat a sample
seeded with ``set rndseed`` in ``.spiceinit``, so a seed must never be set
there. It writes all figures to ``figures.txt`` and the set's tables, which
are copied into ``doc/study/tables``.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - What it covers
   * - ``make study-smoke``
     - 1
     - antiphase, tt, 1 MHz, incremental (run by CI)
   * - ``make study-tt``
     - 28
     - both drives at tt, 27 C, 1.8 V, with DVCC offsets and Cin
   * - ``make study-corners``
     - 1608
     - both drives at the 45 points and the 22 crossing points: 1, 2, 5, 10
       and 20 MHz in both modes, the static 20 MHz case and Cin
   * - ``make study-options``
     - 675
     - the gate reset 0.1 V lower with both drives, and the fallback, at the
       45 points
   * - ``make study-mismatch``
     - 320
     - both drives, 40 seeds at tt and at sf_cap_high, -40 C, 1.62 V
   * - ``make study-drift``
     - 12
     - gate switch length and Cls at ff_cap_low and sf_cap_high, 125 C, 1.98 V
   * - ``make study-dvcc``
     - 72
     - the DVCC macro-model's pole, gain and X output resistance
   * - ``make study-dcsplit``
     - 18
     - DC error into VC by source at tt and at 125 C, 1.98 V

Every table below was made on commit b3df62a with ``make study-SET
WORKERS=7`` for each set, at 0.2 V peak and VP = 0, except the mismatch
tables. Those were made again with ``make study-mismatch WORKERS=3`` on commit
149236f, which moved the seed into the deck.

The typical point
-----------------

.. include:: tables/tt_table.rst

Corners and crossings
---------------------

The worst figure of each row over the 45 points of the specification, for each
drive:

.. include:: tables/worst_antiphase.rst

.. include:: tables/worst_bootstrap.rst

Every point of the antiphase drive, the crossings last:

.. include:: tables/corners_antiphase.rst

Every point of the bootstrapped drive:

.. include:: tables/corners_bootstrap.rst

Options
-------

The baseline above resets G to VP, so the multiplier runs at the resistor's
source-gate voltage near 1.2 V. A drive near 1.3 V resets G 0.1 V lower, and the
fallback puts G on VC and moves VC to VSS. Their worst figures over the 45
points:

.. include:: tables/options.rst

Drift of the multiplier gate
----------------------------

The gate switch leaks into G, and the current reaches VC through Cls. The budget
is 2 mV/us of G against VC at ff and sf, 125 C, 1.98 V. With the first sizing
(Cls 25 x 25 um, switch L=4) G drifted by 2.93 mV/us at ff_cap_low, so the
study tried longer switches and a larger Cls:

.. include:: tables/drift.rst

DC error into the integrating node
----------------------------------

The currents into VC in the incremental run at 1 MHz, with an ideal DVCC, and
the change that the planned DVCC offsets bring:

.. include:: tables/dcsplit.rst

DVCC needs
----------

The least Gmax/Gmin at 1 MHz and the greatest at 20 MHz (both modes) of the
antiphase drive with the macro-model's pole, X and Z gain and X output
resistance moved:

.. include:: tables/dvcc.rst

Mismatch
--------

Every sample, with the kit's mismatch models and seeds 1 to 40, from
``make study-mismatch WORKERS=3`` on commit 149236f. Each seed is written into
the run's deck as ``.option seed``, so you get the same sample again when you
run the set again. Gmax/Gmin at 1 MHz must be at least 1.2 and the pinch
residual at most 3% in every sample.

.. include:: tables/mismatch_antiphase_tt_27_1p8.rst

.. include:: tables/mismatch_antiphase_sf_cap_high_m40_1p62.rst

.. include:: tables/mismatch_bootstrap_tt_27_1p8.rst

.. include:: tables/mismatch_bootstrap_sf_cap_high_m40_1p62.rst

The choice
----------

The baseline with the antiphase drive is chosen: the multiplier (pfet_01v8
W=4 L=0.15, n-well on VREF) runs at the resistor's source-gate voltage with its
gate reset to VP through Cls, and the resistor's channel lies between X and XB.
Over the 45 points it meets every binding row that this circuit can show:

- Gmax/Gmin at 1 MHz is at least 1.264 (sf_cap_high, 125 C, 1.98 V) in both
  modes, against at least 1.2. In all 160 mismatch runs it is at least 1.357
  (tt) and 1.401 (sf_cap_high, -40 C, 1.62 V), with a pinch residual of at
  most 0.029% (``make study-mismatch``, commit 149236f).
- Gmax/Gmin at 20 MHz is at most 1.024 (sf_cap_high, -40 C, 1.62 V), against
  at most 1.05. The static ratio is at most 1.005, so the figure is memory and
  not artefact.
- The pinch residual is at most 0.028% against 3%, and lobe_step_max at most
  0.715 against 0.99. Cin on IN is 22 fF to 24 fF, of which 20 fF is the
  macro-model's input.
- The spread of d is 1.72 (fs_cap_low, -40 C over ss_cap_high, 125 C), as the
  project's architecture expects from the transistor part and the MiM corner.
- With an ideal DVCC the DC error into VC is at most 2.9 nA (125 C, 1.98 V),
  mostly the gate switch's leakage reaching VC through Cls. The resistor's
  residue is at most 0.55 nA.
- G drifts against VC by at most 1.76 mV/us at ff_cap_low and 1.37 mV/us at
  sf_cap_high, 125 C, 1.98 V, against 2 mV/us, with Cls of 32 x 32 um. The
  first Cls of 25 x 25 um gave 2.93 mV/us.
- VC settles to within 0.21 mV of VREF before the release at ss_cap_high,
  -40 C, 1.62 V, and stays between 0.795 V and 1.008 V at the corner with the
  most memory, inside the Z range of 0.7 V to 1.1 V.
- The stretch row for 5 MHz (at least 1.2) is not met, because the memory term
  falls as 1/f from d = 0.12 to 0.20 at 1 MHz.

The other options miss rows:

- The bootstrapped drive needs the Y1 switch on IN so that its capacitors store
  no signal. That switch, sized for the release at ss, -40 C, 1.62 V, brings Cin
  to 82 fF, so a lobe reverses its sense at 10 MHz (lobe_step_max of 10 at tt),
  and Gmax/Gmin at 20 MHz reaches 1.185. Its capacitors also leave a residue of
  up to 15 nA, three fifths of the DC budget.
- A gate reset 0.1 V lower (a drive near 1.3 V) lowers the spread of d to 1.52,
  but G then drifts by up to 6.95 mV/us, three and a half times the budget,
  because the gate switch sees 0.1 V more of gate-source voltage.
- The fallback, with G on VC near VSS, has a spread of d of 2.84 and reaches
  1.147 at 20 MHz, and its static ratio of up to 1.080 shows that most of that
  is the weakly inverted multiplier's nonlinearity.

The DVCC must give the XB output, keep its X and Z gain within 3% of one (the
table above moves Gmax/Gmin at 1 MHz by less than 1.3% for 3% of gain), keep
its pole above 20 MHz and its X output resistance below 1.6 kohm. Its offsets
are what the DC budget limits. With 2.9 nA taken by the periphery at 125 C,
1.98 V, 22 nA remain for the DVCC's systematic error at every corner. X offset
costs 8.9 nA to 11.4 nA for each mV (2 mV gave 17.8 nA at tt and 22.7 nA at
ff_cap_low, 125 C, 1.98 V), and Z offset passes one for one. A systematic X
offset of at most 1 mV and Iz at zero input of at most 10 nA therefore fit, with
no room for mismatch. The mismatch part of the budget is filed case 4 of the
design review, which stays open. The periphery draws no supply current to speak
of (0.1 nA at most), so the supply rows fall to the DVCC and its bias.

Two cases miss and are kept as listed cases:

- The ``.meas`` central difference and the Python line fit, which the
  project's measurement table defines, differ by more than 1% in 28 of 2747
  figures of the antiphase drive over the corners, by at most 1.60% (static
  ratio at 20 MHz, sf_cap_high, -40 C, 1.8 V). In the mismatch set
  (commit 149236f) they differ in 28 of 640 figures of the antiphase drive,
  by at most 1.69% (Gmax/Gmin at 1 MHz, sf_cap_high, -40 C, 1.62 V, seed 24),
  and in 34 of 640 of the bootstrapped drive (nine of them at tt), by at
  most 2.34% (the same figure and point, seed 34). At
  -40 C and the slow PMOS the multiplier's i(v) is curved enough that the two
  estimators of one slope part. The study's driver fails these sets for that
  reason, and the synapse's benches will meet the same.
- At the crossing sf_cap_low, 125 C, 1.98 V, G drifts by 2.001 mV/us against
  the budget of 2 mV/us, which is set at the locked corners only.

The sizes are in ``cells/synapse/sizes.tcl``.

What was not run
----------------

Every figure here comes from the schematic with a macro-model of the DVCC. Its
real offsets, tracking, bandwidth and supply current, the layout's parasitics
and the DVCC's own mismatch are not in these figures. The p-well to deep n-well
junction of the isolated switches is left out, because with the PDK's pw2dn
diode model beside the switch ngspice 45 gave an operating point whose source
currents did not add up to zero. The n-well of the bootstrapped resistor is
loaded by an estimated 20 fF, because the PDK has no model of the n-well to
substrate junction. The settling of G from a drifted state was not run: every
run starts from its operating point, where G sits at VGR.
