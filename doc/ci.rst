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
clone of commit 6bb08e1, on an 8-core machine of the project's kind. The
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
     - 56 s
     - 1.5 min
   * - ``HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run``
     - 2
     - 70 s
     - 1.5 min
   * - ``/usr/bin/time signoff run signoff/primitives.toml``
     - 8
     - 8 s
     - 0.7 min
   * - ``/usr/bin/time taskset -c 0,1 signoff run signoff/primitives.toml``
     - 2
     - 23 s
     - 0.7 min

CI uses about 2% of its budget. Most of the time goes to the tests (about
41 s on eight cores, of which the layout check's cases and the offset bench's
sign test, which loads the PDK's models in ngspice, take the most) and, in
the sign-off run, to the 85 simulations of the pair's spec rows (40 mismatch
samples and 45 corner points), drc and lvs of 15 instances, and the planted
guard-ring gap, which rebuilds the instances and runs the layout check in a
copy of the project.
