First figures
=============

TINV_X1 is the first cell that the core draws. It is an enable inverter
(N 0.42 um, P 0.64 um) and a tri-state stack with the enable devices on the
rail side (N 0.74 um, P 1.12 um), all at L = 0.13 um.

Layout
------

The figures below were printed by
``$PYTHON_EXE tools/cell_report.py TINV_X1=sg13g2_einvn_2`` on the commit that
adds this page. The core time is the median of five runs of the core alone
(place, route and emit) on one core of the development machine. The kit area
is the SIZE of sg13g2_einvn_2 in the kit's LEF.

.. list-table::
   :header-rows: 1

   * - figure
     - TINV_X1
   * - width
     - 7 sites, 3.36 um
   * - area
     - 12.70 um2
   * - sg13g2_einvn_2 area
     - 16.33 um2
   * - share of the kit cell's area
     - 78%
   * - columns with a gate
     - 4
   * - Metal2 wires
     - 0
   * - core layout time
     - 1.7 ms

The hand count gives the same width. The enable inverter's gates sit on
column 1 and the supply contacts on column 2. The N stack's gates sit on
columns 3 and 5 and the P stack's on columns 4 and 5, because no column may
carry gates of two different nets (EN and ENB). The right end contact needs
one more column, so the cell is seven sites wide. ``tests/test_cells.py``
holds this count.

The kit cell is a drive-2 cell with an active-low enable, and ours is drive 1
with an active-high enable, so the area share is not a like-for-like
comparison. A TINV_X2 on the same grid would need two fingers per stack device.

Sign-off
--------

``signoff run signoff/bosk.toml`` in ``make`` passes drc, abutment, lvs, pex,
lef, original, logic and rebuilt for TINV_X1. It reports an area of
12.701 um2 and 1.678 fF of extracted wiring capacitance. Nothing of TINV_X1
has been characterised, so there is no delay, power or leakage figure yet.
