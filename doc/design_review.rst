Design review
=============

The project keeps one row for each finding against the plan. A row gives the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it, or the later step that will cover it once the part is built.
When you change a part that a row names, check that the fix still holds and
that the covering test or run still passes.

The first table below holds the findings against the project's architecture
(Design review of the plan, sections Serious, Minor and Second review). The
second holds the cases filed after the second review, with the calculations
and runs behind them.

Findings against the plan
-------------------------

Three reviewers each looked for one kind of failure in the project's
architecture (ordinary operation, limits and mode changes, budgets), and a
second review followed on the multiplier's bias point and the gencell
interface. Every fix below is in the project's architecture. The last column
names a test or run only where one exists today. Otherwise it names the
release, primitive or study that will cover the row. A row written in the
locked limits but not yet run is carried by signoff's pending list until its
block is built.

.. list-table:: Findings and their fixes
   :header-rows: 1
   :widths: 4 24 8 40 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In this kit sf is the slow-PMOS corner, so the plan paired each skew
       corner with the wrong MiM corner. CI ran only the two mild crossings
       and never the extremes of d.
     - Serious
     - The locked corners are ``sf_cap_high`` and ``fs_cap_low``.
     - The pair's systematic offset row, which the primitives sign-off runs
       at both corners. The synapse rows at these corners are written in the
       locked limits, not yet run, and the crossings outside CI come with
       the synapse release.
   * - 2
     - A multiplier long enough to track the resistor's threshold loads IN
       with 80 fF and breaks the lobe row. With n-wells on VDD the spread of
       d reached 7.9 against a window of 5.4.
     - Serious
     - N-wells on the references and a short, wide multiplier with d
       re-centred from its own slope, settled at schematic level over all 45
       corner points and the crossings before any DVCC layout. If no option
       fits, the rows take the out-of-reach record.
     - ``make study-corners`` and ``make study-options`` (Bias-scheme study, commit b3df62a):
       with the short multiplier at the resistor's source-gate voltage the
       spread of d is 1.72 over the 45 points, and every binding row that the
       schematic can show is met. The other options miss rows. The synapse
       release runs the rows on the extracted cell.
   * - 3
     - Driving one resistor gate at VP + v leaves an even-order residue of 6%
       to 14% at 0.2 V, because source and drain swap and the body effect is
       one-sided. It rectifies 45 nA to 90 nA into the integrator.
     - Serious
     - The resistor current is made odd by symmetry, with an antiphase drive
       from a second X output or a bootstrapped second gate and n-well
       (residue below 0.1% at tt, sf and ff).
     - ``make study-corners`` (Bias-scheme study, commit b3df62a): the antiphase drive leaves at
       most 0.55 nA of residue in the integrating node over the 45 points, the
       bootstrapped drive up to 15 nA. The active resistor primitive's
       ``actres_even_order`` row reads at most 0.072% on the extracted
       ``actres_w1_l8_f1`` driven in antiphase (``signoff run
       signoff/primitives.toml``), against 2%.
   * - 4
     - No plain switch can reset and hold a node below VSS. A minimum NMOS
       with its gate at VSS leaks 7 nA to 95 nA at 125 C and drifts the
       multiplier gate by tens of mV per us.
     - Serious
     - An nfet_01v8 in an isolated p-well with its body on the node. Finding
       18 replaced the gate kick and its 1 nA budget with a long switch and
       a drift limit.
     - ``make study-drift`` and ``make study-corners`` (Bias-scheme study, commit b3df62a): the
       isolated switch with its gate at VSS, as finding 18 left it. The synapse
       release (hold bench).
   * - 5
     - At 1 uA a plain NMOS pair steers 96% to 99.5% of its tail at 0.2 V,
       and X tracked only 0.62 to 0.86 of Y.
     - Serious
     - Both pairs are linearised the same way with equal tail drain voltages,
       and X tracking is measured at the full 0.2 V peak.
     - The DVCC release (X tracking row).
   * - 6
     - An uncascoded X stage beside a cascoded Z stage gave 190 nA of Iz at
       zero input with 2 uA of bias, a ramp of 48 mV/us on 4 pF.
     - Serious
     - Equal drain voltages for the X and Z devices, a row for Iz at zero
       input at every corner, and 25 nA for all DC error current into the
       integrating node.
     - The DVCC release (Iz at zero input row). The drift figure of the
       bias-scheme study.
   * - 7
     - The lobe-area budget sat on the failing edge and was worked at the
       centre. At the slow cold corner the allowed Cin fell to 5 fF to 23 fF,
       while a Y pair sized for 2 mV of offset adds 47 fF to 51 fF.
     - Serious
     - x at most 0.015 at the corner with the smallest dW, with Cin counting
       the DVCC input and every switch. The mode selection is kept off IN,
       W0 is large and the Y pair is the smallest that the offset allows.
     - ``make study-corners`` (Bias-scheme study, commit b3df62a): Cin is 22 fF to 24 fF with no
       switch on IN, and lobe_step_max is at most 0.715 at the 45 points. The
       ``lobe_area_falling`` row (written in the locked limits, not yet run) and
       the synapse release (sweep bench) follow.
   * - 8
     - Input capacitance that depends on voltage reads as memory at 20 MHz.
       With the integrator disabled, a W=8 L=2 Y pair gave a ratio of 1.05
       to 1.11.
     - Serious
     - A minimum-length multiplier (1.003 at W=1.5 L=0.15) and a small Y
       pair. A static 20 MHz figure with the integrator held in reset is
       printed beside the row.
     - ``make study-corners`` (Bias-scheme study, commit b3df62a): the static ratio at 20 MHz is at
       most 1.005 with the W=4 L=0.15 multiplier and no switch on IN. The
       ``gmax_gmin_20mhz`` row (written in the locked limits, not yet run)
       follows.
   * - 9
     - A release at zero phase makes the flux one-sided. At d = 0.091 the
       incremental ratio is 1.18 and the decremental 20 MHz ratio 1.051, and
       at large d the integrating node leaves the Z range.
     - Serious
     - The integrating node is released at a positive peak of v. Every corner
       bench runs both modes and reports the worse.
     - The study's sequencer releases the node on a PEAK strobe at the
       positive peak, and ``make study-corners`` (Bias-scheme study, commit b3df62a) runs both
       modes at every point. The synapse release (loop and sweep benches).
   * - 10
     - The run count of the locked grid came to about 190 CPU-minutes,
       against the 80 that 20 minutes on eight cores allow.
     - Serious
     - At most 100 CPU-minutes in all, with short transients, a sweep of
       about 40 instances and .op and AC benches for the primitives and the
       DVCC. The cost of a signoff run is measured and kept in every closing
       note.
     - CI itself (``bash .ci/run``). The measured cost is given in
       Continuous integration, section Cost.
   * - 11
     - A minimum transmission gate is 822 kohm at 0.9 V at ss, -40 C,
       1.62 V, and releasing 4 pF through it leaves 71 mV after 1 us.
     - Minor
     - The reset switch is sized to the tgate row, and the release phase is
       timed at that corner to settle within 1 mV.
     - The transmission gate primitive's ``tgate_on_resistance`` row: the
       extracted ``tgate_n2_p4_l0p15_f22x22`` reaches at most 22.0 kohm at
       ss_cap_high, -40 C, 1.62 V (``signoff run signoff/primitives.toml``).
       The synapse release (loop bench).
   * - 12
     - Mismatch ran only at tt, where the memory swing is largest.
     - Minor
     - A locked 40-sample row at ``sf_cap_high``, -40 C, 1.62 V.
     - Row written in the locked limits
       (``gmax_gmin_1mhz_mismatch_slow``), not yet run. The synapse release.
       ``make study-mismatch`` (Bias-scheme study, commit 149236f) reads
       Gmax/Gmin at 1 MHz of at least 1.401 in the 40 samples at this point
       with the antiphase drive, at schematic level.
   * - 13
     - A lobe measured as \|∫ i dv\| can reverse its sense and still pass, or
       divide by zero.
     - Minor
     - Lobe areas are signed, and a reversed or zero lobe prints
       lobe_step_max = 10, which fails.
     - ``tests/test_measure.py`` and ``tests/test_study.py`` hold a reversed
       and a zero lobe to lobe_step_max = 10. The locked
       ``lobe_area_falling`` row counts such a lobe as not falling.
   * - 14
     - An opened integrating capacitor rails the node and can void the slope
       measure, and a clamped X current may still pass the 1 MHz row. Neither
       layout fault is sure to fail a spec row.
     - Minor
     - Both faults are caught by lvs, and a spec row is named only where a
       run shows that it fails.
     - The synapse release (planted faults for the opened capacitor and the
       shorted X port, now in the pending list).
   * - 15
     - The kit's full deck (capm.10) forbids devices under the MiM, and
       signoff's decks don't check it.
     - Minor
     - The MiM is kept off devices, and the cell still fits in about
       6000 um2.
     - The area row, written in the locked limits, not yet run. The synapse
       release.
   * - 16
     - The listed 3-sigma offsets alone drift the node by 55 nA to 83 nA,
       while the hold row needs about 24 nA.
     - Minor
     - A 25 nA budget for systematic DC error at every corner, with mismatch
       judged by the Monte Carlo rows. Filed case 4 below keeps the mismatch
       part open.
     - ``make study-dcsplit`` (Bias-scheme study, commit b3df62a) splits the DC error by source:
       at most 2.9 nA with an ideal DVCC at 125 C, 1.98 V, 18 nA to 23 nA from
       2 mV of X offset and 9.5 nA from 10 nA of Z offset. Filed case 4 stays
       open.
   * - 17
     - The area budget left out the resistor's coupling capacitor (about
       0.5 pF).
     - Minor
     - The capacitor is added to the budget.
     - The area row, written in the locked limits, not yet run. The synapse
       release.
   * - 18
     - With the multiplier gate near -0.6 V, a reset switch with its gate at
       VSS sees +0.58 V and leaks about 21 nA, which moves W0 by 35% in 2 us.
       Kicking the switch gate lower needs a driver whose drain junction
       carries 5 uA at 125 C.
     - Serious
     - The gate goes back to about -0.3 V (spread of d 1.33 with a short
       multiplier), with a long switch whose gate is held at VSS. The
       level-shift capacitor is sized for at most 2 mV/us at ff and sf,
       125 C, 1.98 V.
     - ``make study-drift`` and ``make study-corners`` (Bias-scheme study, commit b3df62a): with
       Cls of 32 x 32 um, G drifts by at most 1.76 mV/us at ff and 1.37 mV/us at
       sf, 125 C, 1.98 V (2.93 mV/us with the first 25 x 25 um). The synapse
       release (hold row, written in the locked limits, not yet run).
   * - 19
     - Four passages still gave the old reset levels, so a model built from
       the memductance expression would miss W0 by 2.3 times.
     - Minor
     - With the baseline back at the old levels the passages hold again. The
       study writes the reset levels it uses into ``cells/synapse/sizes.tcl``.
     - The bias-scheme study.
   * - 20
     - gencell names a cell by a 30-bit hash of its parameters, and two
       ccpair sets in a grid of 1008 got the same name. The second layout was
       drawn into the first cell.
     - Minor
     - The batch build creates each cell under its sweep name and sets the
       gencell properties itself.
     - ``test_bad_parameter_stops_before_drawing`` (case
       ``sweep_wrong_name.tcl``) and
       ``test_cell_keeps_its_gencell_properties`` in ``tests/test_build.py``.
       Signoff's lvs on every pair instance of the sweep.
   * - 21
     - Moving the integrating node by 0.3 V to 0.6 V through a 313 kohm
       switch on 4 pF takes 7 us to 8 us to settle within 1 mV, against the
       0.5 us of the run budget.
     - Minor
     - The reset switch meets the 25 kohm tgate row, and reset and release
       take about 1 us.
     - ``make study-corners`` (Bias-scheme study, commit b3df62a): with node switches of nfet W=18
       and pfet W=36, and Z steered away until the release, the node is within
       0.21 mV of VREF at the release at ss, -40 C, 1.62 V after a move of
       1 us. The transmission gate primitive's ``tgate_on_resistance`` row reads at
       most 22.0 kohm on the extracted reference gate.
   * - 22
     - A lag of X - XB behind IN at 10 MHz shifts the memory lobe against
       the capacitive one. With one pole at 10 MHz the 10 MHz lobe reversed
       from x = 0.005, and a minimum Y1 switch made it fail at any x.
     - Serious
     - The lobe condition reads x < 0.010 less the lag at 10 MHz, the Y1
       switch's pole stays above 150 MHz at ss, -40 C, 1.62 V, and the DVCC's
       bandwidth is a row with a floor of 10 MHz and a stretch row of 25 MHz.
     - The DVCC's ``x_bandwidth`` and peaking rows in ``signoff run
       signoff/dvcc.toml`` on the schematic (DVCC chapter, Figures). The
       schematic reaches 3.64 MHz at worst (ss_cap_high, 125 C, 1.62 V) and
       18.4 MHz at best, and the row stands in ``signoff/pending``. The synapse's lobe row comes with the synapse
       release.
   * - 24
     - DC current that the signal rectifies is invisible to the offset
       sampler. X and XB gains of 1.03 and 0.97 rectified 16 nA to 28 nA
       through the antiphase resistor, and a Z copy ratio that runs from
       0.97 to 1.03 across the swing added 20 nA.
     - Serious
     - DVCC rows for the even-order Z current at 0.2 V over the peak Z
       current (1%, stretch 0.2%) and for the sigma of the common mode of X
       and XB (8 mV, stretch 3 mV). The DVCC's first schematic drove its XB
       loop from X, so that XB mirrored X about XREF, but the two loops then
       oscillated together through the resistor, and the XB loop now takes
       Y2 - Y1.
     - The DVCC's ``z_even_order`` and ``x_common_mode_offset_sigma`` rows in
       ``signoff run signoff/dvcc.toml`` on the schematic (DVCC chapter,
       Figures). On the schematic with the offset sampler, the DC budget
       into the integrating node after sampling reads: residual at most
       2.16 nA, drift over 10 us at most 0.089 nA, rectified current (the
       even-order row) 0.85% to 4.44% of the peak Z current, and leakage of
       the integrating node and multiplier gate not yet measured (synapse
       release). The even-order and common-mode rows miss (9.44 mV) and
       stand in ``signoff/pending``.
   * - 25
     - A reset on every INC change clears the state and may release at any
       phase.
     - Serious
     - An INC change keeps the state. Z is steered away at a PEAK edge, the
       DVCC samples its Z error for the new direction and Z returns at a
       later PEAK edge. The sampler sits after the DVCC's direction
       switches, so each direction is sampled on its own.
     - The DVCC's sampling bench (``benches/dvcc/az.sp``) samples with INC
       high, then changes INC and samples again for 2 us from the first
       direction's hold level, and holds ``z_residual`` and
       ``z_residual_drift`` after the change at the 45 points (DVCC chapter,
       Figures). The synapse's bench case with INC toggled in operation
       comes with the synapse release.
   * - 27
     - At ss, -40 C an NMOS input at 0.7 V and 0.5 uA leaves its source
       27 mV to 80 mV above VSS, so the Y pair's tail is barely saturated.
     - Minor
     - The capacitor-coupled core has no pair at Y1's level. Both pairs work
       at X's level, 1.0 V to 1.4 V, and X tracking is measured at the full
       0.2 V peak.
     - The DVCC's ``x_gain_min`` row at the 45 points in ``signoff run
       signoff/dvcc.toml`` on the schematic (DVCC chapter, Figures).
   * - 30
     - A differential-difference loop can't meet the tracking rows at
       1.62 V, because its gain is the ratio of two pairs' transconductances
       at common modes 0.3 V apart.
     - Serious
     - X is a follower of a node that a MiM capacitor couples to Y1, and XB an
       inverting amplifier with a gain of C1/C2, both reset while RX is
       asserted.
     - ``x_gain_min``, ``x_gain_max``, ``xb_gain_min`` and ``xb_gain_max`` at
       the 45 points (DVCC chapter, Figures).
   * - 31
     - The DVCC's cells alone were twice the synapse's area.
     - Serious
     - Short channels, small rings and lone kit MiM capacitors where no
       matching is needed. The cells sum to 5506 um2, against an aim of
       about 3800 um2, so the shared rings and multi-output mirrors that the
       layout needs are still to come.
     - The cell sum in the DVCC chapter, Area. The ``area`` row waits for
       the layout and is listed in ``signoff/pending``.
   * - 32
     - CI took over 60 minutes on two cores.
     - Serious
     - Slower benches were made cheaper without dropping a point. The AC rows
       come from two transient runs a point, and a mismatch sample stops
       after the offsets.
     - The CPU time of the DVCC's sign-off in the CI chapter.
   * - 33
     - A class-A output of 3 uA runs out of sink current at fs and ff,
       125 C, 1.62 V.
     - Serious
     - Class-AB outputs, the sink's gate coupled to the source's by a
       capacitor that RX charges, 2 uA of quiescent current.
     - The tracking rows at those points (DVCC chapter, Figures).
   * - 34
     - A Z path through a pfet mirror fails at ss, -40 C, 1.62 V.
     - Serious
     - Z copies the source and the sink of X (INC high) or XB (INC low), with
       no pfet mirror in the path.
     - ``z_output_resistance`` is met at that point. ``z_copy_min``,
       ``z_copy_max`` and ``z_even_order`` still miss there (0.963, 1.047
       and 1.99% at sf_cap_high), because the copy source's drain can't
       follow X down to 1.0 V at -40 C, and are listed in
       ``signoff/pending``.
   * - 35
     - The load between X and XB was called 120 kohm. It is 2 Req.
     - Minor
     - The benches load X and XB with the synapse's resistor itself.
     - Every DVCC bench.
   * - 36
     - A ring in cell mode passes ring_check but stops the batch build, and
       ring_check accepts a cell that is not loaded.
     - Minor
     - None yet.
     - The DVCC layout step, which is not built.
   * - 37
     - The charge steps of X and XB arrive after the sampler has held.
     - Serious
     - RX releases X and XB 1 us before AZ falls, so the sample holds the
       steps. With 0.5 us the residual reached 6.1 nA at fs, 125 C, 1.98 V
       in a run made while designing.
     - ``z_residual`` and ``z_residual_mismatch`` with ``dvcc_az`` driving
       both phases (DVCC chapter, Figures).
   * - 38
     - Y1 drives about 1 pF while it is tied, and Y2 was read by nothing.
     - Serious
     - A pfet W=3 switch inside the DVCC ties Y1 to Y2 while AZ is asserted,
       with its n-well on Y2, and the follower's reset stores Y2.
     - The sampling bench starts the second phase with the node behind Y1's
       switch 0.2 V away and prints Y1's error at the end of AZ
       (``y1_tie_error_mv``), and ``y1_input_capacitance`` at the 45 points.
   * - 39
     - Z copies whose drains are held at X run out of voltage at the ends of
       the range.
     - Serious
     - The output sinks are cascoded on VCN, so each sink and its copy share
       one drain level. The copy source's drain sits at a fixed level near
       1.3 V, because a pfet cascode can't hold it at X at -40 C.
     - ``z_output_resistance`` at the 45 points (at least 29.8 Mohm). The
       copy and even-order rows miss at -40 C, 1.62 V (row 34).
   * - 40
     - The transient AC bench of eleven runs a point would cost several
       CPU-hours.
     - Serious
     - Two runs a point, 44 tones on a 0.5 MHz grid in one 2 us window, the
       test current as a tone, the fine step in the first run only.
     - ``tests/test_dvcc_ac.py`` and the CPU time in the CI chapter.
   * - 41
     - The area rows are nearly full before the devices are counted.
     - Serious
     - The hold capacitor is 1 pF, Cc 1 pF, and C1 and C2 share one array.
     - The cell sum in the DVCC chapter, Area (row 31).
   * - 42
     - C1's current enters Z, in quadrature.
     - Minor
     - C1 and C2 are 50 fF, so C1 carries about 3.5% of the resistor's
       current at 1 MHz and tt. With 25 fF the charge that G's reset leaves
       would move XB twice as far. The AC bench prints the gain and phase of XB and X - XB at 10 MHz
       and 20 MHz and Iz over Ix at 1 MHz and 20 MHz.
     - Those figures in every AC run.
   * - 43
     - Cc's bottom plate on P would cost about 1% of X's gain.
     - Minor
     - P is on Cc's top plate.
     - ``x_gain_min`` and ``y1_input_capacitance`` after extraction, which
       waits for the layout.
   * - 44
     - Re-sampling after an INC change may need several us at ss, -40 C,
       1.62 V, where the two directions copy different devices.
     - Minor
     - The sampling bench's second phase lasts 2 us, starts from the other
       direction's hold level and from Y1 0.2 V away, and holds the residual
       at the 45 points.
     - ``z_residual`` at the 45 points. The case with mismatch at
       ``ss_cap_high``, -40 C, 1.62 V is not run yet.
   * - 45
     - Gain, peaking and offset rows fail with extracted primitives, and
       the first reset after power-up had no rule.
     - Serious
     - Chapter and pending rows name them. First reset: RX 2 us, AZ 3 us.
     - ``signoff sim``, commit 769c70c

