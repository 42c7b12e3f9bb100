Design review findings
======================

The BOSK plan was reviewed once before any design work. The plan's own
account of the findings is in *Design review of the BOSK plan*, beside
*BOSK architecture*. This is the project's table of the same findings, with
the test or run that covers each one.

The first build covers the core, the PCells ``inv``, ``clkinv`` and
``tristack``, and the cell TINV_X1 through layout, LVS and LEF sign-off.
Where a finding's test comes with a later part, the table names the row of
``signoff/pending`` that holds it until that part is built. The table says
what covers a finding, not whether it passed. Results are in the sign-off
report.

Findings of the first review
----------------------------

Severity is as the review gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first race bench moved D while the clock crossed 50%. The kit's
       own sg13g2_dfrbp_1 needs +64 ps (tt) and +91 ps (ss) of hold at a
       2.5074 ns clock, so that bench measured hold time rather than
       race-through, and a cell could pass it only by slowing D.
     - serious
     - Two DFF_TGMS_X1 in series share one slow clock edge, and the second
       must capture the first's old value. The kit's dfrbp_1 pair runs in
       the same bench.
     - Spec rows race_tgms and race_tgms_clock, with the kit pair in the
       same bench, and the fault with the shrunk clock-bar inverter, which
       must fail race_tgms. Pending as ``bosk:spec:race_tgms``,
       ``bosk:spec:race_tgms_clock``, ``plan:cell:DFF_TGMS_X1`` and
       ``plan:fault:tgms_clock_bar_shrunk``.
   * - R2
     - The race clock was given as a transition with no thresholds. A
       2.5074 ns ramp from rail to rail is only 1.504 ns from 20% to 80%,
       which is 40% faster than the largest point of the Liberty table.
     - serious
     - The clock is a 4.179 ns ramp from rail to rail, and the bench prints
       the 20% to 80% time measured at the cell pin.
     - Spec row race_tgms_clock (at least 2.5074 ns). Pending as
       ``bosk:spec:race_tgms_clock``.
   * - R3
     - OpenROAD's pdngen draws follow-pins for every row with VDD on top of
       an R0 row. Once DoubleSite rows are added, VDD and VSS rails fall on
       the same track at y = 7.56 um and at every odd multiple of it.
     - serious
     - The block has its own PDN script, which draws follow-pins from
       CoreSite rows only. The block places a double-height cell on the
       mirrored DoubleSite row at 7.56 um, so that case is routed on every
       run.
     - The ``routed`` check, which runs DRC and LVS on the routed GDS.
       Pending as ``bosk:routed`` and ``plan:block:pdn``. EBUF_X8, the
       first double-height cell, is built.
   * - R4
     - A grid node owned by one net can still break a spacing rule. A
       strip-end contact sits 0.255 um from its gate, off the 0.48 um
       columns, so Metal1 on the next node is 0.065 to 0.095 um from it. A
       node one row from a rail is 0.12 um from the rail (M1.b 0.18,
       M1.e 0.22). Two 0.30 um poly contact pads on adjacent 0.42 um rows
       are 0.12 um apart (Gat.b 0.18).
     - serious
     - The router keeps the shape of every emitted object with its net and
       refuses any step whose shape breaks a spacing of the rule table
       against another net. A transmission gate's N and P gates sit on
       different columns.
     - ``tests/test_router.py``: a foreign net offered a node beside a
       strip-end contact, beside a rail and beside a poly contact pad is
       refused, and two nets on one node are refused. The ``drc`` check of
       ``signoff run`` on every built cell.
   * - R5
     - The 60-minute CI was used up by characterisation, the block and
       sign-off before install, build or tests had run. The counted
       transients came to about 24,000, and at 0.30 s for a short
       flip-flop transient the constraint searches alone took about
       84 CPU-minutes.
     - serious
     - Budgets for every stage that add up to 50 minutes on two cores
       (the plan's table added up to 60, second review case 3, and
       ``doc/budgets.rst`` mends it), a transient count for each cell, constraint searches seeded from the
       neighbouring grid point with a fixed number of secant steps, both
       output edges from one transient, and the block routed on the
       committed Liberty beside characterisation.
     - A CI run on two cores (``taskset -c 0,1``) that prints the time of
       each stage, and the transient budget test of ``tests/test_char.py``,
       which fails when a cell's transient count passes its budget in the
       document "Budgets". The stages not built yet are pending as
       ``plan:budget:ci_two_cores``.
   * - R6
     - A latch or flip-flop with one set of inputs can hold either value. A
       DC run that sets only the inputs measures whichever state the solver
       lands in, and the worse one can be missed.
     - serious
     - A leakage state is the inputs together with the stored value. The
       value is written by a clock sequence before the DC run, and the
       Liberty ``when`` names both.
     - A characterisation test in which the worse state is the second one
       written, and the three leakage states of the ``arcs`` check. Both
       come with characterisation and the first latch, pending as
       ``bosk:arcs``, ``bosk:spec:leakage_*`` and
       ``plan:cell:DLAT_C2MOS_X1``.
   * - R7
     - Generators wrote straight into the committed view folders. A
       ``[[rebuilt]]`` entry then compared a file with itself or found
       nothing, and a fault planted in a hand-written model never reached
       the Verilog that sign-off reads.
     - serious
     - Generators write into ``build/``, sign-off reads the built copies,
       and ``[[rebuilt]]`` pairs each committed view with its built copy.
       Each fault's build remakes what its patch touches.
     - The ``rebuilt`` check, with entries for the cell LEF, the sites LEF,
       the Liberty of both corners and the Verilog, each against its copy
       in ``build/``. The ``faults`` check with ``router_shared_node``,
       which must fail ``lvs`` and stands as a listed miss,
       ``ebuf_enable_sense``, whose patch to the hand-written model of
       EBUF_X8 reaches the ``logic`` check through ``make verilog``, and
       ``liberty_three_state``, whose build removes the ``three_state``
       line of TINV_X1 from the built typical Liberty and must fail
       ``liberty``.
   * - R8
     - A0 and A1 of a transmission-gate mux and D of a transmission-gate
       flip-flop sat on transmission-gate diffusion. A0's capacitance
       changes by about three times with S, and one Liberty value can hold
       only one of the states within the factor of 1.35 that the ``arcs``
       check allows. A mux made of transmission gates and one output
       inverter also inverts.
     - serious
     - An input inverter ahead of every transmission-gate data input (A0,
       A1, D and SI), which also gives X = S ? A1 : A0.
     - ``char/`` measures A0's and A1's capacitance with S at 0 and at 1,
       and the Liberty gives the larger. The test of ``tests/test_char.py``
       prints both from the report beside each Liberty and fails if they
       differ by more than 1.35 times. The ``arcs`` and ``logic`` checks on
       the mux, and on the flip-flop once it is characterised (pending as
       ``bosk:arcs:DFF_TGMS_X1/*``).
   * - R9
     - CI ran the block after the central cells only, but the block uses
       every row cell, and no cell's GDS is committed.
     - serious
     - Every layout, LEF and extraction comes first, which takes seconds,
       and then the block runs beside characterisation.
     - The order of ``make``, which the two-core CI run prints stage by
       stage, and the ``routed`` check. Pending as
       ``plan:budget:ci_two_cores`` and ``bosk:routed``.
   * - R10
     - The 0.42 um router grid forces Metal2 into transmission-gate
       latches. The review expected D and the master's internal node to
       cross a strap with one free track left, while the kit's dfrbp_1
       uses no Metal2.
     - serious
     - DFF_TGMS_X1 is sketched on the grid before ``place`` is final. Each
       cell reports its columns and Metal2 wires, and a test fails above
       the recorded count.
     - The stick diagram *DFF_TGMS_X1 stick diagram*
       (``doc/stick_dff_tgms_x1.rst``), and ``tests/test_cells.py``,
       which fails when a cell needs more columns or Metal2 wires than
       recorded. DFF_TGMS_X1's own count is pending as
       ``plan:cell:DFF_TGMS_X1``.
   * - r1
     - A plain TINV_X1 has about half the output width of the kit's
       einvn_2, so it could meet the 70% leakage row with no low-leakage
       measure at all.
     - minor
     - The leakage bench prints each ``_LL`` cell's ratio to its own plain
       cell beside the ratio to the kit cell.
     - The leakage bench's printout for every ``_LL`` cell. Pending as
       ``bosk:spec:leakage_*``.
   * - r2
     - The fixed 0.255 um end-contact offset is illegal at L = 0.20
       (0.075 um to the gate). Series gates on adjacent columns are legal
       only up to L = 0.30, and a strip break with end gates two columns
       apart leaves 0.15 um of Activ space.
     - minor
     - The offset is L/2 + 0.11 + 0.08. A longer gate takes a free column,
       and a break puts its end gates three columns apart.
     - ``tests/test_rules_geometry.py``, which checks the end-contact
       offset at L = 0.13 and 0.20, series gates on adjacent columns at
       L = 0.30 and a free column at L = 0.305, and the column rules in
       ``core/src/rules.hpp`` that ``core/src/place.cpp`` applies.
   * - r3
     - The plan said the block routes Metal1 on 0.42 um. The platform lays
       Metal1 tracks on 0.48 um and routes from Metal2, and a 0.16 um wire
       cannot enclose a Via1.
     - minor
     - Signal pins are Metal1 shapes of at least 0.21 x 0.29 um, and pin
       access is tested in the block.
     - ``tests/test_cells.py``, which checks every pin shape against
       0.21 x 0.29 um and the Metal1 area rule, and pin access in the
       block by the ``routed`` check, pending as ``bosk:routed``.

The sketch of DFF_TGMS_X1 that R10 asks for places the cell differently from
the case the review described. The input inverter shares its output
diffusion with the master transmission gate, so D and the master's input
stay on Metal1 and poly. The nets that need Metal2 in the sketch are the two
local clocks, one wire each, because each has gates on both sides of several
Metal1 straps. The sketch comes to 27 columns and two Metal2 wires. It has
not been drawn, extracted or simulated, so the recorded count for
DFF_TGMS_X1 is set when the cell is built.

Cases from the second review
----------------------------

A second review of the plan raised four cases. We ran the shortest simulation
that shows each one, at tt on schematics, and the study is in
``doc/second_review_study.rst``. Every case holds for the plan. The rule that
each case sets is written into ``doc/benches.rst`` or ``doc/budgets.rst``, and
a part that is not built yet keeps its case as a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 27 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The race bench judges only the shared rising edge. On the equally
       slow falling edge the second flip-flop's master opens while its slave
       still conducts, so the new value can reach Q half a cycle early. In
       the study no edge moved Q at tt, but with a long clock-bar inverter
       the slave storage node moved up to 35% of VDD on the falling edge and
       at most 2.5% on the rising edge.
     - The race bench runs through both slow edges for old values 0 and 1
       and reports the largest excursion of the second Q over the whole
       period.
     - ``plan:bench:race`` until the race bench and DFF_TGMS_X1 are built.
   * - 2
     - A disabled tri-state cell was measured with Z floating. The study
       read 33 pA floating against 56 pA with Z driven for TINV_X1, and a
       variant with long inner data devices read 52% of einvn_2 floating
       against 191% driven.
     - Each disabled state is measured with Z forced to 0 and to VDD, for
       our cell and the kit cell, counting current through Z, and the worst
       is taken.
     - ``plan:bench:leakage`` until the leakage bench and TINV_X1_LL are
       built.
   * - 3
     - The budgets add up to 60 minutes against the 50 they promise, since
       characterisation and the block flow need 30 minutes of wall time on
       two cores.
     - Characterisation and the block flow share 40 CPU-minutes, and the
       stages add up to 50 minutes.
     - ``doc/budgets.rst``, with this issue's stages timed on two cores;
       ``plan:budget:ci_two_cores`` for the stages not built yet.
   * - 4
     - One minimum tD-Q over both data edges can pass a cell whose slower
       edge is slower than the kit's. The kit's dfrbp_1 differs by 33 ps
       (9%) between rising and falling data at one point.
     - The minimum is taken over the offset for each data edge, each is
       divided by the kit cell's figure for the same edge, and the larger
       ratio is reported.
     - ``plan:bench:tdq`` until the tdq bench and the latches are built.

Findings of the review of the next pieces of work
-------------------------------------------------

Before the primitives, the mux and latch, the flip-flop and the double-height
work were handed out, one more review read the plan and the four work
descriptions. That review gave no severity. Its findings are added here as
each piece is built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The clock-bar fault shrank the inverter to the kit's least width. The
       schematic study had already run a weaker inverter (W 0.15 um,
       L 0.5 um) on the two-inverter flip-flop, and Q moved by under 0.02%
       against the 10% row, so the fault would pass at tt.
     - not graded
     - The fault starts at the least width and, where neither corner fails,
       weakens the inverter further by its gate length, sized by a sweep on
       the extracted cell at tt and ss. Its first lines state the size. The
       local clock scheme is chosen by its own figures first.
     - The ``faults`` check of ``signoff run`` on ``tgms_clock_bar_shrunk``,
       which must fail ``spec:race_tgms``. The document "Local clock study"
       chose two local inverters, and with them the sweep found no size that
       fails the row, so the fault stands as a listed miss in
       ``signoff/pending`` with its excursions.
   * - R12
     - The race figure read 0% when nothing was launched. If D of the first
       flip-flop changes too late, or its slave never switches on a slow
       edge, the second Q never sees new data and the row passes at both
       corners.
     - not graded
     - The race bench measures that the first Q reaches the new value before
       the falling edge, and computes ``race.q_error_pct`` from that
       measure, so a missing launch fails the run.
     - ``tests/test_race_bench.py``: a run with the launch removed fails.
   * - R13
     - The latch was allowed a weak keeper for its hold loop. A keeper
       conducts during a write, so the write is ratioed, and in this kit a
       long lv NMOS leaks more than a short one (at tt, 178.7 pA off at
       L 1.0 um against 16.2 pA at 0.13 um for W 0.74 um). One keeper would
       take about two thirds of DLAT_C2MOS_X1_LL's leakage allowance.
     - not graded
     - DLAT_C2MOS_X1 holds with a clocked C2MOS feedback stage, as
       sg13g2_dlhq_1 does. Its input stage conducts only while GATE is high
       and its feedback stage only while GATE is low.
     - ``tests/test_cells.py`` (the storage node has one stage on in each
       phase of GATE); the ``logic`` check of ``signoff run`` on
       DLAT_C2MOS_X1 at tt and ss. The leakage rows will cover the
       off current when the leakage bench is built; until then they stand in
       ``signoff/pending``.
   * - R15
     - Where ``abutment`` could not place a double-height cell, an OpenROAD
       placement check was to stand in. It reads only LEF abstracts, so an
       EBUF_X8 whose Activ ends 0.05 um from its side next to a cell with
       Activ 0.11 um inside would pass it with 0.16 um against Act.b 0.21 um.
     - not graded
     - The ``abutment`` check serves mixed heights. If it can't, the item
       stays open with a ``tool:`` reason and the kit's DRC deck on EBUF_X8
       abutted in both flips stands in.
     - The ``abutment`` check of ``signoff run`` with EBUF_X8 in the
       library. Its item ``rows_7.56um`` lays EBUF_X8 beside itself and
       beside single-height cells stacked two to a row, ours and the kit's,
       and passed with no violation on 31 junctions in 10 rows in the run
       of the commit that added EBUF_X8. No ``tool:`` row is needed. The
       core also keeps half of each layer's spacing from every cell edge
       (the document "PCell library", section "Geometry guarantee").
   * - R14
     - The primitives read a bare number as um, while the kit's ``Numeric``
       reads it in metres. So ``"1e-6"``, which is 1 um in SG13_dev, was
       refused as off the grid, and ``"0.5"`` drew 0.5 um where the kit
       would read 0.5 m.
     - not graded
     - Lengths are read as the kit's ``Numeric`` reads them, a number and an
       optional scale letter with further letters ignored, and a bare
       number is in metres.
     - ``tests/test_params.py``: ``"1e-6"`` draws 1 um, ``"0.74um"`` draws
       0.74 um, and ``"0.74"`` is refused with the parameter, the value read
       and the range.

Findings of the review of the routability, characterisation, views, block and low-leakage work
-----------------------------------------------------------------------------------------------

A review of the next pieces of work read the plan and their descriptions
before they were handed out. Its findings are added here as each piece is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Setup was the offset at which clock-to-Q grows by 10% over its
       value at a long offset. A transparent latch passes D before its
       closing edge, so its clock-to-Q is negative and falls with the
       offset. On the extracted DLAT_C2MOS_X1 at tt, clock-to-Q ran from
       -1818 ps at 2 ns to 219 ps at 0.13 ns while tD-Q stayed at 181.8 ps
       until 0.2 ns, so the rule put setup near 1.8 ns against a real
       0.155 ns, and ``arcs`` would find the latch undisturbed 30% short
       of it.
     - not graded
     - A latch's setup is the offset at which tD-Q has grown by 10% over
       its transparent value, or at which Q fails. Hold is taken from Q's
       disturbance after the closing edge.
     - ``char/sweep.py``, which char and the tdq bench share, and its test
       ``test_latch_setup_from_td_q_where_q_changes_before_the_edge`` in
       ``tests/test_sweep.py``, a latch sweep whose Q changes before the
       edge. The latch's setup search in ``char/sequential.py`` judges tD-Q
       from D's edge (``test_latch_setup_starts_from_data_and_flip_flop_from_clock``),
       and ``arcs`` passes for DLAT_C2MOS_X1 at tt and ss.
   * - R18
     - The Verilog test asked Icarus Verilog to give x on a setup
       violation. Icarus 13.0 under ``-gspecify`` prints "Timing checks
       are not supported", and a D edge 0.05 ns inside a 0.1 ns setup gave
       Q = 0, so the test could never pass. Path delays do work.
     - not graded
     - Path delays are compared under ``-gspecify``, the limits of each
       ``$setuphold`` are read from the written file and compared with the
       Liberty, and the x case stays as a listed miss naming the warning.
     - ``tests/test_write_verilog.py``: the edge delays simulated under
       Icarus, the limits read back against the Liberty, and the x case on
       a D edge inside the setup window as a strict xfail. The hand-written
       models have no notifier, so even a simulator that runs timing checks
       would only print the violation.
   * - R20
     - Characterisation of 20 cells at two corners, counted with 16
       constraint points, two data edges, setup and hold on 12 constrained
       pins and four search steps, came to about 6,900 search transients
       (25 CPU-minutes at 0.22 s each) and 5,900 table transients
       (10 CPU-minutes). That is 35 CPU-minutes before the block's 10 and
       before ``arcs`` simulates anything again, against 40 CPU-minutes
       for both. One transient of the extracted flip-flop took 0.2 s at a
       100 ps largest step and 3 to 6 s at 5 ps.
     - not graded
     - Each cell's transient time is measured at the step used, and a
       finer step is shown to move no figure by more than 1%. The stored
       value of a search is loaded with ``.ic``, so that a search transient
       holds one clock edge. The search steps are fixed from the measured
       time, the whole library's count and time with ``arcs`` is projected
       in the document "Budgets", and cuts come from how runs are made, never
       from table points, corners or cells.
     - The transient budget test of ``tests/test_char.py``, and the
       document "Budgets", sections "Measured", "Characterisation time",
       "Step check" and "Projection", with the step study of
       ``benches/study/char_step_check.py``. The step check and the
       projection miss their bounds and stand in ``signoff/pending`` as
       ``plan:char:step_check`` and ``plan:budget:char_projection``. The
       sequential searches of ``char/sequential.py`` load the stored value
       with ``.ic`` and take a fixed count of bisection steps from a bracket
       around the neighbouring grid point's result, and their transients
       are counted by the same budget test.

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 27 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - F1
     - OpenSTA adds Z's own capacitance to the net, while char indexed the
       Z tables on the external load, so TINV_X1's A to Z delay read up to
       37.6% high.
     - Z tables are indexed on total net capacitance.
     - ``tests/test_sta_three_state.py``
