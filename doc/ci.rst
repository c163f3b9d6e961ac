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
cores finishes within 60 minutes. The figures below were measured on a clean
clone of commit b87923b, on an 8-core machine of the project's kind. The
two-core figures were taken on the same machine with the run held to two cores
by ``taskset -c 0,1``. CPU time is user plus system time from
``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Command
     - Cores
     - Wall time
     - CPU time
   * - ``HOME=$(mktemp -d) /usr/bin/time bash .ci/run``
     - 8
     - 163 s
     - 5.2 min
   * - ``HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run``
     - 2
     - 234 s
     - 5.1 min
   * - ``/usr/bin/time signoff run signoff/primitives.toml``
     - 8
     - 27 s
     - 2.7 min
   * - ``/usr/bin/time taskset -c 0,1 signoff run signoff/primitives.toml``
     - 2
     - 79 s
     - 2.5 min

CI uses about 5% of its budget. The tests take about 125 s to 140 s (246
tests, one process, most of it in Magic and in ngspice loading the PDK's
models, and about 25 s in the sizing script's runs). In the sign-off run, drc,
lvs and extraction of 48 instances, the simulations of the pair's rows, the
mirror, resistor, gate and array rows at every point and the planted
guard-ring gap, which rebuilds the instances and runs the layout check in a
copy of the project, take the rest. The study's sets other than the smoke run
are not part of CI. Its mismatch set runs outside CI
with ``make study-mismatch``.

The DVCC
--------

``signoff run signoff/dvcc.toml`` runs the DC, AC and sampling benches of
the DVCC schematic at the 45 points, the DC and sampling benches in 40
mismatch samples at tt, and the sampling bench again at the 45 points under
the planted fault, 260 ngspice runs in all. On the commit that added the
offset sampler it took 12.7 minutes on 8 cores and 94 CPU-minutes
(``/usr/bin/time signoff run signoff/dvcc.toml``). Run one at a time, a DC
run took about 35 s, an AC run 12 s and a sampling run 15 s, which adds up
to about 70 CPU-minutes, so a loaded machine costs about a third more. The
DC bench skips its ramps in mismatch samples, because no mismatch row reads
them, and a mismatch sample takes a few seconds. Its second instance,
``dvcc_core``, stays powered during the ramps, because with its supply off
the ramps took twice as long. A run held to two cores was not measured.
A DC sweep in place of the DC bench's slow
ramps fell back to gmin stepping at every point in signoff's
HSPICE-compatible mode and took up to five minutes a run, which would have
put CI over its budget.