Cases filed after the second review
-----------------------------------

Five cases were filed against the plan after the second review. Each was
checked with the shortest calculation or run that could show whether it holds.
Cases 1, 3 and 4 are arithmetic and are worked by hand in the figures table.
Cases 2 and 5 are ngspice 45 runs of a single ``sky130_fd_pr__pfet_01v8`` on
the kit's models at tt and 27 C, reduced in Python. The synapse, the DVCC and
the sequencer are not built yet, so no case was run on a cell. Where a case
needs one of them, the table gives the rule that the part must follow when it
is built.

Every case holds on these figures. The figures table lists what each case
states beside what the calculation or run gives, and corrects the few that
differ. The numbers in the first column are those of the filed cases.

.. list-table:: Cases and their fixes
   :header-rows: 1
   :widths: 4 24 8 40 24

   * - No.
     - Case
     - Severity
     - Fix or rule
     - Covered by
   * - 1
     - Gmax/Gmin at 1 MHz is the larger slope over the smaller, and each lobe
       is signed by its own sense, so neither figure carries the direction of
       learning. A cell whose INC selector is stuck or inverted reads 1.35 in
       both modes at d = 0.15 and passes every row.
     - Serious
     - Gmax/Gmin at 1 MHz is the slope at the flux maximum (the falling zero
       crossing of v) over the slope at the flux minimum (the rising
       crossing) when INC is 1, and the inverse when INC is 0. A wrong
       direction then reads below 1 and fails the existing rows, the mismatch
       rows included. A planted fault with INC inverted must be caught by
       this row. Note that a rising integrating node lowers the multiplier's
       conductance, so a cell whose Iz leaves Z in the sense that Ix leaves X
       is decremental unless the selector inverts it.
     - Hand calculation on an ideal memristor. Later, the synapse release
       (the measurement, its tests and the planted fault).
   * - 2
     - The resistor's bootstrap capacitors are reset while IN is live, so the
       second gate and the n-well keep whatever v was at release. The
       resistor's conductance, and with it d, then depends on the phase of
       the reset, which a bench that always resets at one phase can't see.
     - Serious
     - The sequencer must hold both Y inputs at VREF, which keeps X at XREF,
       until every bootstrap reset switch has opened. Only then is IN
       connected, and the integrating node is released after that. The loop
       bench runs the reset once with IN at +0.2 V and once at -0.2 V, and
       both must give the same figures. The rule applies to the bootstrapped
       drive only, because the antiphase drive has no stored node.
     - ``python3 study/review/bootstrap_release.py`` for the conductance and
       the rectified current at each release level. Later, the synapse
       release (sequencer and loop bench).
   * - 3
     - Operate has no time limit, while the DC error current that the budget
       allows moves the integrating node by a whole memory amplitude in a few
       microseconds. The loop benches stop after the second period, so a
       continuous 1 MHz sine, as in the planned resonator, runs in a state
       that no row has measured.
     - Serious
     - The port table and the datasheet must give a longest operating time
       between resets, and the loop bench must measure the 1 MHz Gmax/Gmin
       and pinch in the last period before that time, against the same
       limits. At the first sizing (4 pF, 150 kohm) and the full budget, the
       time is 6.4 us to 8.5 us at d = 0.10 and 17 us to 23 us at d = 0.12.
       An 8 us loop run costs as much as four two-period runs, and the CI
       budget must carry it.
     - Hand calculation. Later, the synapse release (port table, datasheet
       and loop bench).
   * - 4
     - The planned DVCC targets (X offset sigma 2 mV, Z offset sigma 10 nA)
       and the 10 nA of Iz allowed at zero input put about one die in five
       over the 25 nA budget. The hold row has no mismatch samples, so it
       passes while those dies drift.
     - Serious
     - Both sigma targets must be derived from 25 nA at three sigma, with
       every systematic term counted, before the DVCC rows are locked. With
       10 nA of Iz at zero input this leaves 5 nA of combined sigma, or
       0.53 mV of X offset sigma on an equal split. That needs about 28 times
       the gate area of the W=4 L=1 pair, far more input capacitance than the
       lobe budget allows (Design review of the plan, finding 7). Sizing alone
       can't reach it, and the case stays open. A project bench must run the
       hold figure in 40 fixed-seed mismatch samples against the same 5%.
     - Hand calculation. Later, the DVCC release (targets) and the synapse
       release (hold in mismatch samples).
   * - 5
     - The tuning ratio rewards a VP range whose top end has lost its memory.
       From VP = 0 V to 0.3 V the resistor's conductance falls 22 times, and
       d falls so far that Gmax/Gmin is near 1.06 while the tuning ratio
       reads about 20 and passes.
     - Minor (stretch row)
     - The datasheet's VP range must be limited to values where Gmax/Gmin at
       1 MHz is at least 1.2 and pinch is at most 3% at every corner. The
       tuning bench measures both at each end of the range, and prints the
       tuning figure as 0, which fails the row, when either end misses. At
       the corner with the least memory, d has only its drift margin above
       0.091 at the binding VP, so the top of the range can't lie above that
       VP.
     - ``python3 study/review/tuning_range.py`` for the device figures at
       both ends, with d and Gmax/Gmin by hand. Later, the synapse release
       (tuning bench and datasheet).

