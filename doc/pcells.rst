PCell library
=============

The Python package ``bosk`` in ``pcells/python/`` registers a KLayout library
named ``BOSK`` with five PCells, one for each primitive. A PCell reads its
parameters as the kit reads its own, hands the devices to the core, and draws
the shapes that the core returns after placing and routing them. The cell
recipes in ``cells/`` use the same device lists through
``bosk.primitives``.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - PCell
     - devices
     - pins
     - default sizes
   * - ``inv``
     - one NMOS and one PMOS, gates on A, drains on Y
     - A, Y
     - wn 0.74u, wp 1.12u, l 0.13u
   * - ``clkinv``
     - C2MOS stage, on while CLK is high, clocked devices next to Y
     - A, CLK, CLKB, Y
     - wn 0.74u, wp 1.12u, l 0.13u
   * - ``tristack``
     - inverting tri-state stack, enable devices on the rail side
     - A, EN, ENB, Z
     - wn 0.74u, wp 1.12u, l 0.13u
   * - ``tgate``
     - one NMOS and one PMOS in parallel between A and B, NMOS gate on CLK,
       PMOS gate on CLKB, so it conducts while CLK is high
     - A, B, CLK, CLKB
     - wn 0.74u, wp 1.12u, l 0.13u
   * - ``keeper``
     - bus holder of two inverters in a loop, A to Y and Y to A
     - A, Y
     - wn 0.3u, wp 0.3u, l 1u

Every PCell also has stack 1 and automatic fingers by default. The keeper is
drawn narrow and long so that any driver overdrives it.

Parameters
----------

Every PCell takes the same five string parameters. The width limits come from
the core (``bosk_width_limits``) for the single-height template, and the
KLayout parameter descriptions print the ranges that the core reports. The
values below are the ones it reports today.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - range
   * - ``wn``
     - total width of each NMOS
     - 0.30 to 6.96 um, in fingers of 0.30 to 0.87 um
   * - ``wp``
     - total width of each PMOS
     - 0.30 to 9.20 um, in fingers of 0.30 to 1.15 um
   * - ``l``
     - gate length of every device
     - 0.13 to 2.00 um on the 5 nm grid, with no gap
   * - ``stack``
     - series devices in place of each device, each of the full width
     - 1 to 4
   * - ``fingers``
     - finger count of every device
     - "", "auto" or "0" for the fewest that fit, else 1 to 8

The least width is the narrowest Activ that holds a diffusion contact, and the
widest finger is the tallest strip that leaves the poly rows beside the strips
free. A device may therefore be up to eight widest fingers wide. With
automatic fingers the core takes the fewest fingers that fit the strip and
shares the width among them on the 5 nm grid, the first fingers 5 nm wider
where it does not divide evenly. A forced count works as the kit's ``ng``
does, and then each finger must lie within the least width and the widest
finger.

A folded device that is also stacked is drawn as one series chain per finger,
and the inner nodes of the chains are not joined. The CDL of a cell must
therefore list such a device chain by chain, each chain with its own inner
nets, or LVS finds a different circuit. The widths of the chains add up to the
requested width.

Lengths are read as the kit's ``Numeric`` class reads them: a number, then an
optional scale letter from ``yzafpnumc%kKMGTPEZY``, with any further letters
ignored. The value is in metres and must come to a whole number of nm on the
5 nm grid.

.. list-table::
   :header-rows: 1

   * - string
     - value
   * - ``0.74u``, ``740n``, ``0.74um``
     - 0.74 um
   * - ``1e-6``
     - 1 um (a lower-case e belongs to the number)
   * - ``0.74``
     - 0.74 m, refused as too wide
   * - ``1E-6``
     - 10\ :sup:`18` m (E is the exa letter), refused
   * - ``0.7x4u``
     - 0.7 m (the letters after 0.7 are ignored), refused
   * - ``abc``, ``0.74 u``, ``nan``
     - unreadable, refused

A value outside its range is refused with a message that names the parameter,
the value read and the limit, for example
``parameter wn: 0.295 um is below the least width 0.30 um``. A length without
a scale letter that comes out too large adds a reminder that it reads in
metres.

Failed variants
---------------

