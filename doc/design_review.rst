Design review
=============

This table keeps the findings against the library plan, each with its severity, its fix and the test or run that covers it. The first set hunted three kinds of failure in the plan: ordinary operation, limits and mode changes, and budgets. The second set of four cases was found by reading the plan and its specification. Where the covering test or run does not exist yet, the row says so and the item stands in signoff/pending.

First findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A pass-gate shifter core sinks its pull-down current through the driver of A. Driven by sg13g2_inv_1, XB took 3.38 ns to fall at the slow corner (1.59 ns from an ideal ramp) and 8.8 ns at the skew corner (1.00 ns), and one sizing never flipped. Liberty from an ideal ramp cannot show this.
     - breaks use
     - The LSUP core takes A on gates only. Its complement comes from an sg13_lv inverter on VDD12 inside a VDD12 island.
     - Flip bench ``lsup_x1_timing`` at slow, cold and skew, driven by sg13g2_inv_1, in ``signoff run signoff/nuxio.toml``.
   * - 2
     - No single threshold lets LSDN_X1 receive both levels. With a first stage on VDD12 the switching point lay between 0.52 and 0.76 V over the corners, so a 3.3 V low of 0.8 V read as high, while 1.2 V signalling needs a threshold below 0.70 V.
     - breaks 3.3 V receive
     - LSDN_X1 has a SEL33 pin in the 3.3 V domain that selects a stage on VDD33 or a stage on VDD12 and gates the other off.
     - Receiver bench ``lsdn_x1_receiver`` (nuxio/receiver.py) in both modes at all eight corners, rows ``lsdn_x1_threshold_33`` and ``lsdn_x1_threshold_12``. ``signoff run`` on commit 7debaa5 gave 0.399 to 0.438 of VDD33 and 0.483 to 0.560 of VDD12 on the extracted LSDN_X1.
   * - 3
     - The flip corner of the plan was not the hardest. With 0.52 um pull-downs the core flipped in 55 ns at sf, -40 C, 3.6 V and never at ss, -40 C, 3.6 V. Leakage had been taken at -40 C, where it is 10 fA per micron against 210 pA at 125 C.
     - degrades flip and leakage figures
     - The cold corner (ss, -40 C, 1.08 V, 3.6 V) joins the flip and core-off benches, leakage is taken at ff and 125 C, and the flip limit lies between the worst nominal flip and the half-width flip.
     - The corners stand in signoff/nuxio.limits.toml. The flip bench ``lsup_x1_timing``, the leakage bench at fast and the fault ``lsup_half_width`` run in ``signoff run``. The project's flip row between the nominal and the half-width flip is not set yet (pending ``checks:flip_row_project``).
   * - 4
     - The overstress check could pass a broken pin-domain entry. In LSDN_X1 the 3.3 V level enters only through A, so if A were read as 1.2 V (a default or a garbled entry) an sg13_lv input NMOS would pass with 3.6 V on its gate.
     - breaks overstress protection
     - Every port carries a numeric highest voltage apart from its Liberty domain. A missing port value or a net left unresolved by the propagation fails the check.
     - tests/test_overstress.py, with a garbled and a missing entry, and the fault ``lsdn_lv_input``, which turns MN6 (gate A, up to 3.6 V) into sg13_lv_nmos in LSDN_X1's schematic and layout. ``signoff run`` on commit 7debaa5 plants it, and the overstress check refuses it ("sg13_lv_nmos gate").
   * - 5
     - Isolation built on a running shifter core drew crossover current with the core off. At VDD12 = 0 V and A = 0.7 V it drew 8.2 uA from VDD33 at ff, -40 C and 2.1 uA at ss, 125 C.
     - degrades the core-off figure
     - ISOLO and ISOHI are 3.3 V clamps whose A stack is cut by the control, and LSUPEN cuts both pull-down paths.
     - Core-off bench ``isolo_x1_coreoff`` (nuxio/coreoff.py) at all eight corners, rows ``isolo_x1_held`` and ``isolo_x1_coreoff_current``, with A swept from 0 to 3.6 V. ``signoff run`` on commit 7debaa5 gave at most 0.42 nA (fast) and a held error below 1e-6 of VDD33, and the fault ``isolo_swap`` (A and ISO exchanged) fails the held row at every corner. LSUPEN_X1 and ISOHI_X1 join the bench when they are drawn (pending).
   * - 6
     - A horizontal Metal2 VDD12 rail cuts every vertical Metal2 track. A Via1 on track 1 (y = 0.42 um) needs a Metal2 pad up to 0.52 um, which leaves 0.17 um to a rail at 0.69 um against 0.21 um for M2.b.
     - may break routing
     - VDD12 enters a cell on a vertical Metal2 pin with a Via2 and a Metal3 landing on track 6, where the block draws a Metal3 rail.
     - The LEF writer demands two Via1 access points on every Metal1 signal pin, off the VDD12 column (tests/test_lef.py). The central block (block/central.v, 37 instances, eight LSUP_X1 lanes and eight LSDN_X1 with their VDD12 pins) routes on Metal2 to Metal4 over the Metal3 VDD12 rails with no detailed-route violation in ``make block``, and passes the check routed (DRC and LVS) in ``signoff run signoff/nuxio.toml`` on commit cb0964a.
   * - 7
     - The energy reference was off by a factor of 3.3 and the goal lay below the floor. The probe integrated current, not current times voltage: the kit's sg13g2_LevelUp draws 391 fJ per transition from 3.3 V at 10 fF (typical), not 119 fJ.
     - degrades a figure and its comparison
     - Energy is the integral of current times supply voltage, per supply pin, with the kit's LevelUp and inverter in the same bench.
     - Energy bench, with one point against a hand calculation of C V^2. Not built yet (pending ``checks:energy``).
   * - 8
     - The flow's defaults insert and remove buffers across domains. Timing-driven placement removes the lanes' BUF_X2, and port buffering puts a 3.3 V buffer on 1.2 V ports, whose hv inverter trips at 1.45 to 1.55 V and never reads a 1.2 V high.
     - breaks the block
     - Port buffering and timing-driven buffer removal are off, every lane instance is dont_touch, and Liberty marks shifters and clamps.
     - block/flow.tcl marks every netlist instance dont_touch and runs neither port buffering nor a timing-driven step. nuxio/blocknetlist.py holds the routed netlist to block/central.v in ``make block``, and tests/test_blocknetlist.py fails it on a dropped instance and on an INV_X1 pair inserted on a port. The eight-lane block (block/lanes.v), with its BUF_X2, is not built (pending ``block:lanes``).
   * - 9
     - The pull-up lane had the wrong sense. ISOHI(PUEN, ISO) gives PU_N = 1 for PUEN = 1, so the pull-up is off when it is asked for.
     - breaks the block's function
     - PU_N = !(PUEN & !ISO), from LSUPEN (EN_N = ISO) and INV_X4.
     - Block function bench over every vector with ISO at 0 and 1. Not built yet (pending ``checks:block_function``).
   * - 10
     - CI could not end within 60 minutes on 2 cores. The stage budgets added up to 58 minutes on 8 cores, so 100 minutes on 2.
     - blocks CI
     - Stage budgets with a time-out each, faults that rebuild only their own cell, and stage times measured on every change of the flow. The total was first cut to 37 minutes and then to 20 (case R4).
     - doc/ci_budget.md, with the run that made each time. The .ci/run stages have their own time-outs.
   * - 11
     - Every rule case would fail on density markers. run_drc.py with its defaults reported 9 global density rules on a single cell, each marker covering the whole layout.
     - blocks CI
     - The rule cases run with the density rules off.
     - tests/test_rule_cases.py, one run_drc.py run with ``--no_density``.

