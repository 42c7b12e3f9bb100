Local clock study
=================

DFF_TGMS_X1 makes its clock phases inside the cell. This note compares the
two schemes that its recipe can draw, on schematics and on the extracted first
draw, at the typical and the slow corner, and chooses one by the figures.

Design
------

Both schemes have the same data path: an input inverter, a master
transmission gate open while CLK is low, a master inverter and C2MOS feedback
stage, a slave transmission gate open while CLK is high, a slave inverter and
feedback stage, and an output inverter. The sizes are those of the recipe in
``cells/DFF_TGMS_X1/DFF_TGMS_X1.py``, all at L = 0.13 um.

.. list-table:: Schemes
   :header-rows: 1

   * - scheme
     - recipe
     - clock inverters
     - phases at the gates
     - CLK pin drives
   * - CLK and one local inverter
     - ``devices(clock_inverters=1)``
     - CLK to CLKB
     - CLK and CLKB
     - the CLKB inverter, master P, slave N, one clocked device of each
       feedback stage
   * - two local inverters
     - ``devices(clock_inverters=2)``
     - CLK to CLKB to CLKI
     - CLKB and CLKI
     - the CLKB inverter only

The two-inverter scheme is the cell as drawn and as written in its CDL. The
one-inverter scheme was drawn for this study only, as the cell
DFF_TGMS_X1_CLK1, and is not part of the library.

Set-up
------

The benches are in ``benches/clock_study/``. Each scheme has a schematic
subcircuit with exactly the recipe's devices (``schematic_clk1.inc``,
``schematic_clk2.inc``), and a test compares both against the recipe. The
extracted netlists come from ``signoff extract``, which also matched each
layout against its CDL. Every deck runs in its own folder under
``build/clock_study/`` beside the kit's ``.spiceinit``, with one ngspice
thread, at the corners of the BOSK specification.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
   * - tt
     - ``mos_tt``
     - 1.2 V
     - 25 C
   * - ss
     - ``mos_ss``
     - 1.08 V
     - 125 C

.. list-table:: Benches
   :header-rows: 1

   * - deck
     - what it measures
   * - ``race.sp``
     - Two flip-flops in series on one clock, one pair for each old value, the
       second Q loaded with 1 fF. Fast pulses load the old value, D1 takes the
       new one, and one slow period follows whose edges are rail-to-rail ramps
       of 4.18, 10, 25, 60 and 150 ns. The figure is the largest excursion of
       Q2, and of the second flip-flop's slave node SA, from the old value over
       both edges and both old values, in % of VDD. The margin is the slowest
       ramp of the list up to which every ramp keeps Q2 within the 10% of
       race_tgms.
   * - ``tdq.sp``
     - D-to-CLK offsets of 400, 250, 200, 175, 150, 125, 110, 90, 70, 50 and
       30 ps, clock and data ramps of 0.1667 ns rail to rail (0.1 ns from 20%
       to 80%), 10 fF on Q. Clock-to-Q runs from CLK to Q at 50% of VDD, tD-Q
       is the offset plus clock-to-Q, and a point fails when Q has not reached
       the new value. The least tD-Q is taken for rising and for falling data
       separately, and the sweep must reach a failing offset. Two
       sg13g2_dfrbp_1 run beside ours in every tD-Q deck as the reference of
       the tdq row.
   * - ``clock.sp``
     - A 4 ns clock period with the same 0.1667 ns ramps, D held at 0 in one
       flip-flop and at 1 in another, each on its own supply and clock
       source. The CLK pin capacitance is the charge drawn from the clock
       source over the rising edge divided by VDD. The clock energy is the
       energy drawn from the VDD supply over one period. Both are the greater
       of the two D values, and the table gives that D.

Area is the cell width in sites that the core gives for each recipe, and the
runner checks it against the boundary of each drawn GDS.

Results
-------

