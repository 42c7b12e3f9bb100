Specification benches
=====================

The specification rows race, tdq and leakage are judged by benches of our own
that ``signoff`` runs on the extracted netlists at the typical and slow
corners. None of them is built yet, and each stands in ``signoff/pending``.
This page sets the rules that each bench must follow when it is built. The
second review of the plan found a gap in each of them, and the study behind
each rule is in ``doc/second_review_study.rst``.

Race
----

Two DFF_TGMS_X1 in series share one clock, with the first's Q on the second's
D and nothing between. The clock is a 4.179 ns rail-to-rail ramp, and the bench
prints its 20% to 80% time measured at the cell pins as
``race.clock_transition_ns``.

The bench loads the old value into both flip-flops with fast clock pulses and
then gives D of the first the new value. The clock then rises and falls with
the slow ramp. The transient runs through both slow edges, because the falling
edge opens the second flip-flop's master while its slave still conducts. It
runs once with the old value 0 and once with 1. ``race.q_error_pct`` is the
largest excursion of the second Q from the old value over the whole slow
period, both edges and both old values, in percent of VDD. The kit's
sg13g2_dfrbp_1 pair runs in the same bench as the second simulation of the
method.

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
