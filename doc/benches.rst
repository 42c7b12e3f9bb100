Specification benches
=====================

The specification rows race, tdq and leakage are judged by benches of our own
that ``signoff`` runs on the extracted netlists at the typical and slow
corners. The race and tdq benches are built in ``benches/race/`` and
``benches/tdq/``. The leakage bench is not built yet, and stands in
``signoff/pending``. This page
sets the rules that each bench follows. The second review of the plan found a
gap in each of them, and the study behind each rule is in the document
"Second review study".

Race
----

Two DFF_TGMS_X1 in series share one clock, with the first's Q on the second's
D and nothing between. The deck ``benches/race/race.sp`` holds one such pair
for each old value, 0 and 1, and two pairs of the kit's sg13g2_dfrbp_1 with
RESET_B tied high, all on one clock net. Each second Q is loaded with 1 fF.
The bench probes only pins, so it does not depend on the cell's inner clock
nets.

Fast clock pulses load the old value into both flip-flops of each pair, and D
of the first then takes the new value. One slow period follows, whose rising
and falling edges are 4.18 ns ramps from rail to rail, or 2.508 ns from 20% to
80%. The transient runs through both slow edges, because the falling edge
opens the second flip-flop's master while its slave still conducts. The deck
writes the pin waveforms with ``wrdata``, and the post script
``benches/race/race.py`` computes the figures below from them. The kit pairs
are measured by the same functions as ours.

.. list-table:: Figures of the race bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``race.clock_transition_ns``
     - 20% to 80% time of the faster slow edge at the CLK pins, rounded down
       to four decimals
   * - ``race.q_error_pct``
     - largest excursion of the second Q from the old value over both slow
       edges and both old values, in percent of VDD, rounded up
   * - ``race.q_error_rise_pct``, ``race.q_error_fall_pct``
     - the same within the window of one edge
   * - ``race.launch_ns``
     - time from the foot of the rising ramp until the first Q is within 10%
       of VDD of the new value, the slower of the two old values
   * - ``race.kit_q_error_pct`` and the other ``race.kit_`` figures
     - the same figures of the sg13g2_dfrbp_1 pairs

The script finds the slow edges as the last rising and the last falling edge
of the clock, at 20% and 80% of VDD. The foot of each ramp lies a third of its
20% to 80% time before the 20% point. The rising-edge window runs from the foot
of the rising ramp to the foot of the falling one, and the falling-edge window
from there to the end of the run.

The script prints no figure and exits non-zero when the run did not reach the
intended state. When the rising ramp starts, both Q of each pair must hold the
old value and D of the first the new value, each within 10% of VDD. When the
falling ramp starts, the first Q must hold the new value. A pair that launched
nothing therefore gives no figure instead of 0%. A missing or unreadable
waveform file, a missing column, a value that is not a finite number, a time
axis that does not increase, a supply that moves and a clock without both slow
edges or with a tail shorter than the falling edge stop the script as well.

tD-Q
----