.. list-table:: Schematics
   :header-rows: 1

   * - figure
     - one inverter, tt
     - two inverters, tt
     - one inverter, ss
     - two inverters, ss
   * - Q2 excursion at 4.18 ns, % of VDD
     - 0.008
     - 0.023
     - 0.009
     - 0.028
   * - slave node excursion at 4.18 ns, % of VDD
     - 3.24
     - 5.36
     - 3.99
     - 5.36
   * - slowest ramp with Q2 within 10%
     - 25 ns
     - 150 ns or more
     - 25 ns
     - 150 ns or more
   * - least tD-Q, rising D, ps (offset)
     - 304.8 (110)
     - 305.7 (90)
     - 458.0 (175)
     - 464.3 (150)
   * - least tD-Q, falling D, ps (offset)
     - 342.9 (175)
     - 300.8 (70)
     - 491.4 (250)
     - 453.7 (125)
   * - CLK pin capacitance, fF (D)
     - 6.71 (0)
     - 3.75 (0)
     - 6.37 (0)
     - 3.56 (1)
   * - clock energy per cycle, fJ (D)
     - 7.37 (1)
     - 19.79 (1)
     - 5.79 (1)
     - 15.73 (1)
   * - area in sites
     - 24
     - 27
     - 24
     - 27

.. list-table:: Extracted first draw
   :header-rows: 1

   * - figure
     - one inverter, tt
     - two inverters, tt
     - one inverter, ss
     - two inverters, ss
   * - Q2 excursion at 4.18 ns, % of VDD
     - 0.007
     - 0.013
     - 0.005
     - 0.016
   * - slave node excursion at 4.18 ns, % of VDD
     - 2.73
     - 6.33
     - 3.37
     - 6.34
   * - slowest ramp with Q2 within 10%
     - 25 ns
     - 150 ns or more
     - 25 ns
     - 150 ns or more
   * - least tD-Q, rising D, ps (offset)
     - 312.5 (110)
     - 302.4 (90)
     - 476.2 (175)
     - 466.7 (150)
   * - least tD-Q, falling D, ps (offset)
     - 350.5 (175)
     - 303.6 (70)
     - 506.8 (250)
     - 471.3 (110)
   * - CLK pin capacitance, fF (D)
     - 7.19 (0)
     - 3.17 (1)
     - 6.98 (0)
     - 3.06 (1)
   * - clock energy per cycle, fJ (D)
     - 9.50 (1)
     - 24.79 (1)
     - 7.63 (1)
     - 20.04 (0)
   * - area in sites
     - 24
     - 27
     - 24
     - 27

The kit's sg13g2_dfrbp_1 in the same tD-Q decks has a least tD-Q of 388.3 ps
(rising D) and 355.2 ps (falling D) at tt, and 597.5 ps and 549.6 ps at ss.
On the extracted cells at tt, the one-inverter scheme's falling-data tD-Q is
98.7% of the kit's, and the two-inverter scheme's is 85.5%.

The one-inverter cell races through at a 60 ns ramp, in every view and at both
corners. On the rising edge with the old value 1, Q2 takes the new value. At
25 ns its slave node already moves by 31.6% of VDD at tt (30.8% extracted).
The two-inverter cell keeps Q2 within 0.03% and its slave node within 8% up
to 150 ns. This is the race-through of the class notes *Latches and
Flip-Flops* (section "Other Timing Parameters", effect of clock edge rate).
With one inverter, the master and slave gates are switched by the slow CLK
ramp itself, so both conduct for part of each edge. With two inverters they
see CLKB and CLKI, which the inverters keep sharp whatever the ramp at the
pin.

Rising data needs the master's N device, which both schemes clock with CLKB,
so its tD-Q differs by 10.1 ps or less. Falling data needs the master's P device
to pull MA up. With one inverter that device's gate is CLK, so it shuts on the
pin edge before CLKB has switched, and the falling-data tD-Q is 42 to 47 ps
longer at tt and 35 to 38 ps longer at ss.

Checks
------

One figure of each kind was checked against a hand calculation or a second
deck.

