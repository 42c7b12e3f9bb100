DFF_TGMS_X1 stick diagram
=========================

This is a hand sketch of DFF_TGMS_X1 on BOSK's placement and routing grid,
made before ``place`` is final, as review finding R10 asks. It fixes a
device order, a column for every gate and contact, and the wires that
cannot be completed on poly and Metal1. The sketch has not been drawn,
extracted or simulated, and its device sizes are starting values for
characterisation.

Circuit
-------

DFF_TGMS_X1 is a transmission-gate master-slave flip-flop that captures D on
the rising edge of CLK. An input inverter drives the master transmission
gate, as the plan requires ahead of every transmission-gate data input. Two
local clock inverters make CLKB from CLK and CLKI (the buffered true clock)
from CLKB, so the CLK pin drives one gate column.

While CLK is low, CLKB is high and CLKI is low. The master transmission gate
conducts and the master storage node MA follows DB, the inverse of D. The
master feedback inverter is off. The slave transmission gate is off and the
slave feedback inverter holds SA. When CLK rises, the master transmission
gate turns off, the master feedback inverter closes the loop from MB back to MA,
and the slave transmission gate passes MB to SA. The slave inverter drives SB
and the output inverter drives Q from SB.

Both feedback inverters are C2MOS stages with the clocked devices next to
the output, so the feedback is switched off while its node is written and
needs no ratio against the transmission gate.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Drives or is driven by
   * - D
     - input
     - gate of the input inverter
   * - CLK
     - input
     - gate of the CLKB inverter
   * - Q
     - output
     - output inverter
   * - VDD
     - supply
     - upper rail
   * - VSS
     - ground
     - lower rail

The internal nodes are DB (input inverter output), MA (master storage node),
MB (master inverter output), SA (slave storage node), SB (slave inverter
output), and MN, MP, SN, SP inside the N and P stacks of the two feedback
inverters.

.. list-table:: Devices, all with L = 0.13 um
   :header-rows: 1
   :widths: 8 26 10 16 8 8

   * - Device
     - Stage
     - Gate
     - Source and drain
     - W (um)
     - Column
   * - N1, P1
     - CLKB inverter
     - CLK
     - CLKB, rail
     - 0.74, 1.12
     - 1
   * - N2, P2
     - CLKI inverter
     - CLKB
     - CLKI, rail
     - 0.74, 1.12
     - 3
   * - N3, P3
     - input inverter
     - D
     - DB, rail
     - 0.42, 0.64
     - 6
   * - N4
     - master transmission gate
     - CLKB
     - DB, MA
     - 0.42
     - 8
   * - P4
     - master transmission gate
     - CLKI
     - DB, MA
     - 0.64
     - 9
   * - N5
     - master feedback, clocked
     - CLKI
     - MA, MN
     - 0.42
     - 10
   * - P5
     - master feedback, clocked
     - CLKB
     - MA, MP
     - 0.42
     - 11
   * - N6, P6
     - master feedback
     - MB
     - MN or MP, rail
     - 0.42, 0.42
     - 12
   * - N7, P7
     - master inverter
     - MA
     - MB, rail
     - 0.74, 1.12
     - 14
   * - N8
     - slave transmission gate
     - CLKI
     - MB, SA
     - 0.74
     - 16
   * - P8
     - slave transmission gate
     - CLKB
     - MB, SA
     - 1.12
     - 17
   * - N9
     - slave feedback, clocked
     - CLKB
     - SA, SN
     - 0.42
     - 18
   * - P9
     - slave feedback, clocked
     - CLKI
     - SA, SP
     - 0.42
     - 19
   * - N10, P10
     - slave feedback
     - SB
     - SN or SP, rail
     - 0.42, 0.42
     - 20
   * - N11, P11
     - slave inverter
     - SA
     - SB, rail
     - 0.42, 0.64
     - 22
   * - N12, P12
     - output inverter
     - SB
     - Q, rail
     - 0.74, 1.12
     - 25

That is 24 transistors. The clock inverters, the master inverter and the
output inverter take the full strip widths (0.74 um N, 1.12 um P), because
they drive clock gates, the slave transmission gate and the output load.
The slave transmission gate is full width as well, since it sits on the
clock-to-Q path.