The bench sweeps the offset of the D edge against the clock edge for our latch
and flip-flop and for their nearest kit cells, and records clock-to-Q at each
offset. tD-Q is the offset plus clock-to-Q, the figure that the class notes
*Latches and Flip-Flops* ask to minimise (sections "Timing Tradeoff between
tclock-Q and tSU" and "Project Characterization"). Rising and falling data are
separate copies of each cell and are judged separately.

The deck ``benches/tdq/tdq.sp`` holds a rising-data and a falling-data copy of
each of the four cells below, eight instances in one transient. Every Q is
loaded with 23.4 fF, and every source is a straight ramp of 31 ps from rail to
rail, which is 18.6 ps from 20% to 80%. Sign-off simulates all four cells on
netlists extracted from their layouts, the kit cells from the kit's GDS. The
kit's SPICE netlist has no layout parasitics and is not the reference.

.. list-table:: Cells of the tdq bench
   :header-rows: 1

   * - cell
     - clock pin and edge measured
     - compared with
   * - DLAT_C2MOS_X1
     - GATE falling, the closing edge
     - sg13g2_dlhq_1
   * - DFF_TGMS_X1
     - CLK rising
     - sg13g2_dfrbp_1, RESET_B tied high
   * - sg13g2_dlhq_1
     - GATE falling
     -
   * - sg13g2_dfrbp_1
     - CLK rising
     -

A CLK pulse at 0.05 ns loads the old value into the flip-flops, and GATE holds
the latches transparent from the start, so that they follow the old value. The
measured clock edges of both kinds cross 50% of VDD at 1.2 ns, and D crosses
50% the offset before. At ss the load pulse takes 0.5 ns to settle Q, which
sets the earliest D edge. For each offset the deck runs the transient to
2.2 ns, 1 ns past the clock edge, and appends the waveforms of the clocks, the
data and the eight Q from 0.6 ns to ``tdq.data`` with ``wrdata``. No measure
runs in the deck, so no failed measure can void a run, and the deck ends the
file with the count of offsets written.

.. list-table:: Offsets of the sweep
   :header-rows: 1

   * - offsets
     - step
   * - 500, 400 and 350 ps
     -
   * - 300 ps to 170 ps
     - 10 ps
   * - 160 ps to 20 ps
     - 5 ps

At 500 ps every latch is transparent and holds the new value before GATE
falls, and every flip-flop is on its flat clock-to-Q, at tt and ss. The 5 ps
steps cover the knees of all four cells at tt and of DFF_TGMS_X1 at ss, and
every copy fails at 20 ps at both corners. We ran the sweep once in 1 ps steps
from 320 ps down to 0 ps at tt and ss, with the clock edge then at 1 ns. The
minima that this list finds lie within 0.08% of those, and the setups of our
cells within 0.25 ps.

The post script ``benches/tdq/tdq.py`` reads the waveforms of each offset. It
measures the offset from D's 50% crossing to the clock's, and clock-to-Q from
the clock's 50% crossing to Q's last 50% crossing towards the new value, so a
latch's clock-to-Q is negative while it is transparent. Q fails at an offset
where it is not within 10% of VDD of the new value at the end of the run. The
minimum tD-Q, the failure region and the setup are taken by the functions of
``char/sweep.py``, which ``char/`` applies as well, so both follow one
definition. A flip-flop's setup is the offset at which clock-to-Q has grown by
10% over its value at 500 ps, a latch's the offset at which tD-Q has grown by
10% over its value at 500 ps, where the latch is transparent. The figures in
ps are rounded to 0.01 ps.

.. list-table:: Figures of the tdq bench, for CELL of DLAT_C2MOS_X1 and DFF_TGMS_X1
   :header-rows: 1

   * - figure
     - meaning
   * - ``tdq.CELL_rise_ps``, ``tdq.CELL_fall_ps``
     - minimum tD-Q over the offsets at which Q captures, for rising and
       for falling data
   * - ``tdq.CELL_kit_rise_ps``, ``tdq.CELL_kit_fall_ps``
     - the same of the kit cell
   * - ``tdq.CELL_pct``
     - 100 times the larger of the two ratios of our minimum to the kit
       cell's, one for each data edge, rounded up to 0.01, so that the slower
       edge decides
   * - ``tdq.CELL_setup_rise_ps``, ``tdq.CELL_setup_fall_ps``
     - setup at this transition and load, for the cross-check with the
       Liberty
   * - ``tdq.CELL_fail_rise_ps``, ``tdq.CELL_fail_fall_ps``
     - the longest offset at which Q fails; Q fails at every shorter offset
       of the sweep
   * - ``tdq.CELL_kit_fail_rise_ps``, ``tdq.CELL_kit_fail_fall_ps``
     - the same of the kit cell

The script prints no figure and exits non-zero when the sweep cannot give a
minimum for every copy. A missing or unreadable sweep file, a file that does
not end with the count of its offsets or holds another number of them, a
missing column, a value that is not a finite number, a time axis that does not
increase and a supply that moves stop it. So do an offset measured more than
0.05 ps from the one that the deck names, a D that does not make one edge, a Q
that does not hold the old value where the D edge starts, and a flip-flop's Q
that leaves the old value before the clock edge. Each copy must capture at the
longest offset and fail at the shortest, and every offset at which it captures
must be longer than every offset at which it fails, so a copy that never
captures, never fails or captures again below a failure stops the script too.

At the typical corner the script also writes the sweep as ``tdq.csv`` beside
``tdq.data``, one row for each copy and offset with the columns cell,
data_edge, offset_ps, clock_to_q_ps (empty where Q fails) and captured (1 or
0). ``make views`` runs ``signoff sim signoff/bosk.toml tdq --corner tt``
through its target ``tdq-table`` and copies that table to
``lib/tdq_typ_1p20V_25C.csv`` for the datasheet's tD-Q plot, with a first line
that names the command. ``tests/test_tdq_bench.py`` runs the bench at tt and
fails where the committed table and the fresh run differ by more than 1% in
clock-to-Q at any offset, or in whether Q captures.

Leakage
-------

A state of a latch or flip-flop is its inputs together with the stored value,
which a clock sequence writes before the DC run. A disabled tri-state output
has no state of its own, so each disabled state is measured twice, with Z
forced to 0 and to VDD by an ideal source. The leakage of a state is the sum of
the currents drawn from every source held at VDD, the forcing source on Z
included. The cell's figure is its worst state, for our cell and for the kit
cell alike, and ``leakage.CELL_LL_pct`` is the ratio of the two. The bench
prints each ``_LL`` cell's ratio to its own plain cell beside it.

In this kit at tt and 25 C a longer gate lowers the off current of the lv PMOS
but raises that of the lv NMOS and the gate current of both. A low-leakage
variant therefore lengthens only devices that are off in every disabled or
stored state and leak less when longer, and the bench checks the result.

The Liberty written by ``char/`` states its leakage in the same terms. Every
enabled input state has a ``leakage_power``, and every disabled state has two,
whose ``when`` names Z (``A&!EN&Z`` and ``A&!EN&!Z``), with Z held at that rail
by an ideal source. Each value is the power of every source, the holder
included, so the Liberty's worst state of our cell and this bench's figure for
it measure the same condition at the same corner. ``cell_leakage_power`` is the
worst state, where the kit's Liberty gives the mean of its states.

The ``arcs`` check of ``signoff run`` holds no disabled state in its leakage
deck. We read its decks for TINV_X1: it simulated the two enabled states, and
with a Liberty that listed only disabled states it reported the leakage as not
simulated, because no allowed input sequence shows those states. A floating Z
is therefore never compared, and the disabled states of the Liberty are ours
to test. ``tests/test_char_crosscheck.py`` compares one of them with a second
simulation.
