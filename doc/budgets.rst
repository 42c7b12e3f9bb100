Budgets
=======

CI must end within 60 minutes on a two-core machine. The plan asks for 50, and
its own stage budgets added up to 60 (second review case 3): characterisation
at 50 CPU-minutes and the block flow at 10 share two cores and need at least
30 minutes of wall time. We give those two stages 40 CPU-minutes together, so
that the stages add up to 50 minutes.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
   * - install, core build and pytest
     - 7 min wall
   * - all layouts, LEF and extraction
     - 2 min wall
   * - characterisation and block flow together
     - 40 CPU-min, 20 min wall on two cores
   * - Verilog and datasheets
     - 1 min wall
   * - ``signoff run`` with its faults
     - 20 min wall
   * - whole CI run
     - 50 min wall

The transient count of characterisation is set from the time of one transient
measured on the first extracted flip-flop, when it is built.

Measured
--------

These are the stage times that ``.ci/run`` printed under
``taskset -c 0,1 bash .ci/run`` with an empty HOME, for a clean clone of
the commit whose message begins "Tests for what a mutation run of the core let
through", with TINV_X1, MUX2_X1, DLAT_C2MOS_X1, DFF_TGMS_X1 and EBUF_X8 in the
library, the race bench at tt and ss in ``signoff run``, and the enable bench
of EBUF_X8 at tt and ss, the block routing test, the five core mutants and the
drawing of every recipe at the ends of its ranges in the tests. Only the stages built so far are timed,
and the open stages stand in ``signoff/pending`` as
``plan:budget:ci_two_cores``.

.. list-table::
   :header-rows: 1

   * - stage
     - time
   * - install
     - 6 s
   * - ``make test`` (core build, layouts and pytest)
     - 408 s
   * - ``make`` (LEF and ``signoff run`` with its faults)
     - 105 s
   * - whole run
     - 519 s
   * - ``tests/test_block_routing.py`` alone under ``taskset -c 0,1``, cells
       drawn, block routed to zero violations and checked with the kit's DRC
     - 107 s

``make test`` stays within its 7 minutes, by 12 s. ``tests/test_core_mutants.py``
alone took 54 s under ``taskset -c 6,7``, most of it in five builds of the core.

Transient budget
----------------

Each cell's characterisation at one corner may run no more transients than
below. A deck sweeps one table inside one ngspice process, and a transient
takes both output edges, or every side state of an enable arc, at once. The
counts are those of the decks as they stand, so that growth fails the
transient budget test of ``tests/test_char.py`` and a budget is raised on
purpose.

.. list-table::
   :header-rows: 1

   * - cell
     - transients
   * - TINV_X1
     - 113
   * - MUX2_X1
     - 218
   * - EBUF_X8
     - 113

