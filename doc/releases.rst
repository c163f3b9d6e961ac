Releases
========

0.1, the primitives
-------------------

Release 0.1 is tag ``v0.1``. ``signoff run signoff/primitives.toml
--release`` ended in ``SIGNOFF PASS`` on the tagged commit and on commit
b87923b, whose figures the user guide quotes. The commits between them draw
every cell as before (the .mag and .spice files are the same) and add a
refusal of folds beyond the latch-up reach. drc, lvs and pex passed on all 48
instances of the sweep, every row of ``signoff/primitives.limits.toml`` was met
on the extracted reference instances, and the planted guard-ring gap was
caught.

.. list-table:: Contents
   :header-rows: 1

   * - Part
     - What it is
   * - ``lib/reuprim``
     - the Magic Tcl package with six generators: tap guard ring (``ring``),
       common-centroid pair (``ccpair``), ratioed mirror (``mirror``),
       two-PMOS active resistor (``actres``), transmission gate (``tgate``)
       and MiM capacitor array (``mimarray``)
   * - ``primitives/sweep.tcl``
     - 48 instances: 15 pairs, 11 mirrors, 7 resistors, 5 transmission gates,
       6 MiM arrays and 4 rings, each ring around one transistor
   * - ``benches/primitives``
     - one testbench for each primitive with a figure
   * - ``checks/layout.tcl``
     - the layout check of rings and dummies, with the planted guard-ring gap
   * - ``cells/dvcc/size.tcl``
     - the active resistor's sizing script, and the sizes it writes
   * - ``study``
     - the bias-scheme study, with its mismatch runs seeded in each deck

The figures of every row are in the user guide's chapter Primitives.

Known limitations
~~~~~~~~~~~~~~~~~

- The MiM array takes two capacitors only. Three or more are refused with an
  error, because each row of units has one routing channel above and one
  below.
- With 5 um units the MiM array's ratio error is 2.4% to 3.1% (``signoff sim``
  on commit 1b5a8c4), because the pad and track edges do not scale with the
  unit count. Use units of 30 um or
  more where the ratio matters to 0.5%.
- A fold that puts diffusion 15 um or more from its tap ring breaks the
  latch-up rules and is refused, so the largest folds come out as wide
  rectangles rather than squares (``actres_w1_l16_f4`` in four rows, aspect
  3.8).
- ``rows`` keeps the common centroid only for an order that reads the same
  from either end and divides into rows of equal length. Other values are
  refused.
- The formula row of the active resistor reads upCox and Vth from the
  resistor's own finger in triode, so it checks the sizing method at tt and
  not a model of the device over corners.
- gencell prints a parameter error and draws the cell anyway. Call
  ``reuprim::NAME_check`` first where an error must stop you (the batch build
  does).
- A ring with nothing inside has no lvs in signoff, which refuses a cell
  without a device. ``tests/test_ring_extraction.py`` covers it.