Second findings
---------------

The four cases were found by reading the plan. R4 follows from the stage budgets by arithmetic. R1 to R3 were each checked with the shortest simulation that would show them, on INV_X1 as extracted by ``signoff extract``: the sg13_hv inverter is the gate that a floating shifter output drives, and the receiver's input stages are sg13_hv inverters of the same kind. The figures come from ``make review`` (``signoff extract`` of INV_X1, then ``python3 -m nuxio.review``) on commit 1dafcba. ``make review`` on commit ea8c503, whose INV_X1 has a 0.96 um PMOS in place of 1.12 um, gave a crossover peak of 77 to 135 uA, a lowest switching point of 0.458 of VDD12 and 0.385 of VDD33 at fs_cold (0.467 and 0.392 at fast_cold), and a rise of 1128 ps at cold against 827 ps at slow, so R1 to R3 still hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the core off, a floating shifter output drives ungated lane gates and the LSDN VDD33 stages. As its input was swept across the rail, INV_X1 drew a peak of 85 uA from VDD33 at typ, 100 uA at cold, 124 uA at skew, 106 uA at fast and 147 uA at fast_cold. The isolated outputs still hold and every per-cell row passes while the always-on supply feeds hundreds of microamps.
     - degrades the core-off figure
     - TXD, OE and SEL33 are to be shifted by enable-gated shifters (EN_N = ISO) in the lanes, with the plain LSUP cells kept for an always-powered test path. A whole-block row limits the VDD33 current to 1 uA with VDD12 = 0 V and ISO = 1 at every corner.
     - Row ``block_coreoff_current`` in signoff/nuxio.limits.toml. The lanes and their core-off bench are not built yet, and the central block, which stands in, fails the row (pending ``nuxio:spec:block_coreoff_current``).
   * - R2
     - The only skewed corner was sf, which raises an inverter's threshold. The fs skew lowers it and stood in no row. INV_X1's switching point fell to 0.460 of VDD12 and 0.395 of VDD33 at fs, -40 C, below the lowest of the six corners of the plan (0.470 and 0.406, at fast_cold).
     - may break the receive window
     - Corners fs_cold and fs_hot (fs, VDD12 = 1.08 V, VDD33 = 3.00 V, at -40 C and 125 C) join the corner table, so both threshold rows hold there too.
     - Rows ``lsdn_x1_threshold_33`` and ``lsdn_x1_threshold_12`` at every corner, fs_cold and fs_hot included. On commit 7debaa5 the lowest share of VDD33 lay at fs_cold (0.399), as this finding foresaw, and the lowest share of VDD12 there as well (0.483).
   * - R3
     - The 1.2 V receive delay was limited at the slow corner (125 C) only, but a thick-oxide stage on 1.08 V is slower when cold. INV_X1 on 1.08 V into 10 fF rose in 984 ps at cold (-40 C) against 719 ps at slow (125 C). Its fall was faster when cold (261 ps against 366 ps).
     - may break 1.2 V receive timing
     - The 0.8 ns limit of the 1.2 V mode holds at slow, cold, skew and fs_cold, for both edges.
     - Row ``lsdn_x1_delay_12`` of the timing bench ``lsdn_x1_timing``. On commit 7debaa5 the slowest 1.2 V-mode edge was the fall at cold (0.639 ns), then the rise at slow (0.638 ns), against 0.8 ns. A drawing with four stack pairs had taken 0.809 ns at cold.
   * - R4
     - The stage budgets added up to 37 minutes on 8 cores. At two to three times slower on 2 cores that is 74 to 111 minutes, against 60.
     - blocks CI once the library is complete
     - The total on 8 cores is held to 20 minutes, with a budget per stage, by cutting repeated simulation and rebuilds. Every check, corner and fault stays.
     - doc/ci_budget.md records each stage on 8 cores and under ``taskset -c 0,1``. The total can be judged only once every cell, fault and the block run in CI (pending ``budget:ci_total``).

