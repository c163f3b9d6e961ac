Primitives
==========

reuprim draws six matched primitives for SKY130 1.8 V. Each generator is a Tcl
procedure in the package ``reuprim``, draws the primitive with its dummies and
ring, labels every port on metal, and writes the reference netlist of the cell
from its parameters. The figures below were measured by ``signoff run
signoff/primitives.toml --release`` on commit b87923b, on the extracted reference
instances, at every corner, temperature and supply that the row names. The
locked limits are in ``signoff/primitives.limits.toml``.

Using a generator
-----------------

In an interactive Magic session with the sky130A technology and your layout
loaded, load the package and place a primitive through Magic's gencell
interface:

.. code-block:: tcl

   lappend auto_path /path/to/reuprim/lib
   package require reuprim
   magic::gencell reuprim::ccpair xpair1 type n w 3 l 1 nf 4 rows 2 ring 0.5

The cell keeps its parameters as a property, so ``magic::gencell
reuprim::ccpair xpair1 nf 2`` redraws it like a device of the PDK. Each draw
writes ``CELL.spice`` to ``$reuprim::netlist_dir`` (the current folder unless
you set it). gencell only prints a parameter error and draws the cell anyway,
so call ``reuprim::NAME_check`` first where an error must stop you. The batch
build (``make``) checks every instance of ``primitives/sweep.tcl`` first, names
each cell after its parameters, and writes nothing for an instance whose
parameters fail. Its error names the instance and the parameter.

The reference netlist gives each device its W and L only, with no source or
drain area, so it carries no junction capacitance or junction current.
Simulate the extracted netlist where those matter.

Common-centroid differential pair (``ccpair``)
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``type``
     - device
     - ``n`` (nfet_01v8) or ``p`` (pfet_01v8)
   * - ``w``
     - width of one finger, um
     - at least 0.42, in steps of 0.01
   * - ``l``
     - gate length, um
     - at least 0.15, in steps of 0.01
   * - ``nf``
     - fingers per side
     - even, at least 2
   * - ``rows``
     - rows of fingers
     - 1 (A B B A along one row) or 2 (second row with the sides exchanged)
   * - ``ring``
     - width of the guard ring, um
     - at least 0.41, in steps of 0.01
   * - ``split``
     - a source of its own for each side (default 0)
     - 0 (shared ``S``) or 1 (``S1`` and ``S2``)


One finger of each side shares a source diffusion, and these pairs of fingers
alternate in direction along the row, so neighbours share a drain. A dummy
finger sits at each row end, with its gate on the body and both diffusions on
the drain beside it. The ports are ``D1 D2 G1 G2 S B``, where ``B`` is the ring
(p-tap ring in the substrate for ``n``, n-tap ring in the n-well for ``p``). Note
that in one row both row ends are drains of side 1, so ``D1`` carries the
dummies' junction and overlap capacitance. Use two rows where both drains must
see the same load.

With ``split 1`` each side has a source of its own, and the ports are
``D1 D2 G1 G2 S1 S2 B``. Use it for a source-degenerated or split-tail input
pair, or for a pair of folded-cascode transistors whose gates you tie outside
the cell. The fingers keep the order A B B A (and the exchanged second row),
and an isolation finger with its gate on ``B`` is placed wherever the two sides
meet, between ``D1`` and ``D2``, so no diffusion joins the sides. Two
neighbouring fingers of one side share their source (D1 A S1 A D1). A finger
alone at a row end has its source at the row end, and the dummy beside it sits
on that source, so in one row ``S1`` carries both dummies' junction
capacitance. Both sides keep one centroid, and every isolation finger adds the
same load to ``D1`` as to ``D2``. The reference netlist lists each isolation
finger as a device ``XISO`` from ``D1`` to ``D2`` with its gate and body on
``B``, because lvs sees it as one. Each row has all four source and drain
tracks, so the cell is taller than the pair with a shared source. The instance
name ends in ``_split``, for example ``ccpair_n_w2_l1_f2_r1_split``. A missing
``split`` is 0, which draws the pair with its shared source as above.

The build refuses a width below 0.42 um, a length below 0.15 um, a size off the 0.01 um step, an odd or missing finger count, a row count other than 1 or 2, an unknown ``type``, a ``split`` other than 0 or 1, a ring below 0.41 um or a missing parameter.

