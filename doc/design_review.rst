=============
Design review
=============

The architecture of sable-retarget went through one design review before design
work began. Its findings are listed in "Design review of the architecture" as
DR-1 to DR-11. This page is the project's own record of them. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it. The status column says whether the fix is in the tree now or
belongs to later work. A row marked for later work claims no coverage yet, and
its open items stand in ``signoff/pending``.

Findings of the design review
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28 10

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - DR-1
     - The block's shared tri-state bus has two drivers. Yosys's
       ``check -assert`` in the ORFS synthesis script stops on it, and ABC
       cannot map a behavioural rotator onto a library with no two-input
       gate. Without a routed block, sign-off's ``routed`` check fails.
     - high
     - The block is a structural netlist of library cells, given to ORFS
       through ``SYNTH_NETLIST_FILES``. Its enables come from primary inputs
       and the bus net is kept from repair.
     - the ``block`` stage of CI (``make block``) and sign-off's ``routed``
       check; ``test_block_uses_every_locked_cell`` in
       ``tests/test_block.py``
     - done
   * - DR-2
     - The rule reader stops at ``Act.d`` (0.122 um2, off any length grid),
       and float division makes on-grid values fail.
     - high
     - Kit values are converted once to integer nanometres. Only length rules
       are held to the 5 nm grid, area rules stay areas, and a length derived
       from an area is rounded up (``Act.d`` at 0.15 um needs 0.815 um).
     - unit tests in ``tests/test_tech.py``: one per kind of value, off-grid
       lengths, ``Act.d`` just under and at its area
     - done
   * - DR-3
     - Nothing ties shapes to the cell sides, so inv_1's Activ lands at
       x = 0. Abutted neighbours then break ``Cnt.b`` or ``Act.b``, and
       diffusions of different nets touch.
     - high
     - Every class keeps a side margin from ``S`` and to ``T``, half its
       spacing rule for a drawn layer. Rails, NWell and the PMOS pSD band run
       from side to side.
     - sign-off's ``abutment`` check. The template test
       ``tests/test_template.py`` checks the margin sums, and
       ``tests/test_cells.py`` checks the margins in every built cell and that
       inv_1 is 3 sites (1.44 um) wide.
     - done
   * - DR-4
     - NWell and pSD were fixed only in y. A one-site fill_1 then has NWell
       0.48 um wide, under ``NW.a`` (0.62 um), and P+ Activ near a side breaks
       ``NW.c`` in a cell standing alone.
     - high
     - The template fixes the NWell 0.24 um and the band 0.20 um past both
       sides.
     - sign-off's ``drc`` check on fill_1, and the template test, which works
       out ``NW.a`` and ``NW.c`` for a one-site cell from the template's
       numbers
     - done
   * - DR-5
     - The build wrote into the committed views, so ``[[rebuilt]]`` would
       compare a file with itself and could never fail.
     - high
     - The build writes only under ``build/``. ``[[rebuilt]]`` compares
       ``lef/`` with ``build/lef/``, and ``make views`` copies a fresh build
       over ``lef/`` on purpose. Liberty and Verilog pairs are not listed yet.
     - sign-off's ``rebuilt`` check, and the ``[[fault]]`` entry
       ``committed_lef``, whose patch widens the committed inv_1 LEF by one
       site and must fail ``rebuilt``
     - done
   * - DR-6
     - CP-SAT's parallel search and wall-clock limits give different
       equal-cost layouts on 2 and 8 cores, and a 5 nm move fails
       ``rebuilt``.
     - high
     - The wire-length stage runs CP-SAT with one worker, seed 1 and a
       limit of 30 s of deterministic time, and stops on any status but
       OPTIMAL. A second solve holds the cost at its optimum and minimises
       the sum of all positions. Every constraint is a difference of two
       positions, so exactly one layout of least cost has that least sum.
     - ``tests/test_wirelength.py`` builds mux2_1 with one and with eight
       workers and compares the two GDS files, checks that equal costs
       take the least positions, and that a deterministic limit of zero
       stops the run. ``tests/test_rebuild_lef.py`` builds inv_1 and the
       tap twice and compares the LEF text.
     - done
   * - DR-7
     - Characterisation does not fit CI. Searching the slowest side state at
       every table point makes mux4_1 alone about 53 core-minutes, some
       26 minutes of a 2-core CI run.
     - high
     - Choose the slowest side state once per arc from two table corners, run
       one batched ngspice process per table, and budget every stage on
       2 cores.
     - CI's stage timings on every landing. ``doc/characterisation.md``
       gives the core-minutes of the run that wrote the committed Liberty.
     - done. Each table is one ngspice process with one transient per
       point, after probes of every candidate state at two table corners.
   * - DR-8
     - Swapping only the A0 and A1 labels of mux2_1 gives a positive cycle,
       so the build fails and the fault is never caught by the check it aims
       at.
     - medium
     - The fault patch swaps the names in the source and in the settings
       together, so only the labels move. Every error path removes the output
       GDS.
     - ``[[fault]]`` entries ``mux2_1_swap_source``, ``mux2_1_swap_lvs``
       and ``mux2_1_swap_logic``
     - done, with a changed plan: see "The mux2_1 swap faults" below.
   * - DR-9
     - Sign-off does not simulate ``three_state_disable`` tables, so a factor
       of 2 or swapped edges there would pass unseen.
     - medium
     - The disable delay is the project's own measurement, defined in
       ``doc/characterisation.md`` and compared at one point with an RC
       estimate. The tri-state output capacitance gets an AC cross-check.
     - ``tests/test_char_crosscheck.py``, which also sets the inverter's
       table against a plain deck
     - done
   * - DR-10
     - A pin that covers only its track crossing can be 0.16 um wide, but a
       Via1 needs 0.21 by 0.29 um of Metal1. In inv_1 that landing would sit
       0.11 um from the A pad (``M1.b`` 0.18 um).
     - medium
     - Each pin holds a Via1 landing box centred on its track crossing, as a
       user constraint.
     - a unit test of the landing arcs in ``tests/test_user.py``, and
       ``tests/test_cells.py``, which checks in every built cell that each
       landing box sits on its crossing inside the pin's Metal1. In the
       routed block, ORFS's pin access finds an access point for all 204
       cell pins, and sign-off's ``routed`` check passes LVS.
     - done
   * - DR-11
     - A pin on Metal1 track k = 1 or k = 7 lies too close to the 0.44 um
       rail for ``M1.b`` and ``M1.e``. Only 5 of the 8 tracks can hold a pin.
     - medium
     - The template names the 5 pin tracks (k = 2 to 6), and the settings
       reader rejects k = 1 and k = 7.
     - ``tests/test_row.py`` with a pin on k = 1 and on k = 7, both of which
       must fail
     - done

