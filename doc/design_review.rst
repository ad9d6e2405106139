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
     - the ORFS run in CI and sign-off's ``routed`` check
     - later. The block is not built.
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
     - The wire-length stage, not built yet, is to run CP-SAT with one
       worker, a fixed seed, a limit in deterministic time and a second
       objective that breaks ties. The compactor now solves only by longest
       path, so a test with 1 and 8 workers does not apply yet.
     - ``tests/test_rebuild_lef.py`` builds inv_1 and the tap twice and
       compares the LEF text. The 1- and 8-worker test comes with the
       wire-length stage.
     - later
   * - DR-7
     - Characterisation does not fit CI. Searching the slowest side state at
       every table point makes mux4_1 alone about 53 core-minutes, some
       26 minutes of a 2-core CI run.
     - high
     - Choose the slowest side state once per arc from two table corners, run
       one batched ngspice process per table, and budget every stage on
       2 cores.
     - CI's stage timings on every landing
     - later. Characterisation is not built.
   * - DR-8
     - Swapping only the A0 and A1 labels of mux2_1 gives a positive cycle,
       so the build fails and the fault is never caught by the check it aims
       at.
     - medium
     - The fault patch swaps the names in the source and in the settings
       together, so only the labels move. Every error path removes the output
       GDS.
     - ``[[fault]]`` entries for ``lvs`` and ``logic``
     - later. mux2_1 is not drawn.
   * - DR-9
     - Sign-off does not simulate ``three_state_disable`` tables, so a factor
       of 2 or swapped edges there would pass unseen.
     - medium
     - The disable delay is the project's own measurement, defined in
       ``doc/characterisation.md`` and compared at one point with an RC
       estimate. The tri-state output capacitance gets an AC cross-check.
     - unit tests of both cross-checks
     - later
   * - DR-10
     - A pin that covers only its track crossing can be 0.16 um wide, but a
       Via1 needs 0.21 by 0.29 um of Metal1. In inv_1 that landing would sit
       0.11 um from the A pad (``M1.b`` 0.18 um).
     - medium
     - Each pin holds a Via1 landing box centred on its track crossing, as a
       user constraint.
     - a unit test of the landing arcs in ``tests/test_user.py``, and
       ``tests/test_cells.py``, which checks in every built cell that each
       landing box sits on its crossing inside the pin's Metal1. Routing every
       pin in the block is later work.
     - done. The routed block is later work.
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
     - Open. They are listed in ``signoff/sable8t.toml`` with their ports and
       area goals, and they stand as rows in ``signoff/pending`` until they
       are built.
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
