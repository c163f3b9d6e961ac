Design review
=============

The project keeps one row for each finding against the plan. A row gives the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it, or the later step that will cover it once the part is built.
When you change a part that a row names, check that the fix still holds and
that the covering test or run still passes.

The findings of the three reviewers and of the second reviewer (Design review
of the plan, sections Serious, Minor and Second review) will get their rows
with the issue of the layout check. The table of those findings is not yet
entered.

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

You can repeat the two runs from the top folder of the project with the
commands in the Source column. Each script runs its deck
(``study/review/bootstrap_release.cir`` or
``study/review/pfet_conductance.cir``) in ngspice with one thread, takes the
kit from ``PDK_ROOT`` (default ``/opt/pdk``), prints its progress and figures,
and writes the raw output under ``build/review``.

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
