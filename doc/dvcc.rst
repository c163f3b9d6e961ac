DVCC
====

The DVCC drives the synapse's active resistor from its X and XB outputs and
copies the X current into the integrating node through Z. Its schematic,
layout and benches are not built yet, and every DVCC row stands in
``signoff/pending``. What exists today is the sizing script of the active
resistor, which the DVCC and the synapse read.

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