Figures
~~~~~~~

You can repeat the two runs from the top folder of the project with
``make study-review``. It runs each deck (``study/review/bootstrap_release.cir``
and ``study/review/pfet_conductance.cir``) in ngspice with one thread in
``build/review``, with the PDK from ``PDK_ROOT``, and then the script of the
Source column, which reads the deck's output and prints its figures.

The case 2 deck sweeps each device of the W=1 L=4 pair over v = -0.2 V to
0.2 V with ideal gate and n-well drive, and the script reduces the summed
current to what a 0.2 V sine sees: the conductance at the fundamental, the
mean (rectified) current, and the even-order figure
\|i(0.2 V) + i(-0.2 V)\| / \|i(0.2 V) - i(-0.2 V)\|. The case 5 figures are
channel conductances at 10 mV from drain to source with the body on the
source. For case 5, d is scaled with the resistor's conductance (through the
memory amplitude A/(ω C Req)) times the multiplier's relative slope.

.. list-table:: Figures of the cases
   :header-rows: 1
   :widths: 4 28 14 40 14

   * - No.
     - Quantity
     - Case states
     - Found
     - Source
   * - 1
     - Gmax/Gmin of a stuck or inverted cell at d = 0.15, as now defined
     - 1.35
     - The slopes at the zero crossings are W0(1 ± d), so
       (1 + d)/(1 - d) = 1.15/0.85 = 1.353 in both modes
     - hand calculation
   * - 1
     - The same cells with the ratio signed by INC
     - below 1
     - (1 - d)/(1 + d) = 0.85/1.15 = 0.739 in the wrong mode
     - hand calculation
   * - 2
     - Square-law ratio for a release at ±0.2 V, (2 Vov ± 0.2)/(2 Vov)
     - 1.4 and 0.6
     - 0.7/0.5 = 1.400 and 0.3/0.5 = 0.600 at the planned Vov = 0.25 V,
       0.6606/0.4606 = 1.434 and 0.2606/0.4606 = 0.566 at the kit's effective
       overdrive of 0.2303 V
     - hand calculation, with Vov from
       ``python3 study/review/bootstrap_release.py``
   * - 2
     - Resistor conductance released at +0.2 V, over its value released at
       0 V
     - 1.4
     - 13.657 uS / 9.032 uS = 1.512
     - ``python3 study/review/bootstrap_release.py``
   * - 2
     - The same, released at -0.2 V
     - 0.6 or less
     - 5.264 uS / 9.032 uS = 0.583
     - ``python3 study/review/bootstrap_release.py``
   * - 2
     - A cell with d = 0.12 released at -0.2 V
     - d = 0.07, ratio 1.16
     - d = 0.12 × 0.5828 = 0.0699, and 1.0699/0.9301 = 1.150
     - hand calculation
   * - 2
     - Rectified current at 0.2 V peak
     - not stated
     - 73 nA released at -0.2 V (even-order figure 13.3%), against 0.1 nA at
       +0.2 V and 0 at 0 V
     - ``python3 study/review/bootstrap_release.py``
   * - 3
     - Node drift at 25 nA on 4 pF
     - 6.25 mV/us
     - I/C = 25 nA / 4 pF = 6.25 mV/us
     - hand calculation
   * - 3
     - Memory amplitude of the node (0.2 V at 1 MHz, 150 kohm, 4 pF)
     - 53 mV
     - A/(ω C Req) = 0.2 V / (2π × 1 MHz × 4 pF × 150 kohm) = 53.05 mV
     - hand calculation
   * - 3
     - Time for the centre to move one memory amplitude
     - about 9 us
     - 53.05 mV / 6.25 mV/us = 8.49 us, or 53.05 mV / 8.25 mV/us = 6.43 us
       with another 2 mV/us on the multiplier gate
     - hand calculation
   * - 3
     - Time to leave the Z range of 0.7 V to 1.1 V
     - 32 us
     - 200 mV / 6.25 mV/us = 32.0 us for the centre, and
       (200 - 53.05) mV / 6.25 mV/us = 23.5 us for the peak of the swing
     - hand calculation
   * - 3
     - Shift s of the centre, in memory amplitudes toward more conductance,
       at which Gmax/Gmin falls to 1.2
     - not stated
     - (1 + sd + d)/(1 + sd - d) = 1.2 gives s = (2.2 d - 0.2)/(0.2 d),
       which is 1.000 at d = 0.10 and 2.667 at d = 0.12
     - hand calculation
   * - 3
     - Longest operating time, s times the time for one amplitude
     - not stated
     - 1.000 × 8.49 us = 8.5 us and 1.000 × 6.43 us = 6.4 us at d = 0.10,
       2.667 × 8.49 us = 22.6 us and 2.667 × 6.43 us = 17.1 us at d = 0.12
     - hand calculation
   * - 4
     - Combined sigma of the offset currents
     - 16.7 nA
     - √((2 mV / 150 kohm)² + (10 nA)²) = √(13.33² + 10²) nA = 16.67 nA
     - hand calculation
   * - 4
     - Fraction of dies over 25 nA (mean 10 nA)
     - about one in five
     - P(\|N(10 nA, 16.67 nA)\| > 25 nA) = ½ erfc(0.90/√2) + ½ erfc(2.10/√2)
       = 0.184 + 0.018 = 0.202
     - hand calculation
   * - 4
     - Hold figure at 25 nA over 2 us
     - 5%
     - 25 nA × 2 us / 4 pF = 12.5 mV, and 12.5 mV / 53.05 mV × d = 0.2356 d,
       which is 5% only at d = 0.05/0.2356 = 0.212
     - hand calculation
   * - 4
     - Error current for 5% hold at d = 0.15, and the dies past it
     - not stated
     - 25 nA × 0.05/(0.2356 × 0.15) = 35.4 nA, and
       P(\|N(10 nA, 16.67 nA)\| > 35.4 nA) = ½ erfc(1.52/√2) +
       ½ erfc(2.72/√2) = 0.064 + 0.003 = 0.067
     - hand calculation
   * - 4
     - Sigma targets that fit 25 nA at three sigma with 10 nA of Iz, against
       the 2.8 mV of the W=4 L=1 nfet_01v8 pair (reuprim architecture,
       Process facts that set the design)
     - not stated
     - (25 - 10) nA / 3 = 5 nA combined, 5 nA / √2 × 150 kohm = 0.53 mV of X
       offset sigma, and (2.8 mV / 0.53 mV)² = 28 times the pair area
     - hand calculation
   * - 5
     - W=2 L=2 conductance at VSG = 0.9 V and 1.2 V
     - 0.64 uS, 14.2 uS
     - 0.6395 uS, 14.20 uS (22.21 times)
     - ``python3 study/review/tuning_range.py``
   * - 5
     - W=1 L=4 resistor device, the same two points
     - not stated
     - 0.2925 uS, 4.174 uS (14.27 times)
     - ``python3 study/review/tuning_range.py``
   * - 5
     - Relative slope of the W=4 L=0.15 multiplier, VP = 0 V to 0.3 V
     - up to 3 times
     - 2.418/V to 7.191/V (2.973 times), W0 from 556 uS to 157 uS
     - ``python3 study/review/tuning_range.py``
   * - 5
     - d at VP = 0.3 V from 0.2 at VP = 0 V, and its Gmax/Gmin
     - about 0.03, 1.06
     - 0.2 × 2.973/22.21 = 0.0268 and 1.0268/0.9732 = 1.055 (W=2 L=2),
       0.2 × 2.973/14.27 = 0.0417 and 1.0417/0.9583 = 1.087 (W=1 L=4)
     - hand calculation
   * - 5
     - Tuning ratio from VP = 0 V to 0.3 V
     - about 20
     - 26.4 (W=2 L=2), 17.0 (W=1 L=4)
     - ``python3 study/review/tuning_range.py``
   * - 5
     - Highest VP that keeps Gmax/Gmin at 1.2, from d = 0.2 at VP = 0 V,
       where d falls to (1.2 - 1)/(1.2 + 1) = 0.0909
     - not stated
     - 0.173 V (W=2 L=2), 0.208 V (W=1 L=4)
     - ``python3 study/review/tuning_range.py``

