Second review study
===================

A second review of the plan raised four cases against the race, leakage and
tD-Q benches and against the time budgets. This note records the short
simulations we ran for three of them and the arithmetic for the fourth, and
gives a verdict on each. Nothing of ours is characterised or extracted yet, so
every run uses transistor-level schematics of our cells, written in
``benches/study/`` with the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``, and the
kit's cells from its standard-cell SPICE netlist.

Set-up
------

All runs are at process tt (``cornerMOSlv.lib``, section ``mos_tt``), 1.2 V and
25 C, with one ngspice thread. ``python3 benches/study/run.py`` runs every deck
in its own folder under ``build/study/`` beside a copy of the kit's
``.spiceinit`` and prints the tables below. A single deck runs with its name as
the argument. The whole set takes about a minute on one core.

.. list-table::
   :header-rows: 1

   * - file
     - what it holds
   * - ``dff_tgms.inc``
     - DFF_TGMS_X1 schematic, clock-bar inverter as a parameter
   * - ``tinv.inc``
     - TINV_X1 schematic, inner data gate length as a parameter
   * - ``race_edges.sp``
     - race bench on both slow clock edges, our pair and the kit's dfrbp_1 pair
   * - ``race_shrunk.sp``
     - the same bench with the clock-bar inverter of the planted fault
   * - ``race_clockbar_sweep.sp``
     - the same bench with the clock-bar length swept from 1 to 8 um
   * - ``leakage_tinv.sp``
     - disabled leakage of TINV_X1, its long-L variant and einvn_2
   * - ``device_length.sp``
     - off current and gate current of single devices against L
   * - ``tdq_kit.sp``
     - D-to-CLK offset sweep of dfrbp_1 for each data edge

The DFF_TGMS_X1 schematic has an input inverter on D, two clock inverters
(CLK to CLKB to CLKI), a master gate open while CLK is low, a master inverter
and feedback clocked inverter, a slave gate open while CLK is high, a slave
inverter and feedback clocked inverter, and an output inverter driven from the
slave inverter so that Q = D after a rising edge. Feedback devices are W 0.30
um. Every other device is W 0.52 um (N) and 0.78 um (P), and all lengths are
0.13 um. The TINV_X1 schematic is described under case 2.

Case 1: race bench on the falling clock edge
--------------------------------------------

Two flip-flops in series share one clock. Fast pulses load the old value into
both, D1 takes the new value, and the clock then rises and falls with a 4.179
ns ramp (2.5074 ns from 20% to 80% at the pins). The table gives the largest
excursion from the old value of Q2 (loaded with 1 fF) and of the second
flip-flop's slave storage node in the window of each edge. In
``benches/study/race_edges.sp`` at tt neither our schematic nor the kit's
dfrbp_1 moves Q2 by more than 0.016% of VDD on either edge, and the clock-bar
inverter of the planted fault (W 0.15 um, L 0.5 um) in
``benches/study/race_shrunk.sp`` fails on neither edge either. Sweeping that
inverter's length to 8 um in ``benches/study/race_clockbar_sweep.sp``
disturbs the slave node by up to 35% of VDD on the falling edge against at
most 2.5% on the rising edge, while Q2 stays within 0.023%.

.. list-table:: Largest excursion from the old value, % of VDD (sweep rows are the worse of the two old values)
   :header-rows: 1

   * - run
     - flip-flop
     - old value
     - Q2, rising edge
     - Q2, falling edge
     - slave node, rising
     - slave node, falling
   * - race_edges
     - DFF_TGMS
     - 0
     - 0.012
     - 0.007
     - 2.89
     - 2.70
   * - race_edges
     - DFF_TGMS
     - 1
     - 0.016
     - 0.015
     - 2.02
     - 4.13
   * - race_edges
     - dfrbp_1
     - 0
     - 0.005
     - 0.006
     -
     -
   * - race_edges
     - dfrbp_1
     - 1
     - 0.005
     - 0.010
     -
     -
   * - race_shrunk
     - clock-bar L 0.5 um
     - 0
     - 0.016
     - 0.010
     - 2.68
     - 1.31
   * - race_shrunk
     - clock-bar L 0.5 um
     - 1
     - 0.017
     - 0.011
     - 1.70
     - 2.81
   * - race_clockbar_sweep
     - clock-bar L 1 um
     - both
     - 0.022
     - 0.012
     - 2.53
     - 2.93
   * - race_clockbar_sweep
     - clock-bar L 2 um
     - both
     - 0.023
     - 0.009
     - 2.45
     - 7.10
   * - race_clockbar_sweep
     - clock-bar L 4 um
     - both
     - 0.019
     - 0.012
     - 1.59
     - 16.2
   * - race_clockbar_sweep
     - clock-bar L 8 um
     - both
     - 0.014
     - 0.013
     - 1.21
     - 34.9