There are four inversions between D and Q (input, master, slave and output
inverters), and the transmission gates do not invert. After a rising edge
that captures D = 1 the nodes settle as follows.

.. list-table:: Nodes after a rising edge with D = 1
   :header-rows: 1

   * - DB
     - MA
     - MB
     - SA
     - SB
     - Q
   * - 0
     - 0
     - 1
     - 1
     - 0
     - 1

Grid and the choices made for the sketch
----------------------------------------

The grid and its column rules are those of *BOSK architecture*, section
"Rule table". Gate columns are the site centres, routing rows are 0.42 um
apart, Metal1 signal tracks are rows 2 to 7, and poly contact pads sit on
row 4 only. A strip break puts its two end gates three columns apart, which
leaves 0.63 um of Activ between the pulled-in ends. The sketch adds the
following choices of its own.

* A narrow device sits against the rail side of its strip, so its contact
  uses row 2 (N) or row 7 (P) only. A rail contact is a single contact on
  row 2 or row 7. Rows 3 and 5 are then free for wires over the contact
  columns.
* The Metal1 of a strip-end contact runs to the column on its far side (the
  outer column or a column of the break), and the strap between the N and
  P contacts of that node runs there. A foreign net never uses the gate
  column beside an end contact in the rows that the contact covers.
* A transmission gate's P gate and the clocked N gate beside it carry the
  same clock (P4 and N5 on CLKI, P8 and N9 on CLKB). Their poly is joined by
  a short jog on row 4 into the pad of the N gate's column, so the strap of
  MA or SA can cross row 4 on the P gate's column.
* Where a transmission gate's N and P gates are offset by one column, the
  strip that reaches its gate later stretches the shared node over one more
  column without a contact (DB at column 8 and MB at column 16 in the P
  strip). The clocked feedback devices use the same trick in the N strip
  (MN at column 11 and SN at column 19), so the gates after them line up
  again.

Diagram
-------

The cell is drawn in two halves, columns 0 to 13 and 14 to 26. Rows run
from the VSS rail (row 0) up to the VDD rail (row 9). The strips are drawn
over all their rows whatever the device width, and a contact mark shows the
rows that the contact really uses.

.. list-table:: Legend
   :header-rows: 1

   * - Mark
     - Meaning
   * - ``:xx:``
     - gate of net XX (poly over diffusion)
   * - ``[XX]``
     - diffusion contact of net XX on this column
   * - ``x``
     - strip-end contact, 0.255 um from the gate beside it, one mark per row
       it covers
   * - ``.xx.``
     - diffusion of node XX with no contact (a stretched node or the node
       between two series gates)
   * - ``.``
     - diffusion of a contact column with no contact on that row
   * - ``|XX|``, ``==XX==``
     - Metal1 of net XX running up or across. Neighbouring Metal1 marks of
       one net are joined
   * - ``(XX)``
     - poly contact pad of net XX on row 4
   * - ``v``
     - Via1 from this Metal1 up to Metal2
   * - ``~``
     - poly jog on row 4 from a gate column into the pad beside it
   * - ``MET2`` line
     - Metal2 on that row: ``#`` is the wire, ``V`` a Via1 on that row, and
       ``*`` a drop in Metal2 down or up to the Via1 on the row-4 pad of
       the same column
   * - ``CK``, ``CB``, ``CI``
     - CLK, CLKB and CLKI

