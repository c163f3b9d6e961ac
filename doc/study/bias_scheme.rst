Bias-scheme study
=================

The synapse stands on how its two PMOS get gate drive on a signal at 0.9 V,
where pfet_01v8 has a threshold near 1 V. This study builds the synapse's
periphery from the PDK's devices around a behavioural DVCC and measures it
before the resistor, the mirrors and the DVCC are sized. This first part runs
the typical point. Corners, mismatch and the crossings follow in the second
part.

The circuit
-----------

The DVCC is ``study/dvcc_macro.sp``, a macro-model that is used only here:
X = XREF + (Y1 - Y2) through one pole (50 MHz) and 1 kohm, a second output XB
mirrored about XREF, and a Z output that copies the current leaving X with a
settable gain error, offset current and 10 Mohm of output resistance. Its
inputs load each with 20 fF. DIR sets the direction of the Z copy, which is how
INC selects the mode, so IN carries no mode switch. Everything else
(``study/synapse_study.sp``) is drawn from the PDK's devices.

.. list-table::
   :header-rows: 1

   * - Element
     - Device and size
     - Connection
   * - multiplier
     - pfet_01v8 W=4 L=0.15
     - between IN and VREF, n-well on VREF, gate G
   * - level-shift capacitor Cls
     - cap_mim_m3_1, 25 x 25 um (1.25 pF)
     - from the integrating node VC to G
   * - integrating capacitor C
     - cap_mim_m3_1, 45 x 45 um (4.05 pF)
     - from VC to VSS
   * - resistor, antiphase drive
     - two pfet_01v8 W=1 L=8 in parallel
     - channel between X and XB, gates on VP, n-well on XREF
   * - resistor, bootstrapped drive
     - two pfet_01v8 W=1 L=4 in parallel
     - between X and XREF, first gate on VP, second gate at VP + v through a
       0.5 pF MiM capacitor, n-well at XREF + v/2 through two 0.5 pF MiM
       capacitors
   * - reset of G (and of the bootstrap gate)
     - nfet_01v8 W=0.42 L=4 in an isolated p-well, body on the switched node
     - from VP, gate at VSS when off
   * - resets of VC and the bootstrap n-well
     - transmission gates, nfet W=2 and pfet W=4, L=0.15
     - VC to XREF, VC to VREF, n-well to XREF
   * - Y1 selection
     - minimum transmission gates (nfet W=0.42, pfet W=0.84)
     - Y1 to IN in operation, to VREF during reset

With the antiphase drive the channel sees X and XB, which move by plus and minus
v about XREF, so the square-law current is odd in v and the resistor is
Req = 1/(2 K (XREF - VP - abs(Vtp))) for the pair's K. The bootstrapped drive
cancels the even term with its second gate and its n-well, through capacitors
whose coupling is less than one.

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
     - reset: G at VP, VC at XREF, bootstrap nodes reset, Y1 at VREF
   * - 0.375 us
     - G and the bootstrap nodes are released while X still sits at XREF
   * - 0.625 us
     - Y1 is connected to IN
   * - 0.875 us
     - VC is moved from XREF to VREF, which takes G to about VP - 0.3 V
   * - first positive peak of v after 1.875 us
     - VC is released and starts to integrate

The release of VC is not clocked. A flip-flop armed at 1.875 us takes it at
the first edge of a PEAK strobe that the testbench places on the positive
peaks of v, so that the flux is centred on zero. Because Y1 is connected to IN
only after the bootstrap switches have opened, the bootstrap capacitors store
no signal (Design review, filed case 2). Each figure is measured in the second
full period after the release.

``study/loop.sp`` is the transient testbench. Its ``.meas`` lines give
Gmax/Gmin by central differences at plus and minus 10% of the peak, signed by
INC (the slope at the flux maximum over the slope at the flux minimum when INC
is 1, the inverse when it is 0), the pinch residual, the two signed lobe areas,
the supply current, the currents into VC and the drift of VC and of G. The
Python package ``measure`` computes the same figures from the raw file with line
fits, and the run driver fails when the two differ by more than 1%.
``study/cin.sp`` is an AC testbench for the capacitance on IN and W0 in the
state of operation with VC held at VREF.

Running the study
-----------------

``make study-tt`` runs the typical point: both drives at 1, 2, 5, 10 and 20 MHz
in both modes, the static 20 MHz case, two runs with DVCC offsets and the AC
testbench, 28 runs in a folder each under ``build/study``. Set ``WORKERS`` to
the number of ngspice runs at once (one thread each). The driver
(``study/run.tcl``) prints every run as it ends, writes all figures to
``build/study/figures.txt`` and the table below to ``build/study/tt_table.rst``.
``make study-smoke`` runs one case (antiphase, tt, 1 MHz, incremental), and CI
runs it in ``make test``.