Verdict: the case holds as a gap in the bench, with no failure found at tt.
The falling edge is the more sensitive one, because the new value already sits
on D2 when the master opens, and the race_tgms row looks only at the shared
rising edge. The race bench should hold Q2 to the limit through the whole
clock period, falling edge included, which costs nothing since one transient
holds both edges. The planted clock-bar fault as sized here does not fail
race_tgms on the schematic, so its ``[[fault]]`` entry needs a fault that does.
The slow corner and extracted netlists were not run.

Case 2: disabled tri-state leakage with Z undefined
---------------------------------------------------

TINV_X1 has an enable inverter (N 0.42 um, P 0.64 um) and the stack VDD, P
(gate ENB), P (gate A), Z, N (gate A), N (gate EN), VSS, with widths 1.12 um
(P) and 0.74 um (N). The long-L variant has L 0.5 um on the two inner data
devices only. ``benches/study/leakage_tinv.sp`` at tt holds EN low (TE_B high
for einvn_2) and runs A at 0 and at VDD with Z floating, at 0 and at VDD, each
instance on its own sources. The drawn leakage is the sum of the currents
drawn from every source held at VDD, gate current included, and I(Z) flows
into the pin. Z floating under-reads the worst state, A = 0 with Z at 0, by
41% for TINV_X1 and by 39% for einvn_2. On a high bus the long-L variant
leaks like the plain cell when A = 1 (32.3 pA against 31.5 pA), because the
long inner NMOS is on and the short outer NMOS sets the current, and it leaks
more when A = 0 (70.1 pA against 38.9 pA).

.. list-table:: EN low, currents in pA
   :header-rows: 1

   * - cell
     - A
     - Z
     - I(VDD)
     - I(VSS)
     - I(Z)
     - drawn
   * - TINV_X1
     - 0
     - floating (1.079 V)
     - 33.0
     - 10.5
     -
     - 33.0
   * - TINV_X1
     - 0
     - 0
     - 55.6
     - 7.4
     - -38.3
     - 55.6
   * - TINV_X1
     - 0
     - VDD
     - 17.2
     - 10.6
     - 21.7
     - 38.9
   * - TINV_X1
     - 1
     - floating (0.631 V)
     - 26.8
     - 17.2
     -
     - 27.2
   * - TINV_X1
     - 1
     - 0
     - 28.9
     - 7.4
     - -32.9
     - 50.1
   * - TINV_X1
     - 1
     - VDD
     - 17.2
     - 21.2
     - 14.3
     - 31.5
   * - TINV_X1 long L
     - 0
     - floating (0.898 V)
     - 36.7
     - 11.4
     -
     - 36.7
   * - TINV_X1 long L
     - 0
     - 0
     - 54.0
     - 7.4
     - -36.6
     - 54.0
   * - TINV_X1 long L
     - 0
     - VDD
     - 17.2
     - 11.5
     - 52.9
     - 70.1
   * - TINV_X1 long L
     - 1
     - floating (0.571 V)
     - 20.3
     - 16.6
     -
     - 26.5
   * - TINV_X1 long L
     - 1
     - 0
     - 20.5
     - 7.4
     - -203.2
     - 220.4
   * - TINV_X1 long L
     - 1
     - VDD
     - 17.2
     - 21.9
     - 15.1
     - 32.3
   * - einvn_2
     - 0
     - floating (1.082 V)
     - 60.1
     - 44.8
     -
     - 70.0
   * - einvn_2
     - 0
     - 0
     - 104.2
     - 38.5
     - -76.6
     - 115.3
   * - einvn_2
     - 0
     - VDD
     - 28.8
     - 44.9
     - 42.9
     - 81.4
   * - einvn_2
     - 1
     - floating (0.631 V)
     - 47.8
     - 58.4
     -
     - 58.4
   * - einvn_2
     - 1
     - 0
     - 52.1
     - 38.5
     - -66.4
     - 104.9
   * - einvn_2
     - 1
     - VDD
     - 28.8
     - 67.1
     - 28.5
     - 67.1

.. list-table:: Worst state, drawn pA and ratio to einvn_2 under the same rule
   :header-rows: 1

   * - cell
     - Z floating only
     - all states
   * - TINV_X1
     - 33.0 (47%)
     - 55.6 (48%)
   * - TINV_X1 long L
     - 36.7 (52%)
     - 220.4 (191%)
   * - einvn_2
     - 70.0
     - 115.3

The long-L variant's worst state is A = 1 with Z at 0, where about 200 pA of
gate current flows from A through the on inner NMOS to the low bus. The single
devices of ``benches/study/device_length.sp`` at tt show why. In this model
the lv NMOS off current rises with L (16 pA at 0.13 um, 154 pA at 0.5 um), and
its on-state gate current grows ten times for 3.8 times the gate area. Only
the PMOS off current falls with L.