::


   col      0     1     2     3     4     5     6     7     8     9     10    11    12    13
   9 VDD  ====================================================================================
   8
   7 MET2   V#################*#############################*#################*###############
   7 P    |CB|vx :ck: [VDD]  :cb:x |CI|      x :d:   [DB]  .db.  :ci:  [MA]  :cb:  :mb: [VDD]
   6 P     |CB|x :ck: [VDD]  :cb:x |CI|        :d:   |DB|  .db.  :ci:  |MA|  :cb:  :mb:   .
   5 P     |CB|x :ck: [VDD]  :cb:x |CI|        :d:   |DB|  .db. ==MA====MA====MA====MA====MA=
   4       |CB|  (CK)       (CB)v  |CI|        (D)   |DB| (CB)v  |MA|~(CI)v (CB)v  (MB)
   3 N     |CB|x :ck: [VSS]  :cb:x |CI|        :d:   |DB|  :cb:  |MA|  :ci:  .mn. ==MB====MB=
   2 N     |CB|x :ck: [VSS]  :cb:x|CI|v      x :d:   [DB]  :cb:  [MA]  :ci:  .mn.  :mb: [VSS]
   2 MET2                           V###################################*#####################
   1
   0 VSS  ====================================================================================

   col      14    15    16    17    18    19    20    21    22    23    24    25    26
   9 VDD  ==============================================================================
   8
   7 MET2 ##########################*
   7 P     :ma:  [MB]  .mb.  :cb:  [SA]  :ci:  :sb: [VDD]  :sa:x |SB|      x :sb:x |Q|
   6 P     :ma:  [MB]  .mb.  :cb:  [SA]  :ci:  :sb:   .    :sa:  |SB|      x :sb:x |Q|
   5 P    ==MA=  [MB]  .mb. ==SA== [SA]===SA====SA====SA====SA=  |SB|      x :sb:x |Q|
   4       (MA)  |MB| (CI)v  |SA|~(CB)v (CI)v  (SB)        (SA) ==SB====SB== (SB)  |Q|
   3 N    ==MB== [MB]  :ci:  [SA]  :cb:  .sn. ==SB====SB====SB====SB=      x :sb:x |Q|
   2 N     :ma:  [MB]  :ci:  [SA]  :cb:  .sn.  :sb: [VSS]  :sa:x |SB|      x :sb:x |Q|
   2 MET2 ##############*#################*
   1
   0 VSS  ==============================================================================

Columns
-------

The table lists every column. An end contact sits 0.255 um from the gate
beside it and is listed under the column on its far side from that gate,
which carries the contact's Metal1 strap when it has one.

.. list-table:: Columns
   :header-rows: 1
   :widths: 7 12 12 30 26 10

   * - Column
     - N gate
     - P gate
     - Diffusion contacts
     - Row 4
     - Via1
   * - 0
     -
     -
     - CLKB end contacts (N and P)
     - Metal1 CLKB
     - CLKB
   * - 1
     - CLK
     - CLK
     -
     - pad CLK
     -
   * - 2
     -
     -
     - VSS contact (N), VDD contact (P)
     -
     -
   * - 3
     - CLKB
     - CLKB
     -
     - pad CLKB
     - CLKB
   * - 4
     -
     -
     - CLKI end contacts (N and P)
     - Metal1 CLKI
     - CLKI
   * - 5
     -
     -
     - VSS end contact (N), VDD end contact (P)
     -
     -
   * - 6
     - D
     - D
     -
     - pad D
     -
   * - 7
     -
     -
     - DB contacts (N and P)
     - Metal1 DB
     -
   * - 8
     - CLKB
     - bare DB
     -
     - pad CLKB
     - CLKB
   * - 9
     -
     - CLKI
     - MA contact (N)
     - jog CLKI, Metal1 MA
     -
   * - 10
     - CLKI
     -
     - MA contact (P)
     - pad CLKI
     - CLKI
   * - 11
     - bare MN
     - CLKB
     -
     - pad CLKB
     - CLKB
   * - 12
     - MB
     - MB
     -
     - pad MB
     -
   * - 13
     -
     -
     - VSS contact (N), VDD contact (P)
     -
     -
   * - 14
     - MA
     - MA
     -
     - pad MA
     -
   * - 15
     -
     -
     - MB contacts (N and P)
     - Metal1 MB
     -
   * - 16
     - CLKI
     - bare MB
     -
     - pad CLKI
     - CLKI
   * - 17
     -
     - CLKB
     - SA contact (N)
     - jog CLKB, Metal1 SA
     -
   * - 18
     - CLKB
     -
     - SA contact (P)
     - pad CLKB
     - CLKB
   * - 19
     - bare SN
     - CLKI
     -
     - pad CLKI
     - CLKI
   * - 20
     - SB
     - SB
     -
     - pad SB
     -
   * - 21
     -
     -
     - VSS contact (N), VDD contact (P)
     -
     -
   * - 22
     - SA
     - SA
     -
     - pad SA
     -
   * - 23
     -
     -
     - SB end contacts (N and P)
     - Metal1 SB
     -
   * - 24
     -
     -
     - VSS end contact (N), VDD end contact (P)
     - Metal1 SB
     -
   * - 25
     - SB
     - SB
     -
     - pad SB
     -
   * - 26
     -
     -
     - Q end contacts (N and P)
     - Metal1 Q
     -

