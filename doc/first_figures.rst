First figures
=============

TINV_X1 is the first cell that the core draws. It is an enable inverter
(N 0.42 um, P 0.64 um) and a tri-state stack with the enable devices on the
rail side (N 0.74 um, P 1.12 um), all at L = 0.13 um.

MUX2_X1 is a transmission-gate mux. Each data input and S has an inverter
(N 0.55 um, P 0.84 um), the two transmission gates are N 0.74 um and
P 1.0 um, and the output inverter is N 0.74 um and P 1.12 um, as in
sg13g2_mux2_1.

DLAT_C2MOS_X1 is a C2MOS latch. GATE drives one inverter (N 0.55 um,
P 0.84 um). A clocked inverter (N 0.74 um, P 1.0 um) takes D while GATE is
high, and a hold loop of an inverter and a clocked feedback stage (all
0.42 um) holds the storage node while GATE is low. The output inverter is
N 0.74 um and P 1.12 um, as in sg13g2_dlhq_1. All devices of both cells are
at L = 0.13 um.

Layout
------

The figures below were printed by
``$PYTHON_EXE tools/cell_report.py TINV_X1=sg13g2_einvn_2 MUX2_X1=sg13g2_mux2_1 DLAT_C2MOS_X1=sg13g2_dlhq_1``
on the commit that adds MUX2_X1 and DLAT_C2MOS_X1. The core time is the
median of five runs of the core alone (place, route and emit) on one core of
the development machine. The kit area is the SIZE of the kit cell in the
kit's LEF.

.. list-table::
   :header-rows: 1

   * - figure
     - TINV_X1
     - MUX2_X1
     - DLAT_C2MOS_X1
   * - width
     - 7 sites, 3.36 um
     - 14 sites, 6.72 um
     - 15 sites, 7.20 um
   * - area
     - 12.70 um2
     - 25.40 um2
     - 27.22 um2
   * - kit cell
     - sg13g2_einvn_2
     - sg13g2_mux2_1
     - sg13g2_dlhq_1
   * - kit cell area
     - 16.33 um2
     - 18.14 um2
     - 30.84 um2
   * - share of the kit cell's area
     - 78%
     - 140%
     - 88%
   * - columns with a gate
     - 4
     - 10
     - 9
   * - Metal2 wires
     - 0
     - 2
     - 4
   * - core layout time
     - 4.2 ms
     - 315.2 ms
     - 595.8 ms

The hand count gives the same width. The enable inverter's gates sit on
column 1 and the supply contacts on column 2. The N stack's gates sit on
columns 3 and 5 and the P stack's on columns 4 and 5, because no column may
carry gates of two different nets (EN and ENB). The right end contact needs
one more column, so the cell is seven sites wide. ``tests/test_cells.py``
holds this count.

The core routes every placement of the least width and keeps the one with
the fewest Metal2 wires (the document "PCell library", section "Placement
candidates"). Most of the time of MUX2_X1 and DLAT_C2MOS_X1 goes into
candidates whose route fails after all its passes.

MUX2_X1 is 7.26 um2 (40%) larger than sg13g2_mux2_1. Each strip holds six
gates, and every diffusion node between them is contacted, so each gate
costs two columns at our contacted pitch of 0.96 um, where the kit's is
0.51 um. Six gates, the first column and the right end pad make 13 columns.
The fourteenth comes from the transmission gates. Their N devices take S
and SB in the opposite order to their P devices, so the strips cannot share
those columns, and the P strip's gates from the first transmission gate on
sit one column right of the N strip's. The kit's mux uses clocked stacks instead, whose series nodes
need no contact.

DLAT_C2MOS_X1 is 3.63 um2 (12%) smaller than sg13g2_dlhq_1. The kit cell has
an input inverter on D and two GATE inverters, which our latch does without.
D sees one gate in each strip of the clocked input stage, and the clocked
stages' inner nodes are series nodes with no contact, at one column each.

The kit cell is a drive-2 cell with an active-low enable, and ours is drive 1
with an active-high enable, so the area share is not a like-for-like
comparison. A TINV_X2 on the same grid would need two fingers per stack device.

Sign-off
--------

``signoff run signoff/bosk.toml`` in ``make`` passes drc, abutment, lvs, pex,
lef, original, logic and rebuilt for all three cells. It reports an area of
12.701 um2 for TINV_X1, 25.402 um2 for MUX2_X1 and 27.216 um2 for
DLAT_C2MOS_X1, and 1.678 fF, 4.584 fF and 5.409 fF of extracted wiring
capacitance. Nothing has been characterised yet, so there is no delay, power
or leakage figure.