Cases from a second review
==========================

A later issue on the architecture raised further cases. The table lists only the
cases that held. The issue gave no severities, so none are entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - No.
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Nothing kept GatPoly, Activ or the implants away from the top and
       bottom cell edges, where mirrored rows meet.
     - Fixed. The template's margins apply on all four sides to every class
       that is not shared, while rails, NWell and band have fixed edges. The
       band stops half of ``pSD.b`` short of the top edge, and the substrate
       tie's pSD has a top limit of 1.16 um.
     - sign-off's ``abutment`` check, which stacks mirrored rows, and the
       template test ``tests/test_template.py``. The case was shown by a run:
       with the top and bottom margins set to zero in a scratch copy, inv_1,
       fill_1 and the tap each passed ``drc`` alone, and ``abutment`` failed
       on ``Act.b``, ``Gat.d``, ``Cnt.f`` and ``pSD.a`` where mirrored rows
       meet. With the margins it passes.
   * - 2
     - The five further mission cells (inv_4, buf_2, mux2_2, mux4_1 and
       ebufn_2) are not in the locked cell list.
     - Open. Each stands as a ``mission:cells`` row in ``signoff/pending``
       until it is drawn, and its area goal is noted in
       ``signoff/sable8t.toml``. A cell goes into the configuration with its
       layout, because a listed cell with no layout keeps ``drc`` open, and
       then no planted fault can turn a ``drc`` item from pass to fail.
     - sign-off, once each cell is built
   * - 3
     - Balancing wire resistance cannot match the enable edges of a
       tri-state path.
     - Not built yet. The path-balance rule is to balance extracted delays
       with a stated maximum difference. The row ``mission:balance`` stands
       in ``signoff/pending``.
     - none yet
   * - 4
     - The LEF carries no antenna data.
     - Done for the cells. ``retarget/lef.py`` writes ANTENNAGATEAREA and
       ANTENNADIFFAREA for each signal pin. For inv_1 they come out as
       0.2418 and 0.6324 um2. The long-net routing case belongs to the block
       and stands as ``mission:antenna_net`` in ``signoff/pending``.
     - ``tests/test_lef.py`` compares both figures with the gate and drain
       areas of the shapes the test draws
   * - 5
     - Metal2 and Via1 are missing from the LEF's OBS.
     - Done. ``retarget/lef.py`` puts every Metal1, Via1 and Metal2 shape
       that is not a pin into OBS.
     - ``tests/test_lef.py`` checks the Via1 and Metal2 rectangles in OBS

Cases from the first compactor review
=====================================

