Layout check
============

The layout check holds every built instance to what its primitive requires:
a closed tap ring around every device and a dummy at each row end with its
gate on the right net. It runs in Magic (``checks/layout.tcl``), reads the
layout that the build wrote to ``build/mag`` and Magic's extraction of it, and
takes the requirements from a table of its own, not from the generators. A
cell whose name matches no entry of the table fails.

You run it with ``make check-layout``. ``make test`` runs it on every instance
of ``primitives/sweep.tcl``. To check other cells, set ``LAYOUT_CELLS`` to
their names and ``REUPRIM_BUILD`` to the folder that holds their ``mag``
folder. The check prints one line for each cell and ends with the count of
cells that pass. It exits with 1 when any cell fails.

Requirements
------------

.. list-table::
   :header-rows: 1

   * - Cells
     - Ring
     - Dummy gate at each row end
   * - ``ccpair_n_*``
     - closed p-tap ring
     - on ``B``
   * - ``ccpair_p_*``
     - closed n-tap ring
     - on ``B``
   * - ``ring_p_*_fet_*``
     - closed p-tap ring around an nfet
     - none
   * - ``ring_n_*_fet_*``
     - closed n-tap ring around a pfet
     - none
   * - ``ring_p_*``
     - closed p-tap ring
     - none
   * - ``ring_n_*``
     - closed n-tap ring
     - none

Rules
-----

.. list-table::
   :header-rows: 1

   * - Message
     - Meaning
   * - ``ring is not closed``
     - the tap diffusion and its contacts fence in no region, so a gap
       crosses the ring somewhere. Pieces that touch only at a corner do not
       close it.
   * - ``ring does not enclose every device``
     - a transistor gate can be reached from outside the cell without crossing
       the tap
   * - ``no nmos device inside the ring`` (or pmos)
     - a ring that is named for a transistor holds no gate of that type
   * - ``missing dummy at the left end`` (or right)
     - the first or last transistor of a row has its gate on another port
       than the one that the table names
   * - ``dummy gate floats``
     - that transistor's gate is on a net with no port
   * - ``dummy ... joins``
     - the dummy's two diffusions are on different nets
   * - ``no requirement entry``, ``cannot read``, ``is not a Magic layout``
     - the cell can't be judged, which counts as a failure

A row is the set of transistors whose gates start at the same height, as
Magic's extraction reports them.

What the check does not cover
-----------------------------

The ring is judged on its tap diffusion and tap contacts only. A gap in the
li or met1 over a closed tap is not reported, because the tap still joins the
ring into one net. The check does not judge the placement pattern (that the
sides share a centroid is a test of the generator's arithmetic), and it does
not look for dummies anywhere but at row ends. Devices other than the MOS gates
(``nmos``, ``pmos``) are not yet in the enclosure test. The table grows with
each primitive.