.. list-table::
   :header-rows: 1

   * - figure
     - second method
     - result
   * - race excursion
     - the second-review schematic of DFF_TGMS run through ``race.sp`` at tt
       (``run.py --check``), against the document "Second review study",
       case 1, which ran it on its own deck with a 4.179 ns ramp
     - Q2 0.016% and slave node 4.12% at most, against 0.016% and 4.13%
   * - least tD-Q
     - sg13g2_dfrbp_1 in ``tdq.sp`` at tt, against the same cell in the
       document "Second review study", case 4
     - 388.3 ps and 355.2 ps at 125 ps in both
   * - CLK pin capacitance
     - Cox times the gate area on CLK, with Cox from the oxide thickness of
       the kit's lv models (15.4 fF/um\ :sup:`2` N, 17.5 fF/um\ :sup:`2` P),
       without junctions and wires
     - 8.77 fF (one inverter) and 4.03 fF (two), against 6.71 and 3.75 fF on
       the schematic and 7.19 and 3.17 fF extracted at tt
   * - clock energy
     - C V\ :sup:`2` of the same Cox estimate for the gates on CLKB and CLKI
     - 7.48 fJ and 20.11 fJ at tt, against 7.37 and 19.79 fJ on the schematic
       and 9.50 and 24.79 fJ extracted
   * - area
     - the boundary width of each drawn GDS in sites
     - 24 and 27, as the core gives

The race and tD-Q checks agree to 0.3% or better. Every simulated
capacitance and energy, at both corners, lies between 28% below and 27% above
its hand estimate. The estimate counts the full oxide capacitance over the
whole swing, which a device has only while its channel is inverted, so it
reads above every simulated pin capacitance. The schematic energies are within
5% of it, and the extracted energies are 23% to 27% above it, since they add
the wiring capacitance of CLKB and CLKI.

Choice
------

The figures favour two local inverters, which is the cell as drawn. The
one-inverter scheme saves 3 sites (11%) and draws about 60% less clock energy
from VDD, and about a third less when the clock driver's C V\ :sup:`2` for its
pin is added (19.9 fJ against 29.4 fJ extracted at tt). Against that, it
races through at clock ramps of 60 ns, where the two-inverter scheme holds up
to 150 ns, the slowest ramp run. Its falling-data tD-Q is about 45 ps longer
at tt and within 1.3% of the kit's figure once extracted, and its extracted
CLK pin loads the clock tree with 2.3 times the capacitance. The race margin
is the robustness against slow clock edges that this study was asked to
weigh, and the falling-data tD-Q is judged by the specification row
tdq_DFF_TGMS_X1, so we keep two local inverters. No device of the cell was
changed for this study.

Commands
--------

The figures above were made on the first draw of DFF_TGMS_X1 with the
following commands from the root of the checkout. The ``--out`` folders keep
the extraction away from ``build/signoff/bosk``, which ``signoff extract``
would otherwise empty.

.. code-block:: sh

   export PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3
   make cells
   .venv/bin/python benches/clock_study/draw_variant.py
   signoff extract signoff/bosk.toml DFF_TGMS_X1 -j 1 \
       --out build/clock_study/signoff/bosk --to build/clock_study/extracted
   signoff extract benches/clock_study/clock_study.toml DFF_TGMS_X1_CLK1 -j 1 \
       --out build/clock_study/signoff/clock_study --to build/clock_study/extracted
   .venv/bin/python benches/clock_study/run.py --jobs 2
   .venv/bin/python benches/clock_study/run.py --check

The draw takes about 2 s and each extraction about 1.5 s. The 24 decks of
``run.py`` take 12.3 CPU-minutes, or 6.4 minutes of wall time with two at
once, and ``--check`` takes about a minute. ``--view``, ``--corner`` and
``--bench`` select a part of the runs. The runner stops without a table when
a deck fails, a figure is missing or garbled, a set-up state is not reached,
or an extracted netlist is older than its layout.

Not covered
-----------

The study ran one clock slew (0.1 ns from 20% to 80%) and one Q load (10 fF)
for tD-Q. It did not measure hold time, and it used the extraction's wiring
capacitance without wire resistance. The one-inverter scheme's falling-data
tD-Q should grow with a slower clock slew, since its master P device closes
directly on the pin edge, but that was not run.
