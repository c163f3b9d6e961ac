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
clone of commit d7af6ae, on an 8-core machine of the project's kind. The
two-core figure was taken on the same machine with the run held to two cores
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
     - 63 s
     - 1.7 min
   * - ``HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run``
     - 2
     - 79 s
     - 1.6 min

The sign-off run of the primitives alone took 8 s and 0.7 CPU-minutes on
eight cores, and 23 s on two, on commit 6bb08e1. CI uses about 2% of its
budget. Most of the time goes to the tests (about 45 s on eight cores, most of
it in the layout check's cases, the offset bench's sign test and the study's
smoke run, each of which loads the PDK's models in ngspice), to the study's
smoke run in ``make test`` and, in the sign-off run, to the 85 simulations of
the pair's spec rows, drc and lvs of 15 instances, and the planted guard-ring
gap, which rebuilds the instances and runs the layout check in a copy of the
project. The study's sets other than the smoke run are not part of CI.