New source cells, drawn apart from the project and run through the first
landed compactor, showed the cases below. They are DR-12 to DR-15 of "Design
review of the architecture". The sources that showed them were not handed
over, so each case has a source of the project's own in ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-12
     - Wide metal off the rails. A strap whose free edge longest-path
       placement pushes towards the left side becomes wider than M1.e's
       0.3 um, and the compactor gave such a strap only M1.b from its
       neighbours. The project's two-stage buffer
       (``buffer_two_stage.cif``), built with the compactor before this fix,
       has its output strap 0.73 um wide, 0.18 um from a 0.33 um VDD strap
       over a run of 1.2 um. The kit's deck does not report that pair,
       because it shields each wide part by its own metal edge and so misses
       two wide shapes facing each other, but it would report the same strap
       beside a narrow one.
     - high
     - Every maximal rectangle of a source polygon is held at most the width
       condition across its thinner source axis (arc kind ``narrow``),
       unless the shape is a rail or marked ``[[wide]]`` in the settings.
       Edges of wide shapes keep M1.e or M2.e from every edge of their
       layer in their shadow and a side margin of the rule less the layer's
       margin. The final check measures M1.e and M2.e with KLayout, as the
       deck does but unshielded, on the cell alone and beside copies of
       itself. M1.f and M2.f cannot apply in a 3.36 um row. The tap's straps
       went from 0.37 um to 0.30 um wide.
     - ``tests/test_wide.py``: maximal rectangles and thin axes, the narrow
       arcs, a strap held at 0.300 um (fits) and 0.305 um (positive cycle),
       the final check at widths 0.300 and 0.305 um, runs 1.000 and
       1.005 um in both orders, gaps 0.220 and 0.215 um, two wide shapes,
       and beside itself; ``wide_strap.cif``, a strap marked wide beside a
       long narrow strap, comes out 0.22 um from it. Since DR-16 the same
       source unmarked takes the wide state by itself and keeps 0.22 um too,
       and ``buffer_two_stage.cif`` builds with no wide part longer than
       1.0 um off the rails. The kit's main DRC deck, run on the
       buffer, the wide strap and both Z straps of DR-13 as this landing
       builds them, reported only LU.b, which a cell without its tap must
       show. That run is not part of CI.
   * - DR-13
     - Zero-length edges. The first x pass can put the two vertical edges at
       the ends of a horizontal edge at the same x. That edge then has no
       extent, falls out of every width scan, drifts in the y pass and can
       come back inverted, which closed a positive cycle on a legal Z
       strap. With the project's Z strap and its mirror image
       (``z_strap.cif``, ``z_strap_mirror.cif``) the compactor before this
       fix wrote polygons with edges of zero length. It did not close a
       cycle on them.
     - high
     - The order arcs between consecutive edges of one axis carry one grid
       step (5 nm) instead of zero, so no edge loses its extent. A strap
       that placement straightens keeps a 5 nm jog.
     - ``tests/test_edge_extent.py`` builds both Z straps and checks that
       every edge keeps at least 5 nm and its direction of travel; both
       cases fail on the code before the fix. ``tests/test_width.py`` checks
       the order arcs.
   * - DR-14
     - Source checks. A Cont with no Metal1 over it, and a gate poly that
       stops inside its Activ so that the channel is bypassed, were both
       written with exit status 0. A short to an unlabelled inner net was not
       seen at all, because the compactor knew no nets.
     - medium
     - Before compaction every Cont must lie wholly inside Metal1 and wholly
       inside Activ or GatPoly, every Via1 inside Metal1 and Metal2, and each
       gate must cut its Activ into two pieces. The source is then extracted
       with klayout.db and compared with the cell's schematic by KLayout's
       netlist comparer, as three-terminal devices without sizes, and the
       transistor table is compared with the schematic's devices. Each
       breach stops the run with exit status 1 and names the shape, net or
       device. ``doc/compactor.md`` says what the check leaves out.
     - ``tests/test_layout.py`` (cuts at the limit and one lambda past it,
       gates in both orientations), ``tests/test_netlist.py`` (a short from
       an inner net to Y, an open gate contact, a wrong device type, a
       missing device, swapped labels, settings entries on the wrong gates,
       missing and garbled schematics) and ``tests/test_cli.py`` (exit
       status and no GDS). All eight cut and gate cases were accepted by the
       compactor before this fix.
   * - DR-15
     - The device-width budget in ``doc/row.md`` said 1.055 um for one NMOS
       finger. A 0.95 um NMOS closed a positive cycle, because the gate's
       Gat.c end cap and the poly's side margin sit below the Activ.
     - medium
     - The guide derives both budgets from the rule values: 0.89 um for
       NMOS and 1.125 um for PMOS, whose end caps set no limit, so an
       inverter's widths add to at most 2.015 um.
     - ``tests/test_budget.py`` derives the budgets from the kit's rules and
       the template, compares them with the guide, builds each device at
       its budget and checks that 5 nm more closes the named cycle.
   * - 5
     - No test held the front relation where the path through the
       neighbouring polygon sums exactly to the spacing arc.
     - low
     - No change was needed. The arc is removed at equality and kept 5 nm
       short of it.
     - ``tests/test_solve.py`` and ``test_front_relation_at_equality`` in
       ``tests/test_spacing.py``

Cases found while building the wire-length stage
================================================