.. image:: pictures/ccpair_n_w3_l1_f4_r2.png
   :width: 80%

The reference pair is ``ccpair_n_w3_l1_f4_r2`` (nfet_01v8, W=3 L=1, four
fingers per side, two rows), extracted with wiring resistance and measured by
``benches/primitives/ccpair.sp`` at 1 uA of tail current with both drains held
at VDD - 0.7 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - input offset sigma, 40 mismatch samples
     - at most 2 mV
     - 1.357 mV
     - tt
   * - systematic offset, extracted, no mismatch
     - at most 0.1 mV
     - 0.0006 mV
     - tt, 27 C, 1.62 V

Ratioed mirror (``mirror``)
---------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``type``
     - device
     - ``n`` (nfet_01v8) or ``p`` (pfet_01v8)
   * - ``w``
     - width of one finger, um
     - at least 0.42, in steps of 0.01
   * - ``l``
     - gate length, um
     - at least 0.15, in steps of 0.01
   * - ``ratio``
     - units of the input and of the output branch
     - two integers from 1 to 16
   * - ``cascode``
     - cascode devices above the mirror devices
     - 0 or 1
   * - ``rows``
     - rows that the units fold into (default 1)
     - a whole number that divides the units into rows of equal length
   * - ``ring``
     - width of the guard ring, um
     - at least 0.41, in steps of 0.01


A unit is two fingers that share a drain, with sources between the units and
at both row ends, so the dummy at each end has its gate on ``B`` and both
diffusions on ``S``. The units are placed in an order that reads the same from
either end, so both branches share their centroid. When both counts of the
ratio are odd no such order exists, and each branch gets twice its count of
units. In a cascode unit the four fingers are mirror, cascode, cascode,
mirror, so both branches see the same drain wiring. The ports are
``D1 D2 G S B`` (input drain, output drain, gate, source, ring), with ``GC`` after
``G`` for the cascode gate.

With ``rows`` above 1 the order of units is cut into that many rows of equal
length, bottom row first, so that a long mirror comes nearer square. Because
the order reads the same from either end, the rows stacked with their left
ends aligned make a grid that is point-symmetric about its centre, and both
branches (and both branches' cascode devices) keep one centroid in x and in y.
Each row has a dummy at each end, with its gate on ``B``, and source, drain and
gate tracks of its own; an m1 strap beyond the row ends joins the tracks of
each net, the nets taking the left and the right side in turn. One ring
encloses all rows, and each port is labelled once, on the bottom row's track.
The units come in the same order as in one row, so the reference netlist has
the same devices and two more dummies for each further row. The instance name
ends in ``_rows`` and the count, for example ``mirror_n_w1_l8_r1x1_c_rows4``.

The build refuses a ratio that is not two integers from 1 to 16, a unit below the PDK's minimum, a size off the 0.01 um step, an unknown ``type``, a ``cascode`` other than 0 or 1, or a ``rows`` that is not a whole number of at least 1 or does not divide the units into rows of equal length (a ratio of 1 to 2 has the three units O I O, which stay in one row or fold into three), and a fold that puts diffusion 15 um or more from the ring.

.. image:: pictures/mirror_n_w1_l8_r1x1_c.png
   :width: 80%

The same cascode mirror folded into four rows, ``mirror_n_w1_l8_r1x1_c_rows4``
(one unit in each row, input, output, output, input from the bottom):

.. image:: pictures/mirror_n_w1_l8_r1x1_c_rows4.png
   :width: 60%

The reference mirrors are ``mirror_n_w1_l8_r1x1``, its cascode
``mirror_n_w1_l8_r1x1_c`` and the cascode folded into four rows,
``mirror_n_w1_l8_r1x1_c_rows4``, all extracted with wiring resistance and
measured by ``benches/primitives/mirror.sp`` at 5 uA, with the output held at
the input's drain voltage for the ratio and at 0.9 V for the output
resistance. The cascode gate comes from a diode of a fifth of the branch's W/L
at the same current. The ratio error is the worst of the three mirrors, and
the folded mirror is the worst of them (0.054%, against 0.039% for the simple
mirror and 0.025% for the cascode in one row, read from a copy of the deck
that prints each, on commit 6094acb).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - ratio error, simple, cascode and folded cascode, extracted
     - at most 1%
     - 0.054%
     - ff_cap_low, -40 C, 1.62 V
   * - ratio sigma, 40 mismatch samples
     - at most 1%
     - 0.600%
     - tt
   * - cascode output resistance
     - at least 20 Mohm
     - 63.7 Mohm
     - ss_cap_high, 125 C, 1.62 V

Matched two-PMOS active resistor (``actres``)
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``w``
     - width of one finger, um
     - at least 0.42, in steps of 0.01
   * - ``l``
     - gate length, um
     - at least 0.15, in steps of 0.01
   * - ``nf``
     - fingers of each PMOS
     - 1 to 16
   * - ``rows``
     - rows that the fingers fold into (default 1)
     - 1; above 1 only with an even ``nf``, dividing the 2 ``nf`` fingers into rows of equal length
   * - ``ring``
     - width of the n-tap ring, um
     - at least 0.41, in steps of 0.01


Both pfet_01v8 share both terminals ``A`` and ``B``, with their gates ``G1`` and
``G2`` in the order G1 G2 G2 G1 along the row. The n-well is the ring's port
``W``, so that you can tie it to XREF or drive it. The synapse drives the
resistor in antiphase (A and B at XREF plus and minus v, both gates on VP).

With ``rows`` above 1 the fingers are cut into rows of equal length in the
same way as the mirror's units, each row with a dummy at each end (gate on
``W``), tracks of its own, m1 straps at the row ends and one ring around all
rows. The order G1 G2 G2 G1 reads the same from either end only for an even
``nf``, so only then do both PMOS keep one centroid in x and in y; for an odd
``nf`` (one row only) they are one finger pitch apart, as before. Rows of an odd
count of fingers start on ``A`` and ``B`` in turn, which keeps the terminals
point-symmetric too. The instance name ends in ``_rows`` and the count, for
example ``actres_w1_l16_f4_rows4``.