Three results go beyond the cases. A release at -0.2 V also brings back the
even-order term, because the bootstrapped device then runs at 1.0 V of
source-gate voltage against a threshold of 0.97 V and conducts well on the
negative half of the signal only. Its 73 nA is about three times the whole DC
error budget, so case 2 breaks the drift as well as the ratio. In case 3 the
peak of the swing leaves the Z range 8.5 us before the centre does. In case 4
the hold figure at a given error current grows with d, and above d = 0.21 at
150 kohm even 25 nA is too much for 5%, before any leakage on the multiplier
gate is counted.

What was not run
~~~~~~~~~~~~~~~~

Cases 1, 3 and 4 were not simulated, and their figures are the hand
calculations above. No case was run on a cell, at a corner other than tt and
27 C, or with mismatch in ngspice. The case 2 figures come from ideal gate and
n-well drive, without the coupling capacitors or the reset switches. Case 5
scales d from one-device conductances and slopes, not from a loop run, and
leaves out the change in lobe area and pinch at the top of the range.

Cases found while building the primitives
-----------------------------------------

Two cases held release 0.1 after the primitives were built. Both were
reproduced on the primitives' own benches and sign-off runs before they were
fixed.

.. list-table:: Cases of the primitives and their fixes
   :header-rows: 1
   :widths: 4 24 8 40 24

   * - No.
     - Case
     - Severity
     - Fix or rule
     - Covered by
   * - P1
     - The active resistor's Req missed the square-law formula by 22.2% at tt
       after extraction. upCox came from gm^2/(2 Id) of one PMOS in
       saturation, which returns about upCox/Abulk (Abulk 1.26 to 1.29), and
       the threshold of another geometry differs by 40 mV to 120 mV, which is
       a large part of the 0.23 V overdrive. Three sizes (W=1.5 L=12, W=2
       L=16, W=2 L=8) gave 26.4%, 28.6% and 28.5%, so the size was not the
       cause.
     - Serious
     - upCox and Vth are read from the triode current of one finger of the
       resistor's own geometry at its own source-gate voltage, with 10 mV
       from drain to source, by linear extrapolation. The sizing script
       ``cells/dvcc/size.tcl`` and ``benches/primitives/actres.sp`` use the
       same method, so the row measures what the script sizes with.
     - ``actres_formula_error`` in ``signoff run signoff/primitives.toml
       --release`` on commit b87923b (0.79% at tt on the extracted
       resistor), and ``tests/test_size.py``
       (the script against a hand calculation and a simulated pair).
   * - P2
     - A tap ring on its own has no device, and signoff's lvs refuses a cell
       whose schematic holds none, so the ring's body contact was never
       compared.
     - Minor
     - Each ring instance of the sweep holds one transistor finger drawn by
       the package, an nfet_01v8 in a p-tap ring and a pfet_01v8 in an n-tap
       ring, with its body on the ring. lvs then matches the device and its
       body terminal on ``B``.
     - lvs of the four ``ring_*_fet_*`` instances in ``signoff run
       signoff/primitives.toml --release`` on commit b87923b. The ring with
       nothing inside is covered by ``tests/test_ring_extraction.py`` (one
       net ``B``, no device).