.. list-table:: Single devices, N W 0.74 um, P W 1.12 um, 1.2 V, pA
   :header-rows: 1

   * - L (um)
     - N off
     - P off
     - N gate, on
     - P gate, on
   * - 0.13
     - 16.2
     - 46.0
     - 20.2
     - 17.6
   * - 0.20
     - 45.3
     - 13.9
     - 60.0
     - 23.4
   * - 0.30
     - 95.6
     - 8.0
     - 111.3
     - 31.5
   * - 0.50
     - 154.0
     - 5.2
     - 199.0
     - 48.0
   * - 1.00
     - 178.7
     - 3.3
     - 392.8
     - 89.8

Verdict: the case holds. With Z floating the long-L variant reads 52% of the
kit and would pass the 70% row, while its worst driven state is 191% of the
kit. The leakage bench should force Z to each rail with A in each state, take
the worst state, and count the current drawn from every source held at VDD. A
low-leakage tri-state should lengthen only devices that are off in every
disabled state and leak less when longer. At tt and 25 C that is the outer
enable PMOS, since every NMOS length we ran above 0.13 um leaked more.

Case 3: time budgets
--------------------

The budget table in the BOSK architecture (section Budgets) gives a 50 minute
wall limit for the whole CI run on two cores. The stages in series are install
and tests, layouts, the block flow beside characterisation, and sign-off.
Characterisation and the block share the two cores, so 60 CPU-minutes take at
least 30 minutes of wall time even when packed perfectly. The stages then add
to 8 + 2 + 30 + 20 = 60 minutes before step 3 of the CI order (Verilog and
datasheets), which has no budget.

.. list-table:: Budgets as two-core wall time
   :header-rows: 1

   * - item
     - budget
     - wall minutes on two cores
   * - install, core build and pytest
     - 8 min wall
     - 8
   * - layouts, LEF and extraction
     - 2 min wall
     - 2
   * - characterisation, two corners
     - 50 CPU-minutes
     - 30 with the block beside it
   * - block flow
     - 10 CPU-minutes
     - (shared with characterisation)
   * - ``signoff run``
     - 20 min wall
     - 20
   * - sum
     -
     - 60, against 50 for the whole run

Verdict: the case holds. The stage budgets should be restated so that their
two-core wall sum, with CPU-minutes divided by two, is at most the 50 minute
whole-run figure, and the Verilog and datasheet step should have a budget of
its own. The design review's finding R5 claims such a sum, and the table does
not give it.

Case 4: tD-Q on each data edge
------------------------------

``benches/study/tdq_kit.sp`` at tt sweeps the D-to-CLK offset of the kit's
sg13g2_dfrbp_1 over 21 points from 400 ps down past the failure, with clock
and data ramps of 0.1667 ns rail to rail (0.1 ns from 20% to 80%, measured)
and 10 fF on Q. Rising and falling data run in two instances of one transient
per offset. Clock-to-Q runs from CLK at 50% to Q at 50%, tD-Q is the offset
plus clock-to-Q, and a point fails when Q has not reached the new value. The
minimum tD-Q is 388.3 ps for rising data and 355.2 ps for falling data, both
at an offset of 125 ps, so the rising edge is 33.1 ps (9%) slower. Rising
data fails at 102 ps and below, falling data at 96 ps and below.

.. list-table:: sg13g2_dfrbp_1, selected offsets, ps
   :header-rows: 1

   * - offset
     - clock-to-Q, rising D
     - tD-Q, rising D
     - clock-to-Q, falling D
     - tD-Q, falling D
   * - 400
     - 244.0
     - 644.0
     - 219.7
     - 619.7
   * - 200
     - 244.9
     - 444.9
     - 220.5
     - 420.5
   * - 150
     - 250.2
     - 400.2
     - 222.0
     - 372.0
   * - 130
     - 259.0
     - 389.0
     - 226.8
     - 356.8
   * - 125
     - 263.3
     - 388.3
     - 230.2
     - 355.2
   * - 120
     - 269.4
     - 389.4
     - 236.0
     - 356.0
   * - 110
     - 295.7
     - 405.7
     - 260.8
     - 370.8
   * - 105
     - 351.7
     - 456.7
     - 286.5
     - 391.5
   * - 102
     - fails
     - fails
     - 313.7
     - 415.7
   * - 98
     - fails
     - fails
     - 439.3
     - 537.3
   * - 96
     - fails
     - fails
     - fails
     - fails

Verdict: the case holds. A single minimum over both data edges is the kit's
falling-data figure of 355.2 ps, so a cell of ours would pass the tdq row with
falling data at 355 ps however slow its rising data was, and the kit's own
rising-data figure of 388.3 ps would never be compared. The tdq bench should
judge each data edge against the kit's same edge and pass a cell only when
both minima are at most the kit's.
