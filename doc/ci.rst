Continuous integration
======================

CI runs ``bash .ci/run`` on a fresh clone. The script installs the packages
that the project uses (``make``, ``rsync``, numpy and pytest from Debian and from
PyPI), checks that ``magic``, ``netgen``, ``ngspice``, ``klayout`` and
``signoff`` are on PATH and that ``PDK_ROOT`` holds sky130A, and then calls
``make test`` with an empty HOME. ``make test`` builds every primitive instance,
runs the tests and runs ``signoff run`` on every configuration. At the end the
script prints ``signoff/pending``. It fails when a test fails or when a
configuration ends in ``SIGNOFF FAIL`` or ``SIGNOFF ERROR``.

Cost
----

The budget for the whole of CI is 100 CPU-minutes, so that a machine with two
cores finishes within 60 minutes, and the DVCC's sign-off on its schematic
may take 40 of them. The figures below were measured on a clean clone of
commit 8b002e4, on an 8-core machine of the project's kind, with the run held
to two cores by ``taskset``. CPU time is user plus system time from
``/usr/bin/time``. The DVCC's run was held to cores 0 and 1 while CI ran on
cores 2 and 3.

.. list-table::
   :header-rows: 1

   * - Command
     - Cores
     - Wall time
     - CPU time
   * - ``HOME=$(mktemp -d) /usr/bin/time taskset -c 2,3 bash .ci/run``
     - 2
     - 27.5 min
     - 52.1 min
   * - ``/usr/bin/time taskset -c 0,1 signoff run signoff/dvcc.toml``
     - 2
     - 19.5 min
     - 38.7 min

A clean clone of commit ad8368d, run the same way alone on cores 0 and 1,
took 26.8 min and 50.6 CPU-minutes.

The tests take about 350 s on two cores (428 tests, one process, most of it
in Magic, in ngspice loading the PDK's models and in the DVCC bench tests'
runs on behavioural cells). ``signoff run signoff/primitives.toml`` holds 80
instances to drc, lvs and extraction, runs the pair's, mirror, resistor, gate
and array rows at every point and plants the guard-ring gap, and the DVCC's
sign-off takes the rest. The study's sets other than the smoke run are not
part of CI. Its mismatch set runs outside CI with ``make study-mismatch``.

The DVCC
--------

``signoff run signoff/dvcc.toml`` runs the DC, AC and sampling benches of the
DVCC schematic at the 45 points, the DC and sampling benches in 40 mismatch
samples at tt, and the sampling bench again at the 45 points under the
planted fault, 260 ngspice runs in all. Loading the PDK's models takes about
4 s of each. Run one at a time, a DC run takes about 10 s, a DC mismatch
sample 7 s, an AC run 12 s and a sampling run 5 s.

These measures brought the run from 94 CPU-minutes on the previous core and
53 on the first version of this one (8 cores) to 38.7 on two cores:

.. list-table::
   :header-rows: 1

   * - Measure
     - What it saved
   * - AC rows from two transient runs a point, with a 1 ns step only in the
       run with the tones
     - the eleven runs a point of the earlier transient probe
   * - the DC bench's second instance, ``dvcc_core``, with its sampler feed
       tied to its supply
     - its operating point no longer falls back to gmin stepping, 2 s to
       4 s a run
   * - the mismatch flag read from ``.csparam``, so that no run starts with
       a separate operating point
     - about 3 s a DC run and 5 s a DC mismatch sample
   * - ramps sampled on a 0.1 us grid with a 50 ns step
     - about a quarter of the DC bench's transient; the gains moved by at
       most 0.012 against a run at 20 ns at the nine points at 1.62 V and tt
   * - a DC mismatch sample that stops 1 us after AZ falls
     - the ramps, which no mismatch row reads

The DC bench's ramps are slow (50 mV/us) because XB lags by a few mV at the
ends of the swing, and faster ramps moved the copy ratio by up to 4%. The
sampling bench keeps its relative tolerance of 1e-5, because the residual is a
few nA in branches of a few uA.
