Specification benches
=====================

The specification rows race, tdq and leakage are judged by benches of our own
that ``signoff`` runs on the extracted netlists at the typical and slow
corners. The race bench is built in ``benches/race/``. The tdq and leakage
benches are not built yet, and each stands in ``signoff/pending``. This page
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

The bench sweeps the D-to-clock offset of each latch and flip-flop and of its
nearest kit cell, and records clock-to-Q at each offset. tD-Q is the offset
plus clock-to-Q, and offsets where Q fails are the failure region.

Rising and falling data are swept and judged separately. For each data edge
the minimum is taken over the offset only, and is divided by the kit cell's
minimum for the same edge, transition and load. ``tdq.CELL_pct`` is the larger
of the two ratios, so the slower edge decides.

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
