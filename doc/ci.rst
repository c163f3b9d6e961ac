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
clone of commit 05359f2, on an 8-core machine of the project's kind. The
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
     - 36 s
     - 1.1 min
   * - ``HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run``
     - 2
     - 46 s
     - 1.0 min
   * - ``/usr/bin/time signoff run signoff/primitives.toml``
     - 8
     - 5 s
     - 0.5 min
   * - ``/usr/bin/time taskset -c 0,1 signoff run signoff/primitives.toml``
     - 2
     - 15 s
     - 0.5 min

The eight-core run of ``.ci/run`` was taken on commit ebd32c6, which differs
from 05359f2 only in documents, the study decks and the drawing code's box
handling. CI uses about 1% of its budget. Most of the time goes to the tests
(about 24 s, most of it in ngspice loading the PDK's models for the offset
bench's sign test) and to the 85 simulations of the pair's spec rows (40
mismatch samples and 45 corner points).