Row template findings
---------------------

The row template was changed so that the NWell band (0.44 um) and ThickGateOx (0.19 um) reach past the side edges of every cell. Findings 12 to 16 were found by reading that change against the rule table. Finding 17 comes from a schematic probe of the shifter core, run when the contention-reduced core was offered for the LSUP_X1 sizing study. Finding T1 turned up while INV_X1 was redrawn on the new template, and its fix changes the template.

That fix was then checked by a separate review, given only the requirements and the plan, which hunted failing cases at side edges, across flipped rows and at row ends with DRC runs of its own on small GDS files. Its findings are T2 to T5 and T7. Its runs also confirmed the failing cases of findings 14 and 15 and found no failure for abutted INV_X1, TAP and fillers in either orientation, for identical rows flipped about VSS and VDD33, or for the side row ends. T6 turned up in the first run of the diagonal placements of tests/test_draw.py.

The figures of the covering runs come from ``signoff run signoff/nuxio.toml -v`` and ``make test`` on commit cacf5e5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A lone FILL1 breaks TGO.f. With ThickGateOx drawn edge to edge its oxide is 0.48 um wide against 0.86 um, and a 0.09 um overhang still leaves 0.66 um.
     - breaks the filler
     - ThickGateOx reaches (TGO.f less one site) / 2 = 0.19 um past each side edge, so FILL1 holds exactly 0.86 um.
     - ``signoff`` drc passes FILL1 alone. tests/test_draw.py runs the kit's deck on a lone FILL1 (no marker) and on a FILL1 with its oxide cut back to the edges (TGO.f only).
   * - 13
     - INV_X1 does not fit three sites if every Activ keeps 0.18 um from a side edge. The sg13_hv NMOS with L = 0.45 um and a contact column each side has 1.13 um of Activ, and three sites less two 0.18 um margins leave 1.08 um.
     - blocks the area gain
     - N+ Activ in PWell keeps half of Act.b (0.105 um), so two abutted cells keep Act.b between them. ThickGateOx still covers it by 0.295 um against TGO.a (0.27 um).
     - INV_X1 in three sites (7.2576 um2) passes drc and abutment (55 side-by-side junctions). The margin tests of tests/test_draw.py refuse an NMOS Activ 0.1 um from either side edge.
   * - 14
     - A row flipped about VDD33 brings its band down into a cell with a VDD12 island. A strip drawn only NW.a wide above 4.77 um lets an island top at 3.25 um pass alone and sit 1.16 um from the row above's NWell in the block, against NW.b1 (1.8 um).
     - breaks the block around every shifter
     - The island cell's strip spans from 5.04 um less the band extension to 5.04 um plus it, and the island keeps NW.d1 and NW.f1 (0.62 um) from every Activ of the row below.
     - LSUP_X1's abutment check meets the cell above and below itself. In the central block, LSUP_X1 and LSDN_X1 stand in rows of both orientations beside TAP, fillers and each other, and the check routed passes DRC in ``signoff run signoff/nuxio.toml`` on commit cb0964a.
   * - 15
     - Empty sites break the routed block. One empty site leaves a 0.10 um ThickGateOx gap (TGO.e, 0.86 um), two leave a 0.08 um NWell gap (NW.b, 0.62 um), and wider gaps split the band into floating pieces.
     - breaks the block
     - FILL1, FILL2 and FILL4 are drawn with the template, ahead of the central cells. The flow places them after routing and fails on any site left empty.
     - The three fillers pass drc, lvs, lef and abutment. block/flow.tcl places FILL4, FILL2 and FILL1 after routing and stops on any site that no instance covers. tests/test_block.py removes one FILL1 from a copy of the flow and finds it stopped with one empty site. The central block's 1,200 sites are all covered, and it passes the check routed in ``signoff run signoff/nuxio.toml`` on commit cb0964a.
   * - 16
     - A tapless cell alone fails LU.a and LU.b in the kit's deck, because it holds no tie of either well.
     - none
     - No fix. The library is judged as tapless, with TAP named as its tap in signoff/nuxio.toml, and the routed block holds every rule with taps placed.
     - ``signoff`` drc passes INV_X1 alone. The central block, with 18 TAP placed by tapcell, passes the check routed (the kit's full deck, LU.a and LU.b included) in ``signoff run signoff/nuxio.toml`` on commit cb0964a.
   * - 17
     - The contention-reduced shifter core can hide the half-width pull-down at the slow corner. In the schematic probe, one pull-down at 0.625 um flipped in 1.06 ns at slow against 0.81 ns nominal, inside the 1.2 ns row, and took 3.3 to 7.1 ns at cold and skew.
     - may leave a fault of the brief uncaught at one corner
     - The flip test runs at slow, cold and skew, and its limit lies between the nominal and the half-width flip at each corner where it is set. The core is chosen by energy and margin, never to widen that gap.
     - Not built yet. The flip bench and the half-width fault come with LSUP_X1 (pending ``checks:flip`` and ``faults:lsup_half_width``).
   * - T1
     - The template's two margins contradict each other for a PMOS in the band. A P+ Activ 0.18 um from a side edge has its pSD (pSD.c, 0.18 um) on the edge, while pSD was to keep 0.18 um from it. Held to both, the INV_X1 PMOS (1.08 um of Activ) needs 1.80 um, so four sites (9.6768 um2).
     - degrades area of every cell with a PMOS at a side edge
     - The 0.18 um pSD margin comes from pSD.d, which applies to N+ Activ in PWell, so it holds for pSD in PWell only. In the band a neighbour's N+ Activ is a well tie (pSD.d1, 0.03 um, and the tie keeps 0.18 um from its edge). Band pSD ends on the side edge, as the kit's own cells draw it, and band pSD that would come within pSD.b (0.31 um) of an edge is drawn to it, so no abutment leaves a pSD gap under 0.31 um.
     - INV_X1 in three sites passes drc and abutment. tests/test_draw.py checks that every drawn cell's band pSD lies on an edge or at least 0.31 um from it, and that the primitive draws band pSD 0.305 um from an edge to the edge and keeps it at 0.31 um.
   * - T2
     - A band pSD that runs past the top edge pinches against a diagonal neighbour across the VDD33 flip. INV_X1 then drew its pSD up to 5.06 um (pSD.i1 above the gate), and the flipped row's pSD came down to 5.02 um, so two such cells meeting at one corner shared a 0.04 um neck (pSD.a). Stopping pSD exactly at 5.04 um leaves touching corners, which the deck flags too. ``signoff``'s abutment check passed that layout, because its array did not place the two cells diagonally.
     - breaks the block
     - Band pSD keeps half of pSD.b (0.155 um) below the top edge, so no pSD reaches a corner shared across the VDD33 flip. The INV_X1 PMOS shrinks from 1.12 to 0.96 um to keep pSD.i1 inside that limit.
     - tests/test_draw.py places every drawn cell diagonally against every other across both flips, in both mirror senses (200 placements), in one run of the kit's deck, and INV_X1 with its pSD carried to 5.06 um trips pSD.a there. The gap in ``signoff`` stays open as ``checks:abutment_diagonal`` with this test as the stand-in.
   * - T3
     - Band pSD of two flipped rows breaks pSD.b when their tops differ. Two pSD tops t1 and t2 fail wherever 9.77 um < t1 + t2 < 10.08 um, so any pSD top between 4.71 and 5.02 um failed against INV_X1.
     - breaks the block
     - The same top limit puts every band pSD top at or below 4.885 um, so flipped rows always keep 0.31 um between their implants.
     - INV_X1 under its own flipped copy is clean in the placement run, and the same pair with its pSD raised 5 nm past the limit trips pSD.b. The MOS primitive refuses a PMOS whose pSD comes within 0.155 um of the top edge.
   * - T4
     - The deck checks pSD.i1 only on pSD that lies inside ThickGateOx. A pSD reaching 5.06 um left the oxide at a top row end, so a PMOS with 0.30 um of pSD below its gate passed alone and failed once a row was placed above.
     - degrades the lone-cell check
     - The top limit keeps band pSD inside ThickGateOx, so the lone-cell run judges pSD.i1.
     - tests/test_draw.py checks that every drawn cell keeps its band pSD 0.155 um below the top edge.
   * - T5
     - Nothing bounded shapes at the rail edges or GatPoly at the side edges. An NMOS Activ bottom at 0.20 um trips TGO.a at a bottom row end, a ptap crossing y = 0 by 0.10 um is not flagged at all, and GatPoly near a side edge can break Gat.b across an abutment.
     - degrades lone cells and row ends
     - Gates keep TGO.c (0.34 um) and ties TGO.a (0.27 um) from the top and bottom edges, and GatPoly keeps half of Gat.b (0.09 um) from the side edges. The primitives refuse shapes that come closer.
     - Tests of each limit at the value and one grid step past it, and a test that every drawn cell keeps them.
   * - T6
     - Rows that end at staggered points pinch ThickGateOx. Where one row ends at the x where the flipped row beside it begins, the two 0.19 um overhangs meet in a 0.38 um neck (TGO.f).
     - none for the lanes block
     - No fix. The block has a rectangular core with no macro, so every row ends at the same x. A floorplan with a macro or a notched core would need its row ends aligned or filled.
     - The central block has a rectangular core, and it passes the check routed in ``signoff run signoff/nuxio.toml`` on commit cb0964a. The diagonal placements complete both rows with FILL1, as a placed block does. No floorplan with a macro or a notched core has been run.
   * - T7
     - A VDD12 island whose bottom lies y above the bottom edge faces the island of the row flipped about VSS across a gap of 2 y. The deck may take the two islands as different nets, which asks for NW.b1 (1.8 um) between them.
     - may break the block around the shifters
     - The island keeps its bottom at least 0.9 um (half of NW.b1) above the bottom edge, next to the top limit of finding 14 (island top at most 2.89 um).
     - Not built yet. It comes with the island primitive of LSUP_X1, whose abutment check meets the cell above and below itself (pending ``cells:LSUP_X1``).

Findings on the first landed cells
----------------------------------

Findings 18 to 28 come from runs on commit 0327783: a place and route of eight LSUP_X1 lanes judged by ``signoff run --only routed``, the project's benches on mutated copies of LSUP_X1's extracted netlist, the views read by OpenSTA, Yosys, iverilog and KLayout, and the reference shifter bench. The views repair (findings 20, 21, 24 and 25) is covered by the tests named here, which run in ``make test``. The others wait for the central block and the second LSUP_X1 drawing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - tapcell at the in-row tap pitch (34.56 um) left two rows of the eight-lane probe without a tap, because it staggers the rows and sets taps twice the distance apart within a row. The kit's deck gave 11 LU.a and 11 LU.b errors.
     - breaks the block
     - The flow passes half the in-row pitch (17.28 um) as tapcell's distance.
     - The placement recipe of the README, run by tests/test_recipes.py, places TAP at half the rule table's pitch and finds a tap in every row, and at 34.56 um a row without one. block/flow.tcl takes the distance from the rule table (nuxio/block.py, tested at half the pitch), and the central block with its 18 taps passes the check routed, LU.a and LU.b included, in ``signoff run signoff/nuxio.toml`` on commit cb0964a.
   * - 19
     - pdngen's default trim stopped the Metal3 VDD12 stripe at the outermost VDD12 strap, so three LSUP_X1 at the row ends had no VDD12. Routing and DRC stayed clean, and only LVS and check_power_grid saw it.
     - breaks the block silently
     - pdngen runs with -skip_trim, and the flow fails on an instance that check_power_grid finds unconnected on any of the three nets.
     - block/flow.tcl runs pdngen with -skip_trim and check_power_grid on VDD33, VDD12 and VSS, and stops on an unconnected instance. tests/test_block.py runs a copy without -skip_trim, with LSUP_X1 tx_up0 held at the start of the second row, and finds it stopped on "Unconnected instance tx_up0/VDD12". The same placement with -skip_trim passes. The central block passes LVS in the check routed in ``signoff run signoff/nuxio.toml`` on commit cb0964a.
   * - 20
     - No LEF pin carried ANTENNAGATEAREA or ANTENNADIFFAREA, so check_antennas reported zero violations while LSUP_X1's A reaches thin sg13_lv gates.
     - may hide antenna damage in a block
     - Every signal pin carries the gate area (inputs) or the drain diffusion (outputs) that it reaches in the drawn layout, in the kit's LEF form. The VDD12 pin no longer carries SHAPE ABUTMENT.
     - tests/test_lef.py: ``test_input_gate_area_against_the_schematic`` (INV_X1's A 0.834 um2 and LSUP_X1's A 1.087 um2 against hand counts of W x L), ``test_output_diffusion_area_against_the_devices``, ``test_antenna_fault`` (an input that reaches no gate fails), ``test_only_the_edge_rails_abut``, and ``test_check_antennas_uses_the_gate_areas``, in which OpenROAD's check_antennas finds the one long wire on LSUP_X1's A and finds nothing with the LEF of commit 0327783. block/flow.tcl runs check_antennas on the routed central block with these areas and prints the count, which was 0 in ``make block`` on commit cb0964a. The flow does not stop on it.
   * - 21
     - Yosys's ABC aborted in its Liberty reader, because every table of 9 x 9 or 6 x 5 indices named the one 5 x 5 template.
     - breaks synthesis with the library
     - One lu_table_template and one power_lut_template per table size, named by size. Level shifters carry dont_use, as TAP and the fillers do.
     - tests/test_library_views.py: ``test_abc_reads_the_committed_library`` (yosys-abc's read_lib on both Liberty files, with the usable and dont_use cells counted), ``test_abc_refuses_a_template_smaller_than_its_tables`` (the failing form of commit 0327783), ``test_committed_tables_match_their_templates`` and ``test_committed_attributes``. The mapping of a small netlist waits for NAND2_X1, because ABC's mapper refuses a library of fewer than three usable cells (pending ``checks:abc_mapping``).
   * - 22
     - The extracted capacitors that touch X or XB add up to 4.0 fF and take a third of LSUP_X1's energy (164 fJ against 111 fJ without them), because the island in the middle makes X and XB run the width of the cell.
     - misses the typical delay row and the energy goal
     - The island sits at one end and the sg13_hv core stands together beside it, so only 1.2 V nets cross.
     - Not built yet. It comes with the second LSUP_X1 drawing (pending ``nuxio:spec:lsup_x1_delay_typ`` and ``goals:lsup_x1_energy_vdd33``).
   * - 23
     - The re-sized pass-gate core flips in time, but its fall delay from A is 12 %, 17 % and 62 % longer (typ, slow, skew) with sg13g2_inv_1 driving A than with an ideal ramp, against 1 % for the gate-input core.
     - would break timing of the block
     - The rejection of the pass-gate core stands.
     - None needed while the core takes A on gates only. A test of that comes with the second LSUP_X1 drawing.
   * - 24
     - ``characterize --corner typ INV_X1`` rewrote build/lib/nuxio_typ.lib with INV_X1 alone, and ``make views`` would have copied it over the committed file.
     - loses data
     - A run for some cells replaces them in the library file and keeps every other cell, and a file that cannot be read or belongs to another corner stops the run and is left as it was.
     - tests/test_characterize.py: ``test_inverter_run_keeps_the_committed_library`` (the command on INV_X1 alone into a copy of the committed library), ``test_one_cell_run_replaces_its_cell_and_keeps_the_others``, ``test_garbled_previous_library_fails_and_stays`` and ``test_previous_library_of_another_corner_fails``.
   * - 25
     - An MN0 with three terminals, or with w=1.0q, went through the LEF writer, the characteriser and the Verilog writer with exit 0.
     - may write views from a wrong schematic
     - One CDL reader (nuxio/cdl.py) reads every device line and refuses a wrong terminal count, an unknown unit, a missing w or l, a size of zero, an unknown model and a bare word among the parameters, with the file and the line. The four consumers and the overstress check read devices through it.
     - tests/test_cdl.py ``test_garbled_device_line_fails`` and ``test_mended_device_line_reads`` (each garbled line beside its mended twin), and the command of each consumer on the garbled cases: ``test_command_line_refuses_a_garbled_device_line`` (LEF), ``test_command_refuses_a_garbled_device_line`` (characteriser and Verilog), ``test_command_with_a_garbled_device_line_fails`` (overstress).
   * - 26
     - MN2 of LSUP_X1 at half width flipped in 1.32, 1.25 and 1.19 ns at slow, cold and skew against the 1.2 ns row, so it was caught by a hair, and the planted fault halves only MN1.
     - may leave a brief fault uncaught after a redraw
     - A second fault halves MN2.
     - Not built yet (pending ``faults:lsup_half_width_mn2``).
   * - 27
     - The LSUP_X1 core with a 4x output inverter on XB missed the typical delay row of LSUP_X4 (0.53 and 0.73 ns at 40 fF) and its slow row at fall (1.24 ns).
     - misses rows of a cell the block uses
     - LSUP_X4 gets its own schematic sizing study before it is drawn.
     - Not built yet (pending ``cells:LSUP_X4``).
   * - 28
     - With 0.5 fF on X and on XB, MN2 at half width flipped in 1.04, 0.99 and 0.96 ns at slow, cold and skew, inside the locked 1.2 ns row.
     - a brief fault's second case goes uncaught
     - A project flip row per shifter, tighter than the locked one, between the drawn cell's nominal flip and the lesser half-width flip.
     - Not built yet (pending ``checks:flip_row_project``).

Findings on the receiver and the clamp
--------------------------------------

Findings 29 to 32 come from the drawing of LSDN_X1 and ISOLO_X1 and from ``signoff run signoff/nuxio.toml`` on commit 7debaa5. Finding 31 comes from a DC sweep of the extracted LSDN_X1 in its 3.3 V mode, run outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - The VDD12 island holds thick PMOS no wider than 0.75 um, because its NWell must lie between 0.9 um and 2.89 um and a thick P+ Activ keeps NW.c1 (0.62 um) inside it. The receiver's stack, sized on the schematic at four pairs of 1.2 um, fell to four pairs of 0.75 um, and the extracted cell took 0.809 ns in the 1.2 V mode at cold against 0.8 ns.
     - breaks 1.2 V receive timing
     - Six pairs of 0.75 um, with MN6 narrowed from 1.0 um to 0.8 um so that the 1.2 V threshold stays near mid-rail. The cell grew from 34 to 40 sites, so the area row stays missed.
     - Row ``lsdn_x1_delay_12`` (0.639 ns at cold on commit 7debaa5) and the pending row ``nuxio:spec:lsdn_x1_area``.
   * - 30
     - The logic check judged LSDN_X1's output against VDD33 at the six corners that have no Liberty file, so every high output of 1.08 V or 1.32 V failed, while typ and slow passed.
     - blocks sign-off of every cell with a VDD12 output
     - signoff/nuxio.toml gives LSDN_X1 the output levels of its own supply (10 % and 90 % of VDD12).
     - The logic check at all eight corners.
   * - 31
     - In the 3.3 V mode MN6 (gate A) pulls Z down against the NMOS pull-up MN3 and MN4 until the NAND switches. A 0.75 V input, a legal 3.3 V low, draws 3.5 uA from VDD12 at typ and 7.9 uA at fast_cold, beside the NAND's own 5.2 uA and 11.4 uA from VDD33.
     - degrades static power with a non-rail input
     - None. The specification sets no limit on the receiver's current at a non-rail input, and the selected VDD33 stage draws a current of the same order there.
     - No row. The figures are those of the sweep named above.
   * - 32
     - LSDN_X1's Verilog model has its path delay only when SEL33 is high (the arc's sdf_cond), so in the 1.2 V mode a simulation sees no delay from A to Y.
     - may hide a timing fault in gate-level simulation
     - None in this change. The 1.2 V mode is timed by the receiver bench and reported in the datasheet.
     - The receiver bench's row ``lsdn_x1_delay_12``.