Results at the typical point
----------------------------

The table was made by ``make study-tt WORKERS=8`` on commit 803846a (tt,
27 C, 1.8 V, VP = 0, 0.2 V peak). The largest difference between a ``.meas``
figure and its Python value in these runs was 0.57%.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 27 C, 1.8 V
     - antiphase
     - bootstrapped
   * - d at 1 MHz (from Gmax/Gmin, incremental)
     - 0.159
     - 0.165
   * - Gmax/Gmin at 1 MHz, incremental / decremental
     - 1.377 / 1.388
     - 1.395 / 1.388
   * - Gmax/Gmin at 20 MHz, incremental / decremental
     - 1.0198 / 1.0118
     - 1.0457 / 1.0372
   * - static ratio at 20 MHz (integrator in reset)
     - 1.0178
     - 1.0193
   * - pinch residual at 1 MHz, worse mode (%)
     - 0.022
     - 0.023
   * - lobe_step_max over 1, 2, 5, 10 MHz (.meas / Python)
     - 0.650 / 0.650
     - 0.760 / 0.760
   * - Cin on IN at 1 MHz (fF)
     - 25.8
     - 26.1
   * - W0 at the operating point (uS)
     - 563
     - 563
   * - supply current of the periphery (nA)
     - 0.007
     - 0.012
   * - DC error into the node, incremental: resistor residue (nA)
     - 0.49
     - -11.95
   * - DC error: leakage of the node's two switches (nA)
     - -0.0005
     - 0.0096
   * - DC error: multiplier-gate switch through Cls (nA)
     - 0.17
     - 0.14
   * - DC error with an ideal DVCC, sum of the above (nA)
     - 0.65
     - -11.80
   * - DC error: DVCC X offset of 2 mV (nA)
     - -18.0
     - -18.2
   * - DC error: DVCC Z offset of 10 nA (nA)
     - 9.6
     - 9.6
   * - drift of the integrating node (mV/us)
     - 0.160
     - -2.887
   * - drift of the multiplier gate against the node (mV/us)
     - 0.129
     - 0.134


At the typical point both drives meet every binding row of the synapse that
this circuit can show: Gmax/Gmin at 1 MHz is at least 1.2 in both modes, at
20 MHz at most 1.05, the pinch residual is far below 3% and the lobes fall
with frequency. The stretch row for 5 MHz (at least 1.2) is missed by both
drives (1.066 and 1.077 in the incremental mode), as the memory term falls as
1/f from d = 0.16 at 1 MHz.

The two drives differ in what the lobe row and the DC budget see:

- The bootstrapped drive puts a DC current of 11.8 nA into the integrating node
  with an ideal DVCC, against 0.65 nA for the antiphase drive. Its second gate
  and n-well follow v with the coupling of 0.5 pF capacitors against the gate
  and well capacitance, which leaves part of the even-order term. That is half
  of the 25 nA budget at the typical point before any DVCC offset.
- The bootstrapped drive reads 1.046 at 20 MHz, 0.004 below the limit, against
  1.020 for the antiphase drive. The static ratio at 20 MHz is 1.018 to 1.019
  for both, so most of the 20 MHz figure of the antiphase drive is the static
  artefact of the W=4 multiplier's input capacitance, not memory.
- The DVCC offsets that the planned targets allow dominate the budget for both
  drives: 2 mV at X gives 18 nA and 10 nA at Z gives 9.6 nA. This is filed
  case 4 of the design review, which stays open.

The capacitance on IN is 26 fF, of which 20 fF is the macro-model's input, so
the lobe condition x = 2.36 Cin w1 / dW is 0.0043 against 0.015 at this point.
The periphery itself draws no supply current to speak of (7 pA); the supply row
will be carried by the DVCC. The multiplier gate drifts by 0.13 mV/us against
the node, from 0.17 nA of leakage through its reset switch at 27 C.

What was not run
----------------

Only tt at 27 C and 1.8 V was run, without mismatch. The DVCC is a
macro-model, so its real offsets, tracking and supply current are not in these
figures. The p-well to deep n-well junction of the isolated switches is left
out, because with the PDK's pw2dn diode model beside the switch ngspice 45
gave an operating point whose source currents did not add up to zero, and the
n-well of the bootstrapped resistor is loaded by an estimated 20 fF, because the
PDK has no model of the n-well to substrate junction. No choice of scheme is
made here. The second part runs the corners, the crossings, the mismatch
samples and the fallback, and chooses.