When a variant cannot be drawn (a refused parameter or a core error), the PCell
draws none of the device. Its cell holds the message as a text at the origin
on layer 189/1, prBoundary.label of the kit's layer table, and nothing else.
We chose this layer because prBoundary is a placement boundary from which no
mask is made, no DRC or LVS deck of the kit reads purpose 1 of it, and the
kit's LEF/DEF map file does not name it. TEXT (63/0) was not taken, because
the kit's LVS deck reads texts on it to recognise devices. Messages longer than
500 characters are cut, since GDS limits a string to 512.

Before this, ``produce_impl`` raised the error to KLayout. KLayout names the
variant in the library's own layout from the PCell's ``cell_name`` before it
calls ``produce``, but the proxy cell in the user's layout takes the variant
name that KLayout records only once ``produce`` has returned. When
``produce`` raises, that name stays empty, so the user's layout held a cell
with an empty name, which GDS can write but not read back ("Empty cell name
... in Layout.read"). KLayout also puts the message on its own error layer,
which is not written to GDS, so the saved cell was empty as well. We saw this
with KLayout 0.30.8 and with its Python module 0.30.12. ``produce_impl`` now
never raises, so every variant gets its name and keeps its message.

Geometry guarantee
------------------

Before the core hands out a cell, it checks the rectangles that it drew
against its own rule table (``core/src/check.cpp``). A breach refuses the cell
with the kit's rule name and the place in um, and nothing is drawn, so a PCell
shows the message as a failed variant. This is the generator's own promise
about what it draws. The kit's DRC deck in ``signoff run`` stays the judge of
every library cell.

.. list-table::
   :header-rows: 1

   * - group
     - rules
   * - widths, and necks where two rectangles meet
     - Act.a, Gat.a, M1.a, M2.a
   * - cuts
     - Cnt.a, V1.a
   * - contacts
     - Cnt.c, Cnt.d, Cnt.e, Cnt.f
   * - metal over cuts
     - M1.c, M1.c1, V1.c, V1.c1, M2.c, M2.c1
   * - implants and wells
     - pSD.c, pSD.c1, pSD.d, pSD.d1, NW.c, NW.d, NW.e, NW.f
   * - areas of connected pieces
     - M1.d, M2.d
   * - spacings, between nets and within one net
     - Act.b, Gat.b, Gat.d, Cnt.b, M1.b, M1.e, M2.b, V1.b
   * - Activ past a gate
     - Act.c
   * - poly contacts
     - a GatPoly pad off Activ under Metal1 of its own net holds its Cont
   * - room at the cell's left and right edges
     - half of Act.b, Gat.b, Cnt.b, M1.b, V1.b and M2.b, so that any two
       abutted cells keep the full spacing
   * - rail via band
     - Metal2 and Via1 keep 0.355 um from every rail centre
   * - pin access
     - a signal pin holds a Via1 pad over one Metal2 track pitch, and its
       Via1 room keeps M2.b from other nets, the rail via band and the
       cell's sides

A shape that runs the whole width of its cell, such as a rail, a tie or a
well, is exempt from the edge room, and so is a side of a tie centred on a
rail that reaches the cell's side, where it meets the neighbour's tie. The
router keeps the same room, so it never lays a Via1 pad on the first or the
last column. The rail via band and the pin access check take the reach of
the rail via stack and the Metal2 track pitch from the template that the
shapes are checked for (section "Pins and Metal2").

A poly contact pad is told from other GatPoly by its size, at least the
0.30 um square that encloses a cut by Cnt.d, and by the Metal1 of its net
over the place of the cut. GatPoly that no contact joins to its net is left
to the LVS of ``signoff run``, because the check does not trace connections.

M1.e is applied beside the supply rails only, as the router applies it,
because the rule table holds no parallel-run length. Necks and notches are
judged on rectangles, with a test of whether a corner is a corner of the
merged layer, not on merged polygons. The check does not cover Act.d,
Gat.c, Gat.e, Cnt.b1, Cnt.g, Cnt.h, Cnt.j, V1.b1, M1.f and the later metal
rules, NW.a, NW.b, pSD.a and pSD.b.

Placement candidates
--------------------

The placer orders each strip's devices into diffusion runs and then gives
the N and P gates their columns from the left. It does this three times for
each pair of orderings. The first form shares a column whenever the next N
and P gates carry one net. The second shares only where that makes neither
strip wait. The third first matches the two strips' gate nets as a longest
common subsequence and shares exactly those pairs, so that an inverter's two
gates line up even where a strip must wait a column. The candidates are
ranked by width and then by the number of gate columns, and the eight best
are kept.

The core routes every candidate of the least width under each of two pin
plans (section "Pins and Metal2") and keeps the one whose Metal2 leaves the
most of the block router's Metal2 tracks free, then the one with the fewest
Metal2 wires, the first of them on a tie. A candidate whose route fails, or
which the geometry guarantee refuses, is passed over, and a wider candidate
is tried only when all narrower ones fail. Where every candidate fails, the
two best are tried again with one free column put in at each column in turn,
and then with two. Every gate from that column on moves right, so no pitch
or separation shrinks. Where none succeeds, the message reports the first
candidate's failure.

Pins and Metal2
---------------

The block router reaches a pin from a vertical Metal2 track through a Via1.
The platform lays those tracks at a pitch of 0.42 um from the die's origin,
which is not the 0.48 um site, so a track's offset against a cell takes
seven values, one every 0.06 um. A signal pin is therefore a Metal1 bar
over two grid nodes of one row, 0.77 um by 0.32 um, which holds the 0.29 um
Metal1 pad of a Via1 at every x over one track pitch. The pitch comes from
the template (``metal2_track_pitch_um``), and a larger one would give the
pin more nodes. The pin's Via1 room is the Metal2 that such a via lays with
a wire long enough for M2.d, 0.36 um either side of the pin's centre over
the landing span. The router keeps every other net's Metal2 at M2.b from
it, and the geometry guarantee refuses a cell whose pin is too small or
whose room another net's Metal2 crosses, naming the pin.

The pins are laid before any net is routed, each at the site of least path
cost from its net's terminals. A site on the pin row between the strips must
not cover a gate of another net, whose poly contact sits there, nor a column
where another net joins its N and P contacts across the row. The pins are
laid in every order and the order of least total cost is kept. The first pin
plan prefers the pin row, the second the rows beside the rail band, where a
pin's room takes Metal2 rows that the band takes already. Each costs eight
Metal1 steps elsewhere.

The block's rail via stack puts a Metal2 pad 0.145 um either side of each
rail centre, under every TopMetal1 strap (``rail_via_metal2_reach_um`` of the
template, measured from the platform's PDN by ``templates/measure_kit.py``).
Internal Metal2 and Via1 keep M2.b from that pad, so no Metal2 or Via1 of a
cell comes within 0.355 um of a rail centre, and the Metal2 rows beside the
rails are not used. A Via1's Metal2 pad takes its endcaps along the row and
is 0.20 um tall, so a via leaves the Metal2 rows above and below it free.
Metal2 that runs across a cell blocks every track that it passes, so a step
along a row costs four times a step along a column.

Double-height cells
-------------------

A template of two rows (``templates/double.json``) gives a double-height
cell. Each device names its half, 0 for the lower and 1 for the upper. The
core places each half as it places a single-height cell, pairs the halves'
placements by width, and lays the upper half as the mirror of the lower one
about the middle VDD rail, so both VSS rails are outside. The router works on
all 19 rows. A net with terminals in both halves is routed in three parts.
Its terminals in each half are joined among the other nets of the halves,
and the join of the two halves, with its pin, comes once every route within
a half is laid. Routes within a half keep off Metal2 within two rows of the
middle rail. The rail band takes the rows next to it anyway, and with this
rule EBUF_X8 leaves 9.7% of the Metal2 tracks free, where a trial without it
left 5.1%. The supplies join their halves through the rails.

Only GatPoly may cross the middle rail, because the rows' follow-pin lies on
it and the block's rail via stacks land on it. The middle tie therefore
leaves a gap of 0.30 um for a poly wire at every column that carries no PMOS
gate in either half, keeping a tie contact between two gaps. A net with a
PMOS gate in each half crosses from gate to gate along the poly rows beside
the rail. The core keeps the first two columns of a double-height cell free
of diffusion, so that a net with no gate, such as an output, crosses there
from a poly contact beside the PMOS strip of one half to one in the other,
and only such nets may use column 0. A join starts or ends at any access
node of a terminal in each half, since every terminal of a half is on the
half's route by then. EBUF_X8 draws this way and passes the kit's DRC deck.

Loading in KLayout
------------------

``pcells/`` is a KLayout package folder laid out as the kit's
``libs.tech/klayout`` is. ``pcells/python/`` holds the package and
``pcells/pymacros/bosk.lym`` is an autorun macro that imports it and calls
``bosk.register()``. KLayout puts ``python/`` of every folder named in
``KLAYOUT_PATH`` on ``sys.path`` and runs the autorun macros of its
``pymacros/``, so a session started as

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/pcells klayout

from the root of the checkout has both the kit's SG13_dev and BOSK, and a saved layout with BOSK instances
opens with live PCells. Without the BOSK folder in ``KLAYOUT_PATH`` such
instances open as static copies marked ``<defunct>``.

The kit's SG13_dev writes preprocessed modules to fixed file names in the
temporary folder and deletes them once loaded. Two KLayout sessions that start
at the same moment can therefore delete each other's files, and one of them
then starts without SG13_dev. We saw this in our package test, which now gives
each session its own ``TMPDIR``, and a user who starts sessions together
should do the same.

The package loads the core from ``BOSK_LIB`` if it is set, else from
``build/core/libbosk.so`` of the checkout that holds the package, which
``make core`` builds. ``bosk.register()`` registers the library on its first
call and returns the same library on later calls, so a script such as
``tools/draw_cell.py`` may call it in a session where the autorun already has.

Variant grid
------------

``tests/test_variant_grid.py`` draws every primitive through the code path of
the PCells (``bosk.generate``) without KLayout. The grid takes six widths per
device type (the least width, 0.42u, the widest single finger, 5 nm past it,
2.375u and 5u, wn and wp at the same index), thirteen gate lengths (0.13,
0.15, 0.20, 0.30, 0.305, 0.5, 0.545, 0.55, 0.585, 0.85, 0.895, 1.0 and 2.0
um) and stacks 1 to 4. The full product has 1560 points, which would take
nearly as long as the rest of the suite, so ``make test`` runs a subset chosen
by one rule, and ``make test-grid-full`` runs them all.

- The full gate length by stack product at the two ends of the single-finger
  range, the least width and the widest single finger.
- Every width at 0.13, 0.55 and 2.0 um with stacks 1 and 4.

This gives 640 points. The failing points that users reported before the
ranges were complete are separate cases in the same file. The C API takes no limit on its own
run time, so the points run in two worker processes, and a point that gives
no answer within 10 s ends its worker and fails. Every grid point lies inside
the ranges above and must draw.

Act.c on folded devices
-----------------------

Where a width does not split evenly among the fingers, the first fingers are
5 nm wider, and the Activ steps by 5 nm at the contacted diffusion that two
fingers of unequal width share. The core used to draw that step at the centre
of the shared contact. For gate lengths from 0.505 to 0.58 um and from 1.465
to 1.54 um the contact column lies so close to the wider finger's gate that
the step came 0.19 to 0.225 um past it, short of the kit's Act.c of 0.23 um,
and the kit's DRC reported Act.c there. The inverter with wn 3.78u, wp 0.75u,
l 0.545u and stack 3 had its gate edge at x = 2.915 um and the step at
x = 3.12 um.

The step now stays at the shared contact unless that leaves the wider
finger's Activ short of Act.c past its gate. It then moves toward the narrower
finger's gate, to Act.c past the wider one, so that the inverter above steps
at x = 3.145 um. The narrower finger's Activ lies within the wider one's
height, so the contact keeps its enclosure. The geometry guarantee checks
Act.c on both sides of every gate and refuses a cell whose Activ stops short.

``tests/test_act_c.py`` runs in ``make test`` without the kit's DRC. It draws
the points of the finding and the inverter with wn 2.375u and wp 1.12u at
each window edge and middle, measures the Activ past every gate from the drawn
shapes with ``klayout.db`` regions, and moves the step of each back toward
the wider gate. The guarantee refuses the step at 0.225 um with an Act.c
finding and accepts it at 0.23 um, on the drawn shapes and on their mirror
image, so with the wider finger on either side.
With the core of the previous commit the measurement finds the step 0.19 to
0.225 um from the gate at each of these points.

The kit's DRC on the windows is run by hand with
``tests/cases/act_c/drc_windows.py``, not by ``make test``. It takes the
points below, writes each point that the PCells accept to its own GDS, places
them 20 um apart in one flat top cell and runs the kit's ``run_drc.py`` with
``--no_density`` and ``--mp=2``, the extra rule set included (no
``--disable_extra_rules``).

.. list-table::
   :header-rows: 1

   * - points
     - count
     - drawn
     - refused
   * - full variant grid at 0.545 and 0.55 um
     - 240
     - 240
     - 0
   * - user-reported cases of the variant grid at 0.545 and 0.55 um
     - 4
     - 4
     - 0
   * - every kind, grid width and stack at 1.475 and 1.5 um
     - 240
     - 240
     - 0
   * - ``inv`` and ``tristack`` with 2 to 8 fingers at 0.545, 0.55, 1.475
       and 1.5 um, each grid width that does not split evenly, stacks 1 to 4
     - 800
     - 224
     - 576
   * - points of the finding, and the inverter above at 0.5, 0.505, 0.545,
       0.58, 0.585, 1.465, 1.5, 1.54 and 1.545 um
     - 13
     - 13
     - 0

Every refusal is a forced finger count that gives fingers narrower than the
least width (512) or wider than the widest finger (64). The kit's DRC
(KLayout 0.30.8) found nothing on the 721 drawn points. The run took 133 s to
draw and 59 s of DRC on two cores. The same run with the core of the previous
commit found 1380 Act.c markers on 474 of the 721 points and no other rule,
and it left the inverter clean at 0.5, 0.585 and 1.545 um, as the kit's DRC
had before the fix.

Bounds and guards
-----------------

The core's open-ended loops stop by count. The router's path search stops
after a fixed number of expansions, and its search among pin orders after a
fixed number of orders. The placer's gate anchor walk and gate column assignment
take one slot or more a step, so each stops with an internal error naming the
cell after as many steps as the cell has slots. The count of Metal2 pieces
visits each node once.

A loop that never ends would still hang the build, so the drawing of each
cell in the Makefile runs under ``timeout`` with ``DRAW_GUARD_SECONDS``. A
drawing past that limit fails ``make`` and ``make test`` with the line
"drawing CELL did not end within N s". KLayout ignores SIGTERM while the core
runs, so ``timeout`` sends SIGKILL ``DRAW_GUARD_KILL_SECONDS`` later. The
tests that draw cells through ``tools/draw_cell.py`` take the same limit from
the Makefile and fail with the cell and its parameters named. The limit is a
guard against a hang, far above the few seconds that the slowest cell takes,
and no figure is taken from it.

``tests/test_drawing.py`` draws every recipe at the ends of its parameters'
ranges through ``tools/draw_cell.py``: the four corners of the off-path length
(0.13 and 2.0 um) and stack (1 and 4), and one and two local clock inverters
of DFF_TGMS_X1. All of them draw.

Core mutants
------------

``tests/faults/core`` holds single-line mutants of the core that a run of the
suite once let through. ``tests/test_core_mutants.py`` applies each one to a
copy of ``core/``, builds it and runs the tests that guard against it with
``BOSK_LIB`` set to the copy, which must fail. A patch that no longer applies
exactly fails as well.

.. list-table::
   :header-rows: 1

   * - mutant
     - effect
     - guarding test
   * - ``finger_split_wider``
     - an uneven finger split draws one finger more 5 nm wider
     - the drawn gate widths of 875 nm in two fingers and 1000 nm in three
       sum to the width
   * - ``width_off_grid``
     - the C API draws 302 and 742 nm rounded down
     - both widths are refused with the width named
   * - ``first_error_lost``
     - a cell that no placement routes loses its route error
     - the error of such a cell names the net and the reason
   * - ``anchor_walk_stuck``
     - the gate anchor walk stops taking slots
     - TINV_X1 draws through ``tools/draw_cell.py``
   * - ``poly_contact_cutless``
     - every poly contact is drawn without its cut
     - the guarantee refuses each poly contact of TINV_X1 without its cut
