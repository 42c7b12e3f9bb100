Budgets
=======

CI must end within 60 minutes on a two-core machine. The plan asks for 50, and
its own stage budgets added up to 60 (second review case 3): characterisation
at 50 CPU-minutes and the block flow at 10 share two cores and need at least
30 minutes of wall time. We give those two stages 40 CPU-minutes together and
``signoff run`` 19 minutes, so that the stages add up to 50 minutes with the
plan's 8 minutes for the install, the core build and pytest.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
   * - install, core build and pytest
     - 8 min wall
   * - all layouts, LEF and extraction
     - 2 min wall
   * - characterisation and block flow together
     - 40 CPU-min, 20 min wall on two cores
   * - Verilog and datasheets
     - 1 min wall
   * - ``signoff run`` with its faults
     - 19 min wall
   * - whole CI run
     - 50 min wall

The transient count of characterisation is set from the time of one transient
of each deck, measured on the extracted cells (section "Sequential searches").

Measured
--------

These are the stage times that ``.ci/run`` printed under
``taskset -c 0,1 bash .ci/run`` with an empty HOME, for a clean clone of
the commit whose message begins "Budgets for the sequential characterisation",
with all five cells characterised at tt and ss, the race and tdq benches at tt
and ss in ``signoff run``, and in the tests the enable bench of EBUF_X8, a run
of the tdq bench at tt, the block routing test, the five core mutants, the
drawing of every recipe at the ends of its ranges and the tests of ``char/``.
Only the stages built so far are timed, and the open stages stand in
``signoff/pending`` as ``plan:budget:ci_two_cores``.

.. list-table::
   :header-rows: 1

   * - stage
     - time
   * - install
     - 6 s
   * - ``make test`` (core build, layouts, extraction and pytest)
     - 482 s, of which pytest 453 s
   * - ``make`` (LEF, characterisation, Verilog and ``signoff run`` with
       its faults)
     - 1023 s
   * - whole run
     - 1511 s

``make test`` ran its tests in one pytest process and passed its 8 minutes by
2 s. The run of the tdq bench against the committed sweep takes 52 to 55 s of
it. From the next commit on, ``make test`` runs the tests of the benches and of
the block routing in a pytest process of their own beside the others, and the
variant grid alone after both, because the grid draws on two workers of its
own with a guard time on each point. With the core and the layouts built,
``make test`` then took 324 s under ``taskset -c 2,3``, 290 s for the benches
and the routing beside 270 s for the other tests, then 33 s for the grid.

In the run of the commit whose message begins "Sequential characterisation:
Liberty and Verilog", whose characterisation is the same, the five cells took
786 CPU-seconds at each corner with two workers, and ``signoff run`` ran
``arcs`` in 90 s and the specification benches in 81 s.

Characterisation time
---------------------

In that two-core run, each deck's time is the time between the writing of
its deck and of its output, with two workers on two cores. At tt they were
as below, and the ss run differed by at most 3 s for a cell.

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
   * - DLAT_C2MOS_X1
     - 9
     - 779
     - 179
     - 0.33 (D to Q), 1.29 (GATE to Q, four copies), 0.14 (searches)
   * - DFF_TGMS_X1
     - 8
     - 762
     - 292
     - 2.24 (CLK to Q, four copies), 0.25 (searches)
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
states, and to EBUF_X8's extracted resistances. The clock decks of the latch
and the flip-flop hold four copies, two whose Q moves and two that give the
clock's energy where Q does not.

Sequential searches
-------------------

Each setup and hold of the latch and the flip-flop is searched in one deck for
each data edge, whose own control script runs a bisection over the 16 points of
the constraint index. The stored value is loaded with ``.ic`` on the inner
storage nodes, so a transient holds one D edge and one clock edge and lasts
1 ns past the later of the two. Each point starts from a bracket around the
result of the grid point before it, which is its neighbour, widened by half of
the change in each ramp. The deck checks both ends of the bracket and halves it
eight times, and a bracket that does not hold stops characterisation with the
point named. A setup search runs a reference transient at a long offset first,
and so does a flip-flop's hold search, whose Q moves to the captured value.
That makes 11 transients a point, or 176 a search, and 10 for a latch's hold.

A search transient took 0.25 s on the flip-flop and 0.14 s on the latch, so a
constrained pin costs 173 and 97 CPU-seconds at one corner for its four
searches. We fixed eight halvings from that time and the resolution that they
give, 0.25 ps between neighbours of the smallest transitions, 1.95 ps at the
first point and about 8 ps between the largest. Six halvings would save a
fifth of the searches' time and leave 33 ps between the largest.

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

The run took 235 s at 5 ps and 353 s at 2.5 ps on two cores. The same
script ran DLAT_C2MOS_X1 and DFF_TGMS_X1 at the commit whose message begins
"Step check reaches the sequential searches", in 238 s and 450 s. Their delays
moved by up to 0.52%, transitions by up to 3.1% (0.72 ps, DFF_TGMS_X1, Q
rise_transition) and energies by up to 3.4% (0.066 fJ, DLAT_C2MOS_X1, GATE
switching no output). A constraint moved by up to 8.3 ps, one halving of the
widest bracket, because a finer step moves the boundary across a bracket's
midpoint. So at 5 ps a
finer step moves delays and transitions by up to a few percent where they are
shortest, within the 5% or 2 ps that ``arcs`` allows but past the 1% that we
ask, and the energy of an input that switches no output by more. The step
stays at 5 ps until the step of each point follows its output edge (section
"Projection"), and the miss stands in ``signoff/pending`` as
``plan:char:step_check``.

Projection
----------

The five cells took 786 CPU-seconds at each corner. The plan's 20 cells
at two corners come to about 135 CPU-minutes at these times. The twelve cells
without a clock, at the mean of TINV_X1, MUX2_X1 and EBUF_X8 of 105
CPU-seconds a cell and corner, take 42 CPU-minutes. The eight clocked cells,
counted as DLAT_C2MOS_X1 and DFF_TGMS_X1 and, for SDFF_TGMS_X1, one flip-flop
with two more constrained pins, take 93. ``arcs`` adds 90 s for the five cells.
This does not fit the 40 CPU-minutes that characterisation and the block flow
share, nor 50 minutes of CI on two cores.

With the stored value loaded by ``.ic``, a search transient takes 0.14 to
0.25 s, against the 3 to 6 s that design review R20 gives for one transient of
the extracted flip-flop at a 5 ps step, and the searches are now about half of
the clocked cells' time. The rest goes to the
table decks at a fixed 5 ps step and a settle of 1 ns and 40 kOhm times the
load, which the clock decks of the latch and the flip-flop run with four
copies. The cut that is left is a step and a settle for each point from the
output edge that a coarse first pass measures. A trial with the largest step
scaled by 1% of the input ramp and of 10 kOhm times the load ran the three
cells without a clock at tt in 49 s instead of 188 s, but moved a fast output
transition of MUX2_X1 from 31 to 58 ps, because its output inverter makes
edges faster than the input ramp. The step must therefore follow the output
edge, which that trial did not measure. Until the cut is made and measured,
the projection stands in ``signoff/pending`` as
``plan:budget:char_projection``.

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