Every diffusion of a folded cell must lie less than 15 um from its tap ring
(the latch-up rules LU.2 and LU.3 of Magic's full rules), so a fold whose
outline is over about 30 um on both sides is refused. ``actres_w1_l16_f4`` in
eight rows (54 by 35 um) puts its middle rows 15.54 um from the ring and is
refused, and in four rows (71 by 18 um) it is built. A trial build of the
eight-row fold, made before the refusal was added, failed LU.3 in signoff's
drc (``signoff run --only drc`` on that cell alone, commit b87923b).

The build refuses a width or length below the PDK's minimum, a finger count outside 1 to 16, a ring below 0.41 um, or a ``rows`` that is not a whole number of at least 1, comes with an odd ``nf`` or does not divide the fingers into rows of equal length (``nf 1`` in two rows puts G1 in one row and G2 in the other), and a fold that puts diffusion 15 um or more from the ring.

.. image:: pictures/actres_w1_l8_f1.png
   :width: 80%

The reference resistor is ``actres_w1_l8_f1``, the synapse's, extracted with
wiring resistance and driven in antiphase by ``benches/primitives/actres.sp``
(A and B at 1.2 V plus and minus v, gates at 0 V, n-well at 1.2 V). The same
bench drives the folded ``actres_w1_l16_f4_rows4``, extracted the same way, for
the even-order residue, which is the worse of the two resistors. The
formula takes upCox and Vth from one finger of the resistor's own geometry in
triode at its own source-gate voltage, with 10 mV from drain to source. The
slope of the drain current over a 5 mV gate step gives upCox, and the tangent's
intercept gives Vth (linear extrapolation). This is the method of the sizing
script (the user guide's chapter DVCC). Both are read in the region where the
resistor works, so the formula agrees with the measured Req to within the
terms it leaves out: the body effect of the antiphase drive, the mobility
change over the drive and the extracted wiring. Note that upCox from
gm^2/(2 Id) in saturation returns about upCox/Abulk, and a threshold read on
another geometry differs by 40 mV to 120 mV, so that method missed the row by
22.2%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Req against the square-law formula
     - at most 10%
     - 0.79%
     - tt
   * - even-order residue at 0.2 V, reference and folded
     - at most 2%
     - 0.082% (folded), 0.072% (reference)
     - sf_cap_high, 125 C, 1.62 V

Transmission gate (``tgate``)
-----------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``wn``, ``wp``
     - width of one nfet and one pfet finger, um
     - at least 0.42, in steps of 0.01
   * - ``l``
     - gate length of both, um
     - at least 0.15, in steps of 0.01
   * - ``nfn``, ``nfp``
     - fingers of the nfet and of the pfet
     - 1 to 32
   * - ``ring``
     - width of both rings, um
     - at least 0.41, in steps of 0.01
   * - ``iso``
     - nfet in an isolated p-well
     - 0 or 1


The nfet row sits in a p-tap ring (``VSS``) and the pfet row above it in an
n-tap ring and its n-well (``VDD``). Every finger lies between ``A`` and ``B``, and
met3 straps join ``A`` and ``B`` of both rows. ``EN`` drives the nfet gates and ``ENB``
the pfet gates. The dummy at each row end has its gate on its ring. With
``iso 1`` the nfet's p-tap ring is its body ``BN`` in a deep n-well, which an
n-well and n-tap guard ring (``DNW``) surrounds, and the ports are
``A B EN ENB BN DNW VDD``. Use it for nodes that go below VSS, with ``BN`` on the
switched node and the gate held at VSS when off. The pfet row then sits 4.5 um
from the deep n-well.

The build refuses a width or length below the PDK's minimum, a finger count outside 1 to 32, a ring below 0.41 um or an ``iso`` other than 0 or 1.

.. image:: pictures/tgate_n2_p4_l0p15_f22x22.png
   :width: 80%

The reference gate is ``tgate_n2_p4_l0p15_f22x22`` (22 fingers of nfet W=2
and of pfet W=4), extracted with wiring resistance and measured by
``benches/primitives/tgate.sp`` with A swept from 0.7 V to 1.1 V and B 10 mV
below it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - largest on resistance, 0.7 V to 1.1 V
     - at most 25 kohm
     - 22.0 kohm
     - ss_cap_high, -40 C, 1.62 V

MiM capacitor array (``mimarray``)
----------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``unit``
     - side of one cap_mim_m3_1 unit, um
     - at least 2, in steps of 0.01
   * - ``ratio``
     - units of ``C1`` and of ``C2``
     - two integers from 1 to 32


The units of both capacitors fill a grid in pairs that are point-symmetric
about its centre, so both share their centroid, and a ring of dummy units
surrounds them, each with its top plate tied to the bottom plate. When both
counts are odd, both are doubled. The bottom plates form one net ``BOT`` on met3,
in a band under each row. The top plates connect on met4: units of ``C1`` up
into the channel above their row, units of ``C2`` down into the channel below,
with tracks that stay off the bottom plate. The array takes two capacitors
only, because each row has one channel above and one below. Draw no device
under the array, since the PDK's full rules forbid diffusion, poly and wells
under a MiM capacitor.

The build refuses a unit below 2 um, a ratio that is not two integers from 1 to 32 (three or more capacitors are refused).

.. image:: pictures/mimarray_u5_r2x1.png
   :width: 80%

The reference array is ``mimarray_u30_r2x1`` (the synapse's ratio of 2 to 1
in 30 um units), measured by ``benches/primitives/mimarray.sp`` with the
bottom plate driven and both top plates at virtual ground. The picture shows
``mimarray_u5_r2x1``, which has the same plan. With 5 um units the same
testbench reads 2.4% to 3.1% on the extracted ``mimarray_u5_r2x1`` (``signoff
sim`` on a copy of the testbench, commit 1b5a8c4), because the edges of the
pads and the top-plate tracks do not scale with the unit count. Use units of
30 um or more where the ratio matters to 0.5%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - ratio error, extracted
     - at most 0.5%
     - 0.441%
     - ff_cap_low

Tap guard ring (``ring``)
-------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``tap``
     - ring type
     - ``p`` (p-tap in the substrate) or ``n`` (n-tap in an n-well)
   * - ``width``
     - ring width, um
     - at least 0.41, in steps of 0.01
   * - ``box``
     - inner edges of the ring, ``x1 y1 x2 y2`` in um
     - at least 0.5 um on each side, and room for the transistor (below)
   * - ``cell``
     - a loaded cell to enclose instead of ``box``
     - 
   * - ``clearance``
     - space between that cell and the ring, um
     - at least 0.3
   * - ``fet``
     - one transistor finger inside the ring
     - 0 (none, the default) or 1, and 0 with ``cell``
   * - ``w``
     - width of the transistor, um
     - at least 0.42, in steps of 0.01
   * - ``l``
     - gate length of the transistor, um
     - at least 0.15, in steps of 0.01


The ring has li and met1 over its whole width and one port, ``B``. An n-tap ring
draws its n-well over everything inside it.

With ``fet 1`` the ring is built around one transistor finger at the centre of
the box, an nfet_01v8 in a p-tap ring or a pfet_01v8 in the n-tap ring's
n-well. Its body is the ring. The source is on the left and the drain on the
right, each joined on met1 to a met2 pad below the diffusion, and the gate
contact has its met2 pad above. The ports are ``D G S B``, and the reference
netlist contains the transistor with its body on ``B``. The met2 pads let you
route the terminals out across the ring's met1. The finger and its pads must
keep 0.5 um from the ring on every side, so the smallest box for the smallest
transistor (W=0.42 L=0.15) is 1.94 x 2.525 um. Each um of ``w`` adds one um
of height, and each um of ``l`` up to one um of width. The batch build names
the cell with the suffix ``_fet_w..._l...`` (for example
``ring_p_w0p5_6x4_fet_w1_l0p5``).

The build refuses an unknown ``tap``, a width below 0.41 um, a ``box`` that is
not four numbers on the 0.005 um grid or is smaller than 0.5 um, or a ``cell``
that is not loaded. With ``fet 1`` it also refuses a ``w`` or ``l`` below the
PDK's minimum or off the 0.01 um step, a missing ``w`` or ``l``, a ``box`` that
cannot hold the transistor with its clearance, and a ``cell``. The error names
the parameter.

.. image:: pictures/ring_p_w0p5_6x4_fet_w1_l0p5.png
   :width: 80%

The ring has no figure of its own. Every ring of the sweep is built around a
transistor, two around an nfet_01v8 and two around a pfet_01v8, so signoff's
lvs matches the transistor's body to the ring's port ``B`` and proves that the
ring is its body contact. lvs passed on all four. A ring with nothing inside holds
no device, which signoff's lvs refuses, so ``tests/test_ring_extraction.py``
covers it instead. It builds two lone rings of each tap type from a sweep of
its own (``tests/cases/sweep_lone_rings.tcl``) and finds one net ``B`` and no
device in Magic's extraction of each. The same test extracts a ring of each
type around its transistor and finds the transistor's body on ``B``.

The sweep
---------

``primitives/sweep.tcl`` lists the 80 instances that ``make`` builds and
``signoff/primitives.toml`` signs off: 21 pairs (four of them with split
sources), 23 mirrors, 7 resistors, 7 transmission gates, 7 MiM arrays and 15
rings (each around one transistor), the reference instances among them. The
DVCC places 25 of them (the DVCC chapter names them). The instances that only
the DVCC's earlier schematics placed have left the sweep. Five are folded:
``mirror_p_w4_l2_r6x6_rows2`` into two rows, and the four below, each into the
rows that bring its outline nearest square among those that keep the centroid
and pass drc:

.. list-table::
   :header-rows: 1

   * - Instance
     - Outline, um
     - Aspect ratio
     - In one row
   * - ``mirror_n_w1_l8_r1x1_c_rows4``
     - 57.5 x 25.1
     - 2.3
     - 151.7 x 7.6, 19.9
   * - ``mirror_p_w1_l4_r1x4_rows5``
     - 22.6 x 22.5
     - 1.0
     - 54.0 x 5.9, 9.1
   * - ``actres_w1_l16_f4_rows4``
     - 70.6 x 18.4
     - 3.8
     - 165.4 x 5.9, 27.8
   * - ``actres_w2_l8_f2_rows4``
     - 30.3 x 22.4
     - 1.4
     - 52.2 x 6.9, 7.5

The outlines are the outer edges of the rings. Four rows is the most that the
cascode mirror's four units allow, and eight rows of ``actres_w1_l16_f4``
break the latch-up rule (see the resistor). Each instance is held to the PDK's
KLayout deck and Magic's full rules, netgen lvs and extraction, and to the
layout check (the user guide's chapter Layout check).

Release 0.1
-----------

Release 0.1 contains all six primitives and the 48 instances that the sweep
held then, before the pairs with split sources were added.
Its notes are in the user guide's chapter Releases.