Nets on Metal2
--------------

Every signal node with both an N and a P contact needs a Metal1 strap from
row 2 to row 7, and rows 1 and 8 are closed to Metal1 by the rails. Each
strap therefore divides the cell's Metal1 into a left and a right part. Poly
can pass a strap only on row 1 or row 8 under a contact column whose two
neighbouring gates carry the same net, and beside the MA and SA contacts the
neighbours are one CLKB gate and one CLKI gate. A net with gates on both
sides of a strap needs Metal2.

* CLKB has gates in the clock inverters, at the master input, in the master
  loop and in the slave, on both sides of the straps of CLKI, DB, MA, MB and
  SA. Its Metal2 wire runs on row 7 from column 0 to column 18, with a Via1
  on the CLKB strap at column 0 and on the pads at columns 3, 8, 11 and 18.
* CLKI has gates in the master loop and in the slave, on both sides of the
  straps of DB, MA, MB and SA. Its Metal2 wire runs on row 2 from column 4
  to column 19, with a Via1 on the CLKI strap at column 4 and on the pads at
  columns 10, 16 and 19.

The CLKB wire reaches its pads from above row 4 and the CLKI wire from
below, so the two never cross. No other net needs Metal2. D, DB, MA, MB, SA,
SB and Q each keep their gates and contacts between two straps, or reach
them across row 3 and row 5 where a contact column has only a rail contact.
This differs from the case in R10, which expected D and the master's
internal node to cross a strap. Here the input inverter shares its output
diffusion with the master transmission gate, so DB needs only its own strap
at column 7.

Size and comparison with the kit
--------------------------------

.. list-table:: Counts
   :header-rows: 1

   * - Item
     - Count
   * - Columns (sites)
     - 27, so the cell is 12.96 um wide and 48.99 um\ :sup:`2` in area
   * - Gate columns
     - 16
   * - Strip breaks
     - 2 (after column 3 and after column 22)
   * - Poly contact pads on row 4
     - 14
   * - Poly jogs on row 4
     - 2
   * - Metal2 wires
     - 2 (CLKB and CLKI)
   * - Via1
     - 9

The columns go as follows: 5 to the clock inverters with their two straps, 1
to the first break, 10 to the input inverter and the master, 8 to the slave
and the slave inverter, and 3 to the second break and the output inverter.

The kit's sg13g2_dfrbp_1 is 13.92 um by 3.78 um in its LEF, which is 29
sites and 52.62 um\ :sup:`2`. The sketch is 27 sites, or 93% of that width.
The comparison is not like for like, because the kit cell also has an
active-low reset (RESET_B) and a second output (Q_N), and its netlist has 34
transistors against our 24. A BOSK flip-flop with reset and Q_N would need
more columns than this one.

Points to confirm when the cell is drawn
----------------------------------------

* Poly contact pads on adjacent columns (10 to 12 and 18 to 20) are 0.18 um
  apart, which is exactly Gat.b.
* The CLK pin pad at column 1 and the CLKB via pad at column 3 are 0.21 um
  wide and sit beside full-width end contacts. Their Metal1 is 0.07 um apart
  across and 0.195 um apart up, or 0.207 um corner to corner, against M1.b
  0.18. The router's shape check decides whether that corner is legal.
* Wires on rows 3 and 5 pass 0.195 um from the via pads on row 4.
* The kit's technology LEF gives Metal2 as a vertical layer, and the block
  routes from Metal2. The two horizontal Metal2 wires become obstructions
  over columns 0 to 19, so the block cannot pass Metal2 through the cell
  there, and the D pin at column 6, which sits between the two wires, can
  be reached only by a Via1 landing with a Via2 above it. The ``routed``
  check has to show that D and CLK can be reached.
* CLKB and CLKI are made inside the cell from one pin, so their skew
  depends on the cell alone. The race bench (spec rows race_tgms and
  race_tgms_clock) and the fault with the shrunk CLKB inverter (N1 and P1
  here) cover this once the cell is built.
