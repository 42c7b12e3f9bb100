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
the commit whose message begins "Transient budget of each characterised cell",
with TINV_X1, MUX2_X1, DLAT_C2MOS_X1, DFF_TGMS_X1 and EBUF_X8 in the library,
TINV_X1, MUX2_X1 and EBUF_X8 characterised at tt and ss, the race bench at tt
and ss in ``signoff run``, and in the tests the enable bench of EBUF_X8, the
block routing test, the five core mutants, the drawing of every recipe at the
ends of its ranges and the tests of ``char/``. Only the stages built so far
are timed, and the open stages stand in ``signoff/pending`` as
``plan:budget:ci_two_cores``.

.. list-table::
   :header-rows: 1

   * - stage
     - time
   * - install
     - 6 s
   * - ``make test`` (core build, layouts, extraction and pytest)
     - 411 s
   * - ``make`` (LEF, characterisation, Verilog and ``signoff run`` with
       its faults)
     - 470 s
   * - whole run
     - 887 s
   * - ``tests/test_block_routing.py`` alone under ``taskset -c 0,1``, cells
       drawn, block routed to zero violations and checked with the kit's DRC
     - 107 s

``make test`` stays within its 7 minutes, by 9 s. ``tests/test_core_mutants.py``
alone took 54 s under ``taskset -c 6,7``, most of it in five builds of the core.

Characterisation of the three cells took 188 s at tt and 189 s at ss under
``taskset -c 0,1`` with two workers, 316 and 318 CPU-seconds, in a run of
``python3 -m char`` at the same commit. ``signoff run`` with only ``liberty``
and ``arcs`` took 7.4 s on two cores for the three cells at both corners.

Characterisation time
---------------------

In the two-core run above, each deck's time is the time between the writing
of its deck and of its output, with two workers on two cores. At tt they were
as below, and the ss run took 1 s longer in all.

.. list-table::
   :header-rows: 1

   * - cell
     - decks
     - transients
     - seconds
     - seconds per transient in its table decks
   * - TINV_X1
     - 6
     - 113
     - 24
     - 0.16 (A to Z, one copy), 0.30 (EN to Z, two copies)
   * - MUX2_X1
     - 9
     - 218
     - 95
     - 0.57 (A0 or A1 to X, two copies), 0.29 (S to X)
   * - EBUF_X8
     - 6
     - 113
     - 201
     - 1.22 (A to Z), 2.6 (EN to Z, two copies)

Each transient runs two edges with a largest step of 5 ps, and each edge is
given 1 ns and 40 kOhm times the load to settle, so that the supply charge of
an edge is complete. A transient at the largest load lasts 34 ns, or 6,800
steps of 5 ps. The time goes to these long settles at a step fixed for the
fastest edge, to a second copy of the cell wherever an arc has two side
states, and to EBUF_X8's extracted resistances.

Step check
----------

``benches/study/char_step_check.py`` ran the three cells at tt with a largest step of 5 ps and of 2.5 ps, at the
commit whose message begins "Characterisation time, projection and the open
cut", and compared every table entry. Entries below 10 ps, or 0.1 fJ of
energy, were compared by their difference alone.

.. list-table::
   :header-rows: 1

   * - tables
     - largest move above the floor
     - largest difference
     - where
   * - delays
     - 1.6%
     - 0.61 ps
     - EBUF_X8, A to Z, cell_fall
   * - transitions
     - 4.3%
     - 0.72 ps
     - TINV_X1, Z fall_transition
   * - internal energy
     - 12%
     - 0.39 fJ
     - MUX2_X1, A0 switching no output, rise_power

The run took 235 s at 5 ps and 353 s at 2.5 ps on two cores. So at 5 ps a
finer step moves delays and transitions by up to a few percent where they are
shortest, within the 5% or 2 ps that ``arcs`` allows but past the 1% that we
ask, and the energy of an input that switches no output by more. The step
stays at 5 ps until the step of each point follows its output edge (section
"Projection"), and the miss stands in ``signoff/pending`` as
``plan:char:step_check``.

Projection
----------

The 20 cells of the plan at two corners, at the mean of these three cells of
107 CPU-seconds a cell and corner, would take 71 CPU-minutes for their tables
alone. The review's count of the sequential searches, 6,900 transients, would
add hours at the 3 to 6 s that one transient of the extracted flip-flop took
at a 5 ps step. This does not fit the 40 CPU-minutes that characterisation and
the block flow share, nor 50 minutes of CI on two cores. The cut must come
from how runs are made: a step and a settle time for each point from the
output edge that a coarse first pass measures, and a stored value loaded with
``.ic`` so that a search transient holds one clock edge. A trial with the
largest step scaled by 1% of the input ramp and of 10 kOhm times the load ran
the three cells at tt in 49 s instead of 188 s, but moved a fast output
transition of MUX2_X1 from 31 to 58 ps, because its output inverter makes edges
faster than the input ramp. The step must therefore follow the output edge,
which that trial did not measure. Until the cut is made and measured, the
projection stands in ``signoff/pending`` as ``plan:budget:char_projection``.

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
   * - DLAT_C2MOS_X1
     - 779
   * - DFF_TGMS_X1
     - 762
   * - EBUF_X8
     - 113