The wire-length stage (section 3.3 of "TECHMIG: A Layout Tool for Technology
Migration") moves edges within their slack after longest-path placement.
Running it on the project's cases showed the cases below, which longest-path
placement alone never reached.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - WL-1
     - Area under M1.d after the wire-length stage. The width generator
       gives no area arc to a polygon of twice its area rule or more,
       because a longest-path pass cannot halve it. The stage shortened
       the output strap of ``z_strap.cif`` to 0.062 um2 in the first y
       pass, and the next x pass closed a positive cycle through the area
       arc and the strap's narrow arc.
     - high
     - Before the stage, each slab run of such a polygon is held to the
       share of its least-position length that twice the rule needs, so it
       keeps twice its rule through the pass. The arcs are differences of
       two positions, so the tie-break stays unique.
     - ``tests/test_edge_extent.py`` builds both Z straps, which closed the
       cycle before the fix; ``tests/test_wirelength.py`` checks the floors
       of an L-shaped strap on paper and an L at exactly twice the rule and
       5 nm under it.
   * - WL-2
     - ``wide_strap.cif`` no longer tested M1.e as the kit measures it. Its
       two straps hung free of any device, so the stage pulled each one to
       its pin and their side-by-side run fell under the rule's 1.0 um.
       The 0.22 um gap still held.
     - low
     - The narrow strap now reaches N+ Activ below the NWell and has its
       pin on row 6, and the wide strap reaches P+ Activ in the NWell and
       has its pin on row 2, so the row fixes a run of 1.18 um. The
       unmarked copy of the case takes the same pins. The first form of the
       case stays in as ``wide_strap_free.cif``, whose straps keep 0.22 um
       over the 0.29 um run that the stage leaves them.
     - ``test_wide_strap_keeps_wide_space`` in ``tests/test_wide.py``,
       unchanged: gap 0.22 um, the strap wider than 0.3 um, the run over
       1.0 um. The kit's main DRC deck, run on the case as this landing
       builds it, reported only LU.b. ``test_free_straps_keep_wide_space``
       keeps the first form.
   * - WL-3
     - Area arc against the width condition. The area arc of a polygon that
       is not a rectangle held its thickest slab to the whole rule, as if
       the other slabs had no area. After the stage had shortened the
       output strap of tiehi, a Z of 0.133 um2, the arc asked 0.34 um of
       run where the strap's narrow arc allowed 0.30 um, and the third x
       pass closed a positive cycle.
     - high
     - The other slabs count at their width rule, so the thickest run makes
       up only the rest of the area. The final check still measures the
       true area of every polygon.
     - ``test_area_counts_other_runs`` (185 nm on paper, 180 nm falls short)
       and ``test_area_held_by_other_runs`` in ``tests/test_width.py``.
       The old arc gave 340 nm on the same strap.
   * - WL-4
     - Neck of a Z-shaped polygon. With the stage, tiehi's output strap came
       out with its two arms overlapping 5 nm across x and 50 nm across y.
       The scan finds no slab that holds both inner edges, and the kit's
       DRC measured M1.a corner to corner. The build exited 0.
     - high
     - Two edges of one polygon that face each other across a diagonal,
       with material between them and closer across than the width rule,
       get a width arc, as diagonal spacing pairs do.
     - ``test_neck_width`` (50 and 155 nm apart give the arc, 160 nm does
       not), ``test_notch_is_no_neck`` and ``test_neck_held_in_compaction``
       in ``tests/test_width.py``; sign-off's ``drc`` on tiehi
   * - WL-5
     - End cap at an inner corner. The stage drew the inner corner of an
       L-shaped Metal1 wire in einvn_1 to 0.02 um right of a contact. The
       enclosure arcs had been found on the source, where that wall lay
       outside the contact's window, so nothing held it. The kit's maximal
       deck reported M1.c1, and the build exited 0.
     - high
     - Each pass adds the enclosure walls that now face a cut to the arcs
       found on the source. The final check builds the arcs again, so it
       sees such a wall too.
     - ``test_wall_found_in_later_pass`` in ``tests/test_overlap.py``;
       sign-off's ``drc`` on einvn_1

Central cells and planted faults
================================

The seven central cells of use case 1 are built, and each passes ``drc``,
``abutment``, ``lvs``, ``pex``, ``lef``, ``original``, ``logic`` and its area
goal in ``signoff run``. Drawing them showed one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - CC-1
     - Metal2 end cap over Via1. The first mux2_1 passed the kit's main
       deck, but sign-off's ``drc`` also runs the maximal deck, which
       reported M2.c1 twice: the Metal2 jumper of the inner node ended
       5 nm past its Via1. The kit's DRC data has no key for M2.c1.
     - high
     - ``Metal2 Via1 M2.c1 ends`` in the rule table. A rule missing from
       the kit's DRC data is read from the kit's own DRC rule table, and a
       value there that is not a number stops the run.
     - ``tests/cases/via_end.cif``, an inverter whose output reaches its
       pin through a Metal2 jumper, and the rule table tests in
       ``tests/test_tech.py`` and ``tests/test_rules.py``

Two faults are planted in the compactor as deliberate test bug patches, each
with ``build = "make cells"`` in ``signoff/sable8t.toml``. In the ``faults``
check of ``signoff run`` on the landing that added this section, both were
caught, and every cell still built.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Patch
     - Caught by
   * - ``diagonal_shadow``
     - ``tests/faults/diagonal_shadow.patch`` drops every diagonal-shadow
       spacing arc
     - ``drc`` on einvn_1: Gat.b, twice, between the two parts of the
       split enable gate
   * - ``contact_enclosure``
     - ``tests/faults/contact_enclosure.patch`` halves the Cnt.c enclosure
       arcs to 0.035 um
     - ``drc`` on einvn_1: Cnt.c, 11 times

This answers the question that "Design review of the architecture" left open. Deleting the diagonal
arcs does break a rule in a real central cell. Before the wire-length stage
landed, the same patch stopped the build instead, because mux2_1 closed a
positive cycle in its x graph without the arcs. A crash is no catch, so that
run caught nothing.

The cells of use case 2 are not in the configuration until they are drawn.
Sign-off names a failing ``drc`` item by cell and rule
(``sable8t_einvn_1/Cnt.c``) and a passing one by cell alone. In a run made
while four central cells and the cells of use case 2 were listed without
layouts, ``drc`` stood open and the Cnt.c fault was reported as not caught,
although inv_1 and the tap failed Cnt.c under it. With every listed cell
drawn, the same fault was caught.

The mux2_1 swap faults
======================

The plan of DR-8 no longer holds as written. Since the compactor compares each
source with its schematic before it compacts, the patch that swaps A0 and A1 in
the source and the settings together stops the build with "source label A0
lies on the net that the schematic calls A1". No GDS is written, so sign-off's
``lvs`` and ``logic`` would see a missing layout, which is no catch. The
compactor's check is right and stays.

The swap is therefore planted twice:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - What is planted
     - Must fail
   * - ``mux2_1_swap_source``
     - ``tests/faults/mux2_1_swap.patch`` swaps the names in the source and
       the settings
     - ``make cells``, which must print the message above (the project's own
       check)
   * - ``mux2_1_swap_lvs``
     - ``tests/faults/swap_labels.py`` swaps the A0 and A1 label texts
       in the built GDS of mux2_1, geometry unchanged
     - ``lvs``
   * - ``mux2_1_swap_logic``
     - the same script
     - ``logic``


Cases from the review of the wide-metal states
==============================================

The narrow arcs of DR-12 refused legal sources. A pad or a tab that must
reach its pin's landing could not grow past 0.3 um across its thin axis. The
architecture now gives each Metal rectangle one of three states, and "Design
review of the architecture" lists the cases as DR-16 to DR-21. WM-1 was found
while testing them. The sources that showed the cases were not handed over,
so each case has a source of the project's own in ``tests/cases/``. Every
unmarked ``state_*`` case below stopped with exit status 2 on main at
bfee25b, the commit before this work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-16
     - Narrow arcs refuse legal sources. An inverter whose 6 by 6 lambda
       input pad must stretch 0.59 um across x to its landing on track 0
       (``state_pad_far.cif``), and an output strap whose small tab must
       reach a landing on track 0 (``state_strap_tab.cif``), stopped with
       exit status 2 through ``narrow M1.e`` and ``enclose landing``. The
       issue's second source was a transmission-gate mux2 input strap. The
       project's tab case is an inverter's output strap instead, because
       a mux2 input strap with its tab pointing at the landing would cross
       the other gate's strap. The same strap marked ``[[wide]]``
       (``state_strap_tab_wide.toml``) built on bfee25b, and builds now.
     - high
     - Each maximal Metal rectangle is narrow, short or wide, and a
       positive cycle through a state arc changes one rectangle's state
       before the pass is solved again ("Wide-metal states" in
       ``doc/compactor.md``). A source that no choice of states meets still
       exits 2. Both cases build with no state change, because the pad and
       the tab start short.
     - ``test_far_landing_reached`` and ``test_states_left`` in
       ``tests/test_states.py``; ``test_every_state_fails`` there and
       ``test_every_state_fails_exit`` in ``tests/test_cli.py`` on
       ``state_all_fail.cif``, two straps that must both be wide with their
       landings 0.48 um apart
   * - DR-17
     - A wide shape kept only the Metal1 side margin. Beside its mirror
       image it would face the mirrored wide shape 0.18 um away.
     - high
     - Edges on a side of a wide rectangle keep the wide rule less the
       layer's margin (0.13 um on Metal1, 0.135 um on Metal2) from each
       cell side. While writing the test, the compactor's own final check
       and the kit-deck test both turned out to place the mirror image only
       on the cell's right. A wide shape near the left side was never
       measured against its mirror. Both now place the mirror image on the
       left as well.
     - ``test_wide_shape_keeps_side_margin`` on ``state_side_wide.cif``
       (the margin arc is 130 nm), ``test_wide_rectangle_margin``,
       ``test_check_right_of_its_mirror_image`` in ``tests/test_wide.py``
       (110 nm clean, 105 nm two errors), and
       ``test_clean_alone_failing_right_of_its_mirror_image`` in
       ``tests/test_kitdrc.py``
   * - DR-18
     - A short pad bounded only along one axis could be stretched along
       the other in the next pass.
     - high
     - A short rectangle has one arc in each graph.
     - ``test_short_arcs_on_both_axes``; ``state_side_wide.cif`` goes
       narrow to short in the first x pass and, held under 1.0 um, short to
       wide in the first y pass (``test_short_pad_goes_wide_in_other_pass``)
   * - DR-19
     - A pad drawn longer than 1.0 um could go straight to wide, and with
       two state arcs on one cycle the first found changed.
     - medium
     - The other no-cost state comes before wide, and the rectangle to
       change is the lowest, then leftmost, in the source.
     - ``test_state_order``, ``test_choose_lowest_then_leftmost`` and
       ``test_choose_no_cost_state_first`` with the arcs in both orders;
       ``state_pad_long.cif`` ends short; ``state_two_pads.cif`` and its
       copy with the two pads' records swapped give the same layout, in
       which the lower pad goes short
   * - DR-20
     - Two pads whose common run cannot pass 1.0 um were given the wide
       space. ``state_pads_close.cif`` with its strap B marked wide
       (``state_pads_close_marked.toml``) stopped on bfee25b through
       ``space M1.e`` 220 nm, 20 nm more than the landings leave.
     - medium
     - A pair keeps the plain space when a state arc holds either edge's
       length at or under 1.0 um. A strap's end that faces a rail now keeps
       M1.b, as the deck asks, where it used to keep M1.e.
     - ``test_wide_space_by_run``, ``test_rail_inner_edge_space`` and
       ``test_pads_closer_than_wide_space`` (strap B goes wide and comes
       out 0.18 um from pad Y, where the landings leave at most 0.20 um);
       ``test_rail_spaces`` in
       ``tests/test_arc_counts.py``
   * - DR-21
     - Rounds that did not settle. tielo still moved edges in its third
       and last round. With the round loop changed to stop only after a
       quiet round, tielo swapped between two layouts 5 nm apart in every
       round and never stopped.
     - medium
     - Rounds go on until one moves no edge and changes no state, up to
       two rounds per rectangle that can change, plus two. Reaching the
       limit exits 3 and leaves no GDS. Once the present positions meet
       every arc and area rule, a pass takes new positions only when they
       lower the wire cost of both axes together. tielo now settles in two
       rounds.
     - ``tests/test_rounds.py``: inv_1 and tielo settle after one round
       that moves, tiehi after two; the limit; ``--rounds 1`` exits 3 and
       leaves no GDS or LEF; the keep-or-move rule at equal, higher and
       lower cost and with a broken arc
   * - WM-1
     - Every built case measured with the kit's deck. The compactor's own
       check is stricter than the deck, which misses two wide shapes that
       face each other, so the kit's own measure was not yet in the tests.
     - low
     - ``tests/kitdrc.py`` runs the kit's DRC runner on the Metal1 and
       Metal-n tables, with each case alone, beside itself and beside its
       mirror image on both sides, and maps each M1.e and M2.e error back
       to its case. It fails when the runner is missing, exits badly, or
       writes no report or a report without the two rules.
     - ``test_kit_wide_rules`` in ``tests/test_states.py`` on every built
       case; ``tests/test_kitdrc.py`` at the limits of width and run on
       both layers


Messages that point into the source, and cases from a mutation draw
===================================================================

A user who draws a new source learns what is wrong from ``retarget``'s
messages alone. SM-1 and SM-2 are messages that could not be acted on without
reading the compactor's code, seen with main at bfee25b. MD-1 to MD-6 come from
a mutation draw on the same commit (seed 20261220): sixteen one-line mutants
of ``retarget/`` and ``char/``, of which five passed every stage. Each survivor
changed behaviour on an input that no test held. The issue gave the severities
of SM-1 and SM-2. Those of MD-1 to MD-6 are set here by what a user would meet.
Each case has its own input in ``tests/cases/`` or in the test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - SM-1
     - A positive cycle named its edges by internal polygon numbers, such as
       ``Metal15.left2``, which a user cannot find in the source.
     - medium
     - Each edge is named by layer, side and its position in the source in
       lambda, for example ``Activ top edge at y 30, x 4 to 20``. The
       position is kept from the merged source, so a cycle found after
       edges have moved still points into the CIF. The final-layout check
       and the off-grid and unreached-node messages use the same names. The
       README shows the message of ``positive_cycle.toml``.
     - ``test_positive_cycle_edges_lie_in_source`` in ``tests/test_cli.py``
       reads every edge named in the message and probes the merged source
       layer 2 nm each side of it, three times along its span;
       ``test_positive_cycle_exit`` holds one whole line
   * - SM-2
     - A CIF polygon whose outline crosses itself (a Z strap drawn as one
       outline) was merged into two arms that meet only at a corner, and
       the netlist check then reported an unlabelled net that joins
       nothing.
     - medium
     - The source reader refuses an outline that crosses or touches
       itself, with exit status 1, naming the file, the CIF line of the
       polygon and the point in lambda. A vertex on another edge or
       vertex, collinear edges that overlap and an edge that folds back on
       the one before count as touching. Repeated points are dropped first.
     - ``cif_outline_crossing.cif`` (crosses at (16, 14), and its polygon
       spans two lines), ``cif_outline_corner.cif`` (touches at (16, 14))
       and ``cif_outline_legal.cif`` (the same Z drawn legally) in
       ``tests/test_source.py``, with five more bad and eight legal outlines
       there; ``three_straps_crossing.toml`` exits 1 in
       ``tests/test_cli.py``
   * - MD-1
     - ``name_devices`` with its gate count test weakened from ``!= 1`` to
       ``> 1`` survived. A settings entry on no gate then crashed with an
       IndexError. The command does not reach this path with the present
       source checks, because ``layout.build`` refuses such an entry first
       ("is not inside one gate").
     - low
     - No product change. The message is held by a test.
     - ``test_entry_on_no_gate_fails`` in ``tests/test_netlist.py`` moves
       MN1 of the buffer onto its drain and expects "transistor MN1 of the
       settings lies on no source gate"
   * - MD-2
     - The wire-length stage's upper bound for a node with no path to T,
       with ``max`` changed to ``min``, survived, because no cell has such a
       node. The stage then reported MODEL_INVALID on a feasible graph.
     - low
     - No product change.
     - ``test_node_without_path_to_sink`` in ``tests/test_wirelength.py``:
       S->a 10, a->T 0, T->a -20, S->T 100, T->S -100 and S->e 10 place a
       at 80 and e at 10
   * - MD-3
     - The final area check with ``<`` changed to ``<=`` survived, because
       no polygon ends exactly at its area rule.
     - low
     - No product change.
     - ``test_final_area_check_at_the_rule`` in ``tests/test_width.py``: a
       Metal1 box of 300 by 300 nm (exactly M1.d) passes, and one of 300 by
       295 nm fails
   * - MD-4
     - The notch probe for spans that only touch, with ``>=`` changed to
       ``>``, survived. Layouts did not change, but the probe left the line
       where the spans touch, two width arcs of inv_1 were dropped, and the
       reports of six cells changed.
     - low
     - No product change.
     - ``test_probe_of_touching_spans`` in ``tests/test_spacing.py`` with
       the far box above and below the near one; ``test_inv_1_report_counts``
       in ``tests/test_arc_counts.py`` holds the arc counts of every pass of
       inv_1
   * - MD-5
     - Halving the enable deck's release time survived, and einvn_1's
       Liberty moved by up to 2.3 % in one entry. No test fixed when the
       output pull is let go before the enable edge.
     - medium
     - The characterisation guide now gives both times: the pull is held at
       1 S until 40 ps before the enable edge and is off 20 ps before it.
     - ``test_deck_enable_release_times`` in ``tests/test_char.py`` reads
       both times from ``doc/characterisation.md`` and from the deck's pull
       source, for both output edges
   * - MD-6
     - ``make pytest`` on a clean build failed (1 failed, 3 errors) until
       the Liberty was built, because the target did not depend on what its
       tests read.
     - medium
     - ``pytest`` depends on ``build/lib.stamp``, which brings in the cells
       and their extraction.
     - ``test_pytest_needs_the_build`` in ``tests/test_make.py`` reads the
       prerequisites from make's database

Cases from the first routed block
=================================

Running ORFS on the block with the library's own platform showed the cases
below. Each was seen in a run of ``make block``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - RB-1
     - Timing-driven placement, ``repair_design`` and clock tree synthesis
       stop with "no buffers found" (``RSZ-0022``, ``RSZ-0110``), because the
       library has no buffer cell until ``buf_2``.
     - high
     - Timing-driven placement and the repair after global routing are off.
       Hooks replace ``repair_design`` with a count of slew and capacitance
       violations that stops the flow on any, and clock tree synthesis with a
       check that every clock is virtual.
     - ``tests/test_block_hooks.py`` runs both hooks in OpenROAD, just under
       and just past each Liberty limit and with clocks in both orders
   * - RB-2
     - Bus drivers marked do not touch before the power grid are left out of
       ``global_connect`` (``ODB-0383``), so their rails would float.
     - high
     - The bus nets are marked before the floorplan, the drivers only after
       the power grid.
     - sign-off's ``routed`` check, whose LVS compares every transistor's
       body and source with the database's nets
   * - RB-3
     - A core corner at y = 17.64 um, a multiple of the Metal1 pitch, was
       moved to 20.16 um (``IFP-0028``) and one row was lost.
     - low
     - The core corner is a multiple of the site, 0.48 by 3.36 um.
     - ``test_site_and_core_follow_the_row`` in ``tests/test_block.py``
   * - RB-4
     - ``tapcell -distance 20`` fills only every other row, with taps 40 um
       apart, so a device could lie 20 um and a row away from a tie, past
       ``LU.a``. The block's first layout happened to pass.
     - medium
     - ``tapcell -distance 15``, which keeps every device within about
       15.4 um of a tie.
     - ``test_tap_distance_keeps_latchup_rules`` in ``tests/test_block.py``
   * - RB-5
     - The flow finds the KLayout layer map only under its own
       ``platforms/`` folder, so the GDS merge of a platform elsewhere stops
       on a missing ``sg13g2.map``.
     - medium
     - The platform copy names the copied layer map by its absolute path.
     - ``test_platform_layer_map_is_the_copy`` in ``tests/test_block.py``
   * - RB-6
     - OpenROAD 26Q2 crashes (signal 11 in ``CheckFanouts``) when a script
       counts fanout violations and no fanout limit is set.
     - low
     - The design check counts slew and capacitance only. The SDC sets no
       fanout limit.
     - none. The crash is in OpenROAD.

Cases from the fourth review
============================

The review of the routed block, the wide-metal states and the source messages
found the cases below, each seen with main at 90bb17b. FR-3 to FR-5 come from a
mutation draw on that commit (seed 20261221): eighteen one-line mutants of
``retarget/``, ``char/`` and ``block/``. One passed every stage, and one was
caught only by sign-off's rebuild comparison. FR-5 is a test that failed on a
fresh clone. The issue gave the severities. Each
case has its own input in ``tests/cases/`` or in the test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test that covers it
   * - FR-1
     - The block's clock check called a clock virtual when it had no
       source. ``create_clock`` on a port that does not exist only warns
       (``STA-0366``) and leaves a clock with no source, so a block whose SDC
       named its clock port wrongly was passed as clockless and routed with
       no tree.
     - high
     - The check also reads the block's own SDC (``SDC_FILE``) in a safe Tcl
       interpreter and stops on any clock given a port or pin, any generated
       clock, an SDC it cannot find or read to the end, and clocks in STA
       that are not exactly the SDC's virtual clocks. The SDC that the CTS
       stage loads was written by OpenSTA, in which the mistyped clock is
       already virtual. ``block/config.mk`` sets ``KEEP_VARS`` so that the
       CTS stage still has ``SDC_FILE``.
     - ``tests/test_block_hooks.py`` in OpenROAD: a clock on a real port, on a
       mistyped port and only the virtual clock, two clocks in both orders, a
       generated clock, and an unset, missing or garbled SDC
   * - FR-2
     - The round limit did not bound the descent. A source with no
       changeable rectangle has a limit of two rounds, but under the
       keep-or-move rule its positions can still descend after that.
       ``tests/cases/descent_rounds.cif`` stopped with exit status 3 in
       round 2 although it settles in round 4.
     - medium
     - A descent, a round that changes no state and ends at a wire cost
       below every earlier round, does not count against the limit. The
       cost is a whole number of micro-ohm and never negative, so the
       descents are bounded. ``--rounds N`` counts every round.
     - ``test_descent_builds``, which also runs the kit's whole deck on the
       result, ``test_descent_under_a_lowered_limit`` (3 and 4 rounds) and
       ``test_descent_is_a_new_low`` (costs in both orders) in
       ``tests/test_rounds.py``
   * - FR-3
     - The pass record's count of moved edges survived ``moved -= 1``,
       because no test read a count that is not zero.
     - low
     - none needed in the product
     - ``test_record_counts_moved_edges`` in ``tests/test_wirelength.py``,
       one Metal1 box whose x pass moves both edges
   * - FR-4
     - The load's C·VDD² subtracted on the falling output instead of the
       rising one passed pytest, ``liberty`` and ``arcs``, so a committed
       Liberty rebuilt with the fault would pass.
     - medium
     - none needed in the product
     - ``test_inverter_energy_against_estimate`` in
       ``tests/test_char_crosscheck.py`` runs ``char/``'s own measurement of
       inv_1 at 0.3 pF and compares each edge with an estimate from the
       device sizes; the fault puts both edges about 430 fJ off
   * - FR-5
     - ``test_signoff_needs_the_block`` read the first line that ``make -pn``
       prints for the block's target. With the block out of date, that line
       is a target variable (``.SHELLSTATUS := 0``), so the test failed on a
       fresh clone before ``make block``.
     - low
     - The test reads the one rule line, skipping target variables and
       entries that make marks as not a target.
     - ``test_block_rule_on_a_fresh_checkout`` and
       ``test_prerequisites_of_no_rule`` in ``tests/test_make.py``
   * - FR-6
     - Box and label errors of the source reader named a position but no
       CIF line, while outline errors named both.
     - low
     - Every source error names the file and the CIF line, the End's line
       for a source with no symbol or no shapes.
     - ``test_bad_source_fails`` in ``tests/test_source.py``, with a box and
       a label off the lambda grid among its cases
