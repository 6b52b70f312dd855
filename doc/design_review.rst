Design review
=============

This page keeps every review finding of ocstrip with the case that fails, its severity, the fix that was made, and the test or run that covers it. A finding whose part is not built yet is marked open, with the part that will cover it, and the same parts stand as ``roadmap:`` rows in signoff/pending.

The findings are numbered by the review that made them.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Ids
     - Review
   * - R1 to R11
     - the plan, by three reviewers
   * - S1 to S3
     - a second reading of the plan and the specification
   * - R12 to R15
     - the second round, on the plan's routing and width sections
   * - R16 to R24
     - the placement and routing model for big cells (doc/routing.rst and its code)
   * - R25 to R30
     - the cell width work (unequal fingers and split-gate columns)
   * - V1 to V8
     - the project as it ran, main at b7f06d8
   * - L1 to L5
     - the plan's third round, on large cells
   * - W1 to W10
     - the stage ordering that carries out L3 to L5
   * - C1 to C9
     - the poly wires without pads, the rail channels and the crossing count
   * - P1, P2 and B1 to B4
     - the project's own sign-off runs and the big-cell work
   * - T1 to T10
     - the third review of the project, main at bd1773b

Summary
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 12 38

   * - Id
     - Finding
     - Severity
     - State
     - Covered by
   * - R1
     - Cell ends fail pSD.b or Act.b against the kit's cells
     - blocks sign-off
     - fixed
     - ``signoff`` abutment, and the end-space case in tests/ocstrip/test_units.tcl
   * - R2
     - A break of one empty step fails Act.b
     - blocks sign-off
     - fixed
     - ``signoff`` drc on ocs_xnx2_1 (one break) and on the case cells with breaks (ocs_case_fa28, ocs_case_tg190 and ocs_case_tg194), and the spacing cases in tests/ocstrip/test_units.tcl
   * - R3
     - The Verilog source and the committed Verilog view were one file
     - blocks sign-off
     - fixed
     - ``signoff`` rebuilt on cells/NAME/NAME.v; the liberty check is open until char/ exists
   * - R4
     - xschem's netlist has a commented .subckt line and an absolute path
     - blocks sign-off
     - fixed
     - tests/views/test_netlist.sh, and ``signoff`` lvs and rebuilt
   * - R5
     - Characterisation overruns the CI time
     - breaks a requirement
     - open
     - the timed transient of ocs_cmp42e_1 below; char/ is not built (roadmap:view:liberty)
   * - R6
     - Poly on the site edges costs a site in every cell
     - breaks the area goal
     - fixed
     - the width column of the README's cell table; datasheets are open
   * - R7
     - ocs_fa_1 drops out of the block at release 0.2
     - blocks sign-off at 0.2
     - open
     - block/ and ``signoff`` routed (roadmap:block:rows)
   * - R8
     - The template's pin tracks are not what sg13g2_inv_1 holds
     - minor
     - fixed
     - tests/tech/test_template.py, and ``signoff`` lef
   * - R9
     - The datasheet reads report.json before sign-off has run
     - minor
     - open
     - views/datasheet.tcl and its test (roadmap:view:datasheets)
   * - R10
     - Planted faults rebuild every layout
     - wastes budget
     - open
     - the two compressor faults in signoff/ocstrip.toml, whose build remakes ocs_cmp42e_1 alone or nothing; the other faults are roadmap:fault rows
   * - R11
     - The toggle counts had no cycle count or common vectors
     - minor
     - open
     - the toggle counter's test (roadmap:block:activity)
   * - R12
     - N fingers wider than 0.96 um fail drc at the bottom of the band
     - blocks sign-off
     - fixed
     - tests/tech/test_template.py (band edges, and a rule table without pSD_j), ``signoff run signoff/cases.toml --only drc,lvs`` on ocs_case_n108, ocs_case_n200 and ocs_case_full, and the fold limit cases in tests/ocstrip/test_units.tcl
   * - R13
     - A split column has no room for two gate contacts with full-band fingers
     - blocks sign-off
     - fixed
     - split.geometry_r13, split.limit_just_past, split.mux2t_gate_pair and split.drawn_halves_keep_apart in tests/ocstrip/test_widths.tcl, and ``signoff run signoff/cases.toml --only drc,lvs`` on ocs_case_tg190 and ocs_case_tg194
   * - R14
     - Widening cannot relieve a crossing overflow at a joined node
     - breaks a requirement
     - fixed
     - order.overflow_hand_count, order.join_at_edge, order.overflow_ranks_before_width and place_route.next_order_before_split in tests/ocstrip/test_routing.tcl
   * - R15
     - A pin smaller than the 2 by 2 block costs more routing nodes, not fewer
     - breaks the routing goal
     - closed, pins kept
     - route.neighbour_pins in tests/ocstrip/test_routing.tcl, and route.inverter_pins and route.nand2_pins in tests/ocstrip/test_units.tcl
   * - R16
     - A gate pad next to its own net's poly turning sideways leaves a Gat.b notch
     - blocks sign-off
     - fixed
     - draw.pad_fill and draw.pad_fill_none in tests/ocstrip/test_routing.tcl, ``signoff run signoff/cases.toml --only drc,lvs`` on ocs_case_fa28, and ``make ladder``
   * - R17
     - A gate column's node past the gate can carry poly across diffusion
     - blocks sign-off
     - fixed
     - poly.stub_past_diffusion in tests/ocstrip/test_routing.tcl
   * - R18
     - Two pads two tracks apart are counted as congestion
     - weakens a result
     - fixed
     - route.shared_shadow_is_free in tests/ocstrip/test_routing.tcl
   * - R19
     - Cells of 24 to 48 transistors still do not route
     - breaks a requirement
     - open
     - reports/ladder.csv, the ladder rows of signoff/pending, and the fa56 miss in tests/misses
   * - R20
     - An overflow of 0 does not predict that an order routes
     - weakens a result
     - open
     - doc/routing.rst states the count as a necessary condition and gives the share of orders of overflow 0 that route (benchmark:overflow_model)
   * - R21
     - The routing error claimed both placements of every order when half the visits cut them short
     - weakens a result
     - fixed
     - place_route.failure_message in tests/ocstrip/test_routing.tcl
   * - R22
     - doc/routing.rst no longer matched the code
     - cosmetic
     - fixed
     - the page was rewritten against ocstrip/ocstrip.tcl, order.tcl and route.tcl of this change
   * - R23
     - The shipped ocs_mux2t_1.mag was out of date
     - cosmetic
     - fixed
     - ``signoff`` rebuilt in ``make test``
   * - R24
     - A source or drain net that meets nothing else fails in the draw stage
     - minor
     - fixed
     - the dangling_drain case in tests/ocstrip/test_bad_input.sh
   * - R25
     - A split column's fingers can miss the contact track of narrow neighbours
     - weakens a result
     - fixed
     - review.split_column_beside_narrow_fingers in tests/ocstrip/test_widths.tcl
   * - R26
     - Kept orders of a folded device repeat one layout
     - weakens a result
     - fixed
     - review.folded_orders_kept_once in tests/ocstrip/test_widths.tcl
   * - R27
     - Every order was placed near before any was placed far
     - weakens a result
     - fixed
     - place_route.next_order_before_split in tests/ocstrip/test_routing.tcl
   * - R28
     - A split column's contact can seldom leave in poly
     - minor
     - open
     - doc/routing.rst states it; the closing note of the cell width work names it
   * - R29
     - Two transmission gates in series with four pins are not routed
     - breaks a requirement
     - open
     - the tg2ser miss in tests/misses and case:ocs_case_tg2ser in signoff/pending
   * - R30
     - Three small cells came out one site wider than before the cell width work
     - minor
     - open
     - the closing note of the cell width work names rv_tg2ser2, rv_mux2to and rv_tgpar
   * - V1
     - CI fails under the system python3, whose klayout module is 0.30.8
     - blocks CI
     - fixed
     - tests/tech/test_template.py under both Pythons, and .ci/run on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin, an empty HOME and no PYTHON_EXE
   * - V2
     - A listed miss hides any failure of its test
     - hides a fault
     - fixed
     - tests/runner/test_run.sh
   * - V3
     - The checks that a failed run leaves nothing in build/ cannot fail
     - hides a fault
     - fixed
     - tests/ocstrip/test_bad_input.sh, test_run_script.sh and test_worst.sh, with stale views planted first
   * - V4
     - Tests repeat the rebuilt and spec checks of ``signoff``
     - two judges of one figure
     - fixed
     - ``signoff`` rebuilt and the spec row mux_driver_shift; cells-found in tests/views/test_verilog.tcl
   * - V5
     - Bounds of the searches have no test one step past them
     - hides a fault
     - fixed
     - tests/ocstrip/test_bounds.tcl
   * - V6
     - Stale or untrue statements in the documents and lists
     - minor
     - fixed
     - the statements named below, each with its run
   * - V7
     - Two width rows ask for what the pitch model rules out
     - wrong bar
     - replaced
     - benchmark:ladder_width_floor in signoff/pending, open until the exact peer computes the floor
   * - V8
     - No Makefile target sets PDK for the kit's set-up
     - wrong kit read
     - fixed
     - .ci/run with PDK=sky130A in its environment
   * - L1
     - Poly channels along the rails cannot pass full-band fingers
     - breaks a figure
     - fixed
     - channel.near_073_open, channel.near_074_closed, channel.grid_073, channel.grid_074, channel.only_way, channel.closed_no_way and channel.count_middle_closed in tests/ocstrip/test_channels.tcl; ``signoff`` drc and lvs on the ladder's 63 cells
   * - L2
     - A pin on the net's own track wire blocks six nodes, not fewer
     - blocks sign-off if missed
     - fixed
     - pins stay the 2 by 2 block and the crossing count takes them in: pins.counted and pins.roomiest in tests/ocstrip/test_channels.tcl
   * - L3
     - Overflow first needs a second search, and breaks still rank before width
     - breaks a figure
     - fixed
     - second.sites_first, second.overflow_first and second.searches in tests/ocstrip/test_stages.tcl, order.alternate and order.best_plain_alternating in tests/ocstrip/test_bounds.tcl
   * - L4
     - dfrbp_1's 60 s are spent in ordering before routing starts
     - breaks a figure
     - fixed in part
     - order.share, order.share_floor and order.share_all_runs in tests/ocstrip/test_bounds.tcl, count.one_stage in test_stages.tcl; the 60 s figure is open (benchmark:dfrbp_1_time)
   * - L5
     - The improvement runs never reach block edges in the middle of a row
     - breaks a requirement
     - fixed
     - window.mid_row_edge, window.whole_row_reach, window.count, window.last_edges and window.pairs in tests/ocstrip/test_stages.tcl
   * - W1
     - An instance with tied inputs listed first crashes the ordering
     - breaks a requirement
     - fixed
     - stages.tied_instance and stages.mapped_empty in tests/ocstrip/test_stages.tcl
   * - W2
     - Windowed moves at their real count do not reach the middle or right stage edges
     - breaks a requirement
     - fixed
     - window.last_edges and window.count in tests/ocstrip/test_stages.tcl
   * - W3
     - The best order without new pairings drops to third when the rankings alternate
     - wrong statement
     - fixed
     - order.best_plain_alternating in tests/ocstrip/test_bounds.tcl
   * - W4
     - The new tests pass with major faults of the stage ordering in place
     - blocks sign-off if missed
     - fixed in part
     - the tests named under W4 below; four of the ten planted faults are still not caught
   * - W5
     - "A cell keeps the orders it had" is false when the second search runs
     - wrong statement
     - fixed
     - doc/routing.rst, Stage ordering
   * - W6
     - A narrower try that runs out of grid visits throws the routed order away
     - breaks a requirement
     - fixed
     - unsplit.narrower_out_of_visits and unsplit.first_out_of_visits in tests/ocstrip/test_bounds.tcl
   * - W7
     - reports/ladder.csv was not written by the sources in the tree
     - wrong statement
     - fixed
     - the ladder run named in the README, on the sources of the commit
   * - W8
     - Kept arrangements include mirror images
     - minor
     - fixed
     - arrange.keep in tests/ocstrip/test_stages.tcl
   * - W9
     - Windowed moves score their starting order without checking their count
     - minor
     - fixed
     - window.start_count in tests/ocstrip/test_stages.tcl
   * - W10
     - A parameter on a subcircuit instance line is dropped without a word
     - minor
     - fixed
     - netlist.error_instance_parameter in tests/ocstrip/test_units.tcl
   * - C1
     - A gate net claims the free channel node under its own gate, so no channel passes another net's gate
     - breaks a requirement
     - fixed
     - channel.gate_keeps_free_node in tests/ocstrip/test_channels.tcl
   * - C2
     - A channel wire and a wire on the next track lie 0.105 um apart, under Gat_b
     - blocks sign-off if missed
     - fixed
     - channel.partner_shadow in tests/ocstrip/test_channels.tcl; ``signoff`` drc on the ladder
   * - C3
     - A gate stub is drawn to a channel node that is not the gate's terminal (sg13g2_slgcp_1 failed drc and lvs)
     - blocks sign-off if missed
     - fixed
     - draw.stub_only_at_terminals in tests/ocstrip/test_channels.tcl; sg13g2_slgcp_1 clean on the ladder
   * - C4
     - A pin is charged two tracks at each site where the net already holds one, or its join holds both
     - breaks a figure
     - fixed
     - pins.on_own_join, pins.exceed and pins.roomiest in tests/ocstrip/test_channels.tcl
   * - C5
     - The channel count disagrees with the router in both directions
     - breaks a requirement
     - open
     - benchmark:overflow_model in signoff/pending
   * - C6
     - A join's height is taken from one finger of a contacted shared node
     - minor
     - open
     - benchmark:overflow_model in signoff/pending
   * - C7
     - Planted drawing and routing faults pass the tests
     - blocks sign-off if missed
     - fixed in part
     - draw.stub_only_at_terminals and channel.partner_shadow; a drawn shadow case and a stub check over the channel rows are not written
   * - C8
     - Planted count faults pass the tests
     - minor
     - fixed in part
     - pins.listed; an end-to-end count with an open channel, a far-only join and a split column in an open run are not written
   * - C9
     - Statements contradicted by the cases (the count, dlhr_1's cause, a placeholder in signoff/pending, the pin hand count)
     - wrong statement
     - fixed
     - doc/routing.rst, signoff/pending and tests/ocstrip/test_channels.tcl as corrected
   * - T1
     - The stage arrangements' improvement runs are unguarded
     - untested code
     - fixed
     - order.share_all_runs (exactly 2 x (49 + k) main runs) and arrange.main_runs in tests/ocstrip/
   * - T2
     - The test runner's job cap is unguarded
     - untested code
     - fixed
     - the lock cases cap_1 and cap_2 in tests/runner/test_run.sh
   * - T3
     - Two compressor tests repeat ``signoff``'s logic check in ngspice
     - repeated check
     - fixed
     - tests/cells/test_cmp42e_cell.sh and test_cmp42e_case.sh, now the functions against the plan's table and the transistor counts
   * - T4
     - The pin boundary pick and the two-placement overflow are tested in one order only
     - untested code
     - fixed
     - pins.roomiest_middle, pins.roomiest_end, order.overflow_lower_placement and order.far_never_roomier
   * - T5
     - The channel-to-track penalty of the router is unguarded
     - untested code
     - fixed
     - channel.partner_owned in tests/ocstrip/test_channels.tcl
   * - T6
     - The proof's refusal of an extra pin is untested
     - untested code
     - fixed
     - the extra_output and extra_input cases of tests/study/test_proof.tcl
   * - T7
     - Listed misses accept any routing failure, and a listed test that passes only prints a note
     - hides a regression
     - fixed
     - the pending figures in test_fa56.sh, test_cmp42e.sh and test_tg2ser.tcl, and the listed_pass and pending cases of tests/runner/test_run.sh
   * - T8
     - A rail drawn one step low and a diode-connected PMOS in ocs_fa_1 pass every check
     - blocks sign-off if missed
     - fixed
     - tests/tech/test_drawn.py, the idd_static spec rows, the width rows, and the faults draw_vdd_rail_low and fa_p7_gate_cn
   * - T9
     - Files begin with usage or history, and the README and this page hold run history
     - style
     - fixed
     - the files as reworded
   * - T10
     - CI on two cores is not measured by the project
     - breaks a requirement
     - measured, three lines open
     - doc/budget.md, from clean-clone runs on two and eight cores
   * - P1
     - Metal1 beside a rail over more than 1 um needs M1.e
     - blocks sign-off
     - fixed
     - ``signoff`` drc and abutment
   * - P2
     - A lone gate contact pad is under M1.d
     - blocks sign-off
     - fixed
     - ``signoff`` drc, and the small-island cases in tests/ocstrip/test_units.tcl
   * - S1
     - Transmission-gate data pins make mux timing depend on the driver
     - breaks the timing model
     - fixed
     - the ``signoff`` spec row mux_driver_shift and tests/cells/test_input_gates.tcl
   * - S2
     - Screening side states at one grid point drops states that are slowest elsewhere
     - optimistic Liberty
     - open
     - char/ (roadmap:char:screening)
   * - S3
     - An even compressor built as an odd one passes the study
     - wrong cell ships
     - open
     - the study (roadmap:study:functions)

Findings of the first review
----------------------------

R1 Cell ends
   Magic writes pSD as the P diffusion grown by 0.18 um, which leaves a notch under pSD.b beside a kit cell. Every cell carries the template's two pSD boxes as the MASKHINTS_PSD property, which ocstrip/write.tcl writes into the .mag because Magic 8.3.629 does not save it. A contact that closes a diffusion island is moved 0.015 um towards its gate, so that Activ stays 0.105 um inside the boundary and two islands at a break stay Act.b apart.

R2 Break spacing
   Both ends at a break are contacted, so gates are three sites apart there. ocstrip/place.tcl derives the steps of one, two and three sites from Gat.a, Gat.b, Cnt.a, Cnt.c, Cnt.f and Act.b, and stops when the rule table would need another step.

R3 Verilog
   The pins and functions of a cell are written once in cells/NAME/NAME.tcl, and views/verilog.tcl writes the whole Verilog view from them.

R4 Netlist
   views/netlist.sh runs xschem with ``lvs_netlist`` set and rewrites the first line to the schematic's path in the repository. The test netlists one cell in two folders with an empty HOME and compares the files.

R5 Characterisation time
   One characterisation transient of ocs_cmp42e_1, the largest cell, was timed on its extracted netlist (build/extracted/ocs_cmp42e_1.spice, written by ``signoff extract signoff/ocstrip.toml ocs_cmp42e_1``). The deck holds seven copies of the cell, one for each load of the kit's 7 by 7 grid (0.001 to 0.3 pF on SUM), drives A up and down at the grid's slowest input transition (2.5074 ns from 20% to 80%, a straight ramp) with B, C, D and CIN low, and runs 40 ns at a 10 ps step at the slow corner (mos_ss, 1.08 V, 125 C) on one ngspice thread. All 14 delays were measured.

   .. list-table::
      :header-rows: 1

      * - Run
        - Wall time
      * - alone, on the 8-core machine with nothing else running
        - 55.1 s
      * - two at once, both held to two cores with ``taskset -c 0,1``
        - 54.9 s and 59.0 s

   The command was ``benches/big_transient.sh build/extracted/ocs_cmp42e_1.spice ocs_cmp42e_1 RUNFOLDER``, run on 2026-12-21 on the extracted netlist of the layout committed with this change (110 sites). An earlier layout of the same circuit (111 sites) gave 46.1 s alone with one other job running, so the figure moves by about a fifth between layouts and runs. The characteriser is not built yet, and its grid is to be chosen from this figure.

R6 Poly position
   Poly lines sit at site centres (x = 0.24 + 0.48 k). ocs_xnx2_1 takes 14 sites against 16 for xor2_1 beside xnor2_1. ocs_mux2t_1 takes 13 sites against 10 for mux2_1, with its transmission-gate pair in two split columns and no break. Its six columns meet at seven contacted nodes, so 13 sites is the least width of that circuit on the site grid. Both widths are those of ``make`` on 2026-12-20 (build/report/NAME.order).

R8 Pin tracks
   The template test checks that each pin of sg13g2_inv_1 covers a Metal2 track (pitch 0.48 um, offset 0, from the kit's LEF). Each ocstrip pin is a Metal1 block of two columns by two tracks, which covers the track between its columns and holds a Via1.

Findings of the second round
----------------------------

R12 N band bottom
   The template put the N band at 0.36 um, which allowed only for Act_b above the substrate tie. The case cells below, drawn by the synthesiser as it stood before this fix (commit ff9d18d), failed ``signoff`` drc: ocs_case_n108 (N 1.08 um, folded in two) on pSD.j, Cnt.f and Gat.d, and ocs_case_n200 (N 2.00 um, folded in three) on pSD.j and Gat.d. ocs_case_full passed there too. tech/template.tcl now derives every edge of both bands from the rule table, as the tightest of the rules that bound it, and the rule table carries pSD_i and pSD_j for that.

   .. list-table::
      :header-rows: 1

      * - Edge
        - Value (um)
        - Bound by
        - Other bounds
      * - N band bottom
        - 0.48
        - pSD_j from the tie's pSD at 0.18
        - Act_b and Gat_c with Gat_d from the tie Activ at 0.15, pSD_d
      * - N band top
        - 1.44
        - NW_d below the NWell edge at 1.75
        - pSD_j and pSD_d from the PMOS pSD box at 1.76
      * - P band bottom
        - 2.06
        - NW_c above the NWell edge (pSD_i from the pSD box gives the same)
        - pSD_c
      * - P band top
        - 3.30
        - pSD_i below the pSD box top at 3.60
        - pSD_c, and Act_b and Gat_c with Gat_d to the well tie Activ at 3.63

   Folding therefore limits N fingers to 0.96 um and P fingers to 1.20 um. tests/tech/test_template.py checks each edge against every rule that bounds it, moves each edge one grid step outward and expects a report, and fails the derivation when the rule table has no pSD_j. The test cells ocs_case_n108 (N 1.08 um), ocs_case_n200 (N 2.00 um, P 2.40 um) and ocs_case_full (a full-height P finger of 1.20 um and N finger of 0.96 um) are drawn by ``make cases`` and pass ``signoff run signoff/cases.toml --only drc,lvs`` in ``make test``.

R13 Gate contacts of a split column
   Fixed. A split column holds a P and an N finger of different gate nets only when their widths add to at most 1.90 um, the bound that place::derive takes from the band edges, Gat_d, Cnt_e, Gat_b and the pad size. Its fingers are set back from the gap and its two gate contacts sit one above the other between them, each on or carried to its own Metal1 track (doc/routing.rst). split.geometry_r13 places every pair of widths on a 0.02 um grid that adds to at most 1.90 um (1,473 pairs) and checks the bands, one contact track in each finger, Gat_b between the contacts, Gat_d and Cnt_e from each finger to its contact, and M1_b between the two contacts' Metal1; split.limit_just_past makes a split column at 1.16 + 0.74 um and none at 1.165 + 0.74 um. ocs_case_tg190 (a transmission gate at 1.90 um, drawn in one split column) and ocs_case_tg194 (1.94 um, drawn as two lone columns) pass drc and lvs in ``make test``, and ocs_mux2t_1 draws its transmission-gate pair in two split columns and passes every check of signoff/ocstrip.toml.

R14 Crossings against each boundary's capacity
   Fixed. The ordering score now counts, at each boundary between sites, the nets that must cross it in Metal1 beyond the tracks that the sites beside it leave free (doc/routing.rst gives the count), and ranks that overflow right after breaks and ahead of width. The router routes the kept orders unsplit in both finger placements, until half of its grid visits are spent, before it adds any site. The test case has five inputs crossing a joined output, which leaves 4 of 9 tracks, so the overflow is 2 by hand and by order::overflow, and 0 with the output column moved to the edge. A second test makes the first order fail and checks that the second is routed with no split.

R15 Pin size
   Closed with the 2 by 2 block kept. No smaller pin was tried, because pins are not what limits big cells: the 28-transistor adder with equal widths, routed with no pins at all, still left 3 to 5 shared nodes in each of its eight orders (a tclsh run of route::run with an empty port list, during the big-cell routing work). A smaller pin would also have to pass the ORFS probe again. route.neighbour_pins checks two input pins whose gates are one site apart, and both are 2 by 2 blocks with no shared node.

Review of the big-cell routing model
------------------------------------

A review session that had no part in the change read doc/routing.rst and ocstrip/place.tcl, route.tcl, order.tcl, ocstrip.tcl and draw.tcl, drew kit cells, 20 random netlists of 10 to 24 transistors and the case cells, and judged them with ``signoff run --only drc,lvs``. The code changed while the review ran, so some cells were drawn before the fixes below. Abutment, lef, pex, antenna and the rebuilt check were not part of the review.

R16 Gate pad beside its own net's sideways poly
   ocs_case_fa28, drawn by the code before the fix, failed Gat.b at (14.947, 1.752) and (18.652, 2.007), and sg13g2_dlhr_1 of the first ladder run failed it at (4.252, 1.752). In each, a pad sat one track from where its own net's poly turned sideways, which leaves a notch of 0.125 um. The router allows it, because a net's own nodes are outside its shadow. ocstrip/draw.tcl now fills the space between the pad and that poly at pad width. Both cells are clean when drawn again.

R17 Poly past a gate across diffusion
   For the netlist in poly.stub_past_diffusion (MP1 X A VDD, MP2 Y B X, MN1 Y A VSS at 0.42 um, near placement), node p,2,0 of gate B's column was clear for a pad, but its poly back to the gate crossed MN1's diffusion and contact. A forced route through it drew poly from 0.52 um to 1.73 um over that diffusion. Such nodes are now not made at all. No candidate layout of about 50 kit and random cells held one before the fix.

R18 Shared shadows
   With a split column, net X's pad on track 2 and net Y's pad on track 4 both cast a shadow on track 3, and the router counted that node as shared, although the pads are 0.38 um apart. Shadows are now kept apart from drawn nodes, and only another net's drawn node in a shadow is a clash. The route.shared_shadow_is_free test reaches a pad beside another net's shadow at the plain contact cost of 6, and beside another net's drawn node at 6 plus the penalty of 4.

R19 Cells that still do not route
   The review's runs left sg13g2_mux4_1 (26 transistors), dllr_1 (24), dfrbpq_1 (32), sdfrbpq_1 (42) and ocs_case_fa56 (56) unrouted. The ladder in reports/ladder.csv gives the current list, and each one stands in signoff/pending with its cause. Diffusion shared between fingers of unequal width and split-gate columns, both built in the cell width work, lowered the flip-flops' break counts but did not make them route.

R20 Overflow as a predictor
   Every kept order of ocs_case_fa28 scored an overflow of 1. Ranked by overflow first, eight orders with an overflow of 0 were found, and all 16 of their unsplit routings failed with 6 to 23 shared nodes. The count leaves out the pins, and it takes a join as five tracks, while a far 0.74 um N finger holds a contact only on track 1, so its join spans six. doc/routing.rst now calls the count a necessary condition. The count now takes in pins, each placement's joins and the rail channels, and the share of kept orders of overflow 0 that route unsplit stayed at about 62% (170 of 278, against 171 of 276 before), so a count that predicts routing is still open (benchmark:overflow_model).

R21 Placements tried
   The first phase stops at half of the grid visits, so sg13g2_mux4_1 had 8 near and 4 far orders routed, while the message said both placements of all eight. The message now gives the number of placements tried and, when a net finds no path, names it.

R22 and R23
   doc/routing.rst gave four rounds, one closest placement, 60,000 column scores a run and a 10% growth without rounding, and the shipped ocs_mux2t_1.mag was older than the code. Both were brought up to date.

R24 Source or drain on its own
   MN2 Z A VSS, with Z used nowhere else, passed the netlist stage and then stopped in the draw stage with "diffusion contact of net Z is not routed". The netlist stage now refuses it by name.

Review of the cell width work
-----------------------------

A review session that had no part in the change read doc/routing.rst and the code of unequal fingers and split-gate columns, drew 44 cells, 39 of its own (transmission gates, clocked inverters, latches and muxes with widths just under, at and over 1.90 um, narrow fingers beside wide ones, folded devices and split columns at the cell edge and side by side) and five kit cells, and judged them with ``signoff run --only drc,lvs``. It also drew 181 unchosen candidate placements that held a split column or an unequal step. Every cell and placement that was drawn passed drc and lvs, and a planted Gat.d error and a swapped gate net showed that both checks caught faults. Abutment, lef and pex were not part of the review.

R25 Split column fingers out of line
   A split column of 0.50 and 0.30 um between 0.30 um fingers (MP1 p1 A VDD 0.30, MP2 Y CKN p1 0.50, MN2 Y CK n1 0.30, MN1 n1 A VSS 0.30) was passed over in both placements, because its fingers held the other contact track from their neighbours' and the steps overlapped by -0.040 um (near) and 0.000 um (far). place::split_geometry now places the fingers for the placement: first as close to the gap as the other finger allows in the near placement, and far in the far one. The cell is drawn with its split column in 5 sites.

R26 Repeated orders
   The kept orders were told apart by finger, and the fingers of one folded device are interchangeable, so several kept slots held one layout. Orders are now told apart by device, width and sense.

R27 Near before far
   Every order was routed in the near placement before any in the far one. The review's rv_tgfold kept 13 sites while a 10-site split order routes far, and in a ladder run made after R26 was fixed, sg13g2_nor4_2 came out in 18 sites from its fourth order placed near, while its first order routes far in 17. Each order is now routed near and then far before the next.

R28 Poly from a split contact
   A split contact leaves sideways in poly only where the next column has a poly node, which a full pad clear of diffusion needs. With one split column between two end contacts, neither half can leave in poly for 867 of the 1,473 width pairs on a 0.02 um grid, and both can for 66. Two crossing split columns of 0.96 and 0.94 um (rv_mux2tw) therefore do not route and the cell falls back to 15 sites with two breaks. Open.

R29 Two transmission gates in series
   tests/cases/cells/ocs_case_tg2ser (every node but M a pin) is not routed. Its unequal fingers now share M, so the two kept orders are the one of 0 breaks in 5 sites and its mirror, and each keeps two shared nodes unsplit and after its only boundary is split, while the code before drew it in 7 sites with two breaks. The same circuit with equal widths fails under both. Open, a listed miss.

R30 Wider small cells
   rv_tg2ser2 (6 to 7 sites) and rv_mux2to (16 to 17) now take an order of fewer breaks that routes only with an added site, which costs more than the breaks saved, and rv_tgpar (7 to 8) routes the best order without split columns, kept second, before narrower split orders that also route. No cell of the ladder is wider than before. Open.

Second review of the project
----------------------------

Each finding below was run or read on main at b7f06d8.

V1 System Python
   tests/tech/test_template.py indexed a deep region (``boundary[0]``), which klayout 0.30.8 refuses, so all 45 subtests failed under the system python3. The test now iterates the region's polygons. The Makefile chooses one Python for every target, ``$PYTHON_EXE`` where set and python3 otherwise, and exports it as PYTHON, tests/run.sh stops when PYTHON is unset, and .ci/run checks that Python's klayout module. .ci/run installs procps for pgrep, which tests/ocstrip/test_run_script.sh runs, and no longer installs rsync, which nothing runs.

V2 Listed misses
   tests/run.sh counted any failure of a listed test as its miss, so test_fa56 with PDK_ROOT unset was printed as the routing miss. tests/misses now gives for each listed test a fixed string that its log must hold. A listed test that fails without it, or cannot start, fails the run, and a row that names no test or gives no string is an error. The test list moved to tests/list so that tests/runner/test_run.sh can run tests/run.sh on lists of its own: a listed test failing with its own message, with another message, with a command that cannot start, and passing.

V3 Clean-up checks
   No test put an old view of the cell into the build folder, so with both clean-ups removed test_bad_input.sh still passed. tests/ocstrip/checks.sh now plants a stale view of the cell in every folder that ocstrip writes, and one of another cell, before each run that must fail, and checks that the cell's views are gone and the other cell's are kept. With both clean-ups removed in a scratch copy, test_bad_input.sh failed 21 of its 112 checks, one for each refused netlist. test_worst.sh now asserts the routing error at 2,000,000 grid visits, where before a layout also passed.

V4 Second judges
   The committed-against-rebuilt comparisons of tests/views/test_netlist.sh and tests/views/test_verilog.tcl, and tests/cells/test_mux_driver.sh with its own copy of the driver deck, were removed, because ``signoff`` rebuilt and the spec row mux_driver_shift judge the same things. tests/views/test_verilog.tcl fails when it finds no cell.

V5 Search bounds
   Passes, stall, split rounds, kept orders, the column-score share and the half-of-visits cut-off could each be changed by one step with every test passing, and a run could score past its share, because the share was checked after scoring. order::improve now checks it before each score, order::run refuses a share below the finger limit, and the 60,000 cap, which could never apply, is gone. tests/ocstrip/test_bounds.tcl holds each bound at its last value and one step past it, the 16 splits, 24 sweeps and 2,000,000 visits as well, and the best plain order kept second in both list orders. Each constant changed by one step in a scratch copy failed at least one of its tests. The shipped cells and the kept orders of ocs_case_fa28 did not change.

V6 Statements
   R2's row said that each shipped cell has a break, R6 gave ocs_mux2t_1 15 sites and a roadmap row that no longer exists, S1 gave driver shifts with no run named, signoff/pending gave a CI time with no run named, tests/misses and ocs_case_tg2ser.spice spoke of one kept order where two mirror orders are kept, and the README said that ``make cases`` draws every cell of tests/cases/cells. Each is corrected where it stands.

V7 Width rows
   benchmark:ladder_median_ratio (1.30) and width:ocs_mux2t_1 (12 sites) asked for widths that poly on the 0.48 um site grid cannot reach, because a contacted node costs two sites where the kit's hand cells use 0.51 um. They are replaced by benchmark:ladder_width_floor: every kit netlist that the exact peer solves must be drawn at or below the least width of the pitch model, computed by the same search over pairings, orders and orientations as the break count. The row stays open until peer/breaks.py computes the floor. The ratio to the kit's hand layouts stays a figure in reports/ladder.csv and the README.

V8 PDK
   The shell's PDK names another kit, and no target set it, so ngspice or the kit's Magic set-up started by make would read that kit's paths. The Makefile exports PDK=ihp-sg13g2 to every recipe.

Third round: large cells
------------------------

The plan's review of its large-cell section found L1 to L5 on main at b7f06d8. The stage ordering carries out L3 to L5, and the work on poly wires, rail channels and the crossing count that followed it L1 and L2.

L1 Rail channels
   A rail channel lies at 0.285 um and at 3.495 um, Gat_d from the ties, from the rule table and the row template. In a gate column it passes another net only where the gate's poly with its end cap ends Gat_b from the wire, so a near N finger of 0.73 um (starting at 0.71 um) leaves it open and one of 0.74 um closes it, and the crossing count takes each channel site by site. A net whose two gates sit either side of a site with every Metal1 node barred joins through the channel under a 0.73 um finger and finds no path under a 0.74 um one. ocs_case_fa28's 0.74 and 1.12 um fingers close both channels, as the review found.

L2 Pins
   Pins stay the 2 by 2 block. The crossing count now places each signal pin's two tracks at two neighbouring sites along its net, where they leave the most room, and the hand count of five inputs across a joined output rises from 2 to 6 with a pin on the output.

L3 Overflow first
   When the best order overflows, a second search ranks crossing overflow, then sites, then breaks (order::ranked and order::compare_by), from the 4 best distinct orders by overflow and the stage arrangements. Put first, its orders made ocs_case_fa28 fail: its orders of overflow 0 (4 breaks, 29 sites) kept shared nodes after 13 splits, while its orders of overflow 1 (2 breaks, 27 sites) route after 7. The kept orders therefore alternate between the two rankings with the main one first, and the adder is drawn in 43 sites after 7 splits, as before. The ranking is tested with (3 breaks, 0, 30 sites) and (4, 0, 28) in both list orders.

L4 Ordering time
   One count of 769,000 column scores covers every search of a cell: 40,000 for the stage search, 40,000 for the windowed moves, 40,000 for the second search and 649,000 for the improvement runs, whose share stays 6,122 a run, so cells whose runs do not reach their share keep their orders. A cell of one stage runs no stage search. The count does not bring sg13g2_dfrbp_1 within 60 s, and the cell is not routed (benchmark:dfrbp_1_time and benchmark:dfrbp_1_width in signoff/pending).

L5 Block edges
   Windowed moves pair each of the 3 columns before a stage edge with each of the 3 after it. Each sweep over the edges gives every edge an equal part of what is left of the count, so that the last edges of a 40-column row are reached (W2). The tests place a swap at the middle edge of four stages of five columns, which the windowed moves repair at 1,920 column scores and not at 1,919, where a whole-row run needs 8,140.

Review of the stage ordering
----------------------------

A review session that had no part in the change read doc/routing.rst, the diff of ocstrip/ and of the tests, the plan's large-cell section and the third round above, and ran tclsh cases against the code. By an error in its brief, it did not have the work order's own text (the figures and the list of tests), so it judged the change against the plan, the review and doc/routing.rst. It ran no Magic drawing, drc or lvs, no time figure, and no full ordering and routing of ocs_case_fa56 or ocs_case_cmp42e. Ten findings came from it, each with a case that it ran.

W1 Tied instance
   Case: a NAND2 subcircuit whose N stack lists B first, instanced once with both inputs on net A and once on C and D. The tied instance pairs P and N fingers of its inner gates A and B in one column, the mapped order of the other instance cannot hold them, and order::run stopped with ``key "p" not known in dictionary``; with the other instance first it ran. Fix: an instance's kind holds the wiring of its ports, and a mapped order that would leave a column empty is replaced by the instance's own search.

W2 Windowed moves short of the right end
   Case: the compressor case's best arrangement (38 columns, edges at 6, 12, 26 and 32) with the two columns at edge 32 swapped stayed at 19 breaks after the windowed moves of one order, and a 40-column stub with swaps at 20/21 and 35/36 kept both. The moves spent their count on the first two edges. Fix: only pairs across the edge are tried, each sweep shares what is left equally among the edges, and the window count is 40,000 (10,000 an order). window.last_edges repairs both swaps of the stub at 10,000 and neither at 5,000.

W3 Best plain order third
   Case: main orders (0 1 3 0) and the plain (1 1 5 0), second-search order (2 0 9 0); the alternation put the plain order third, against doc/routing.rst. Fix: it is moved up to second after the alternation.

W4 Tests that pass with faults
   Case: ten deliberate changes to a scratch copy (windowed moves never run, the second search ranked by breaks, the alternation reversed, no windowed moves in the second search, arrangements ranked by breaks, 5 arrangements kept, seed runs sorted first, the stage search with new pairings, two-column stages searched, windowed moves ranked by overflow) left both test files passing but one. Added: second.searches (each search's ranking), order.alternate (the alternation and its first order), arrange.overflow_first, arrange.keep (4 kept, no mirror), stages.plain_search (no new pairings, small stages unsearched), window.pairs (the window of 3 on each side). The changes were not run again against the new tests, and "windowed moves never run" and "seed runs sorted first" have no test of their own.

W5 Kept orders statement
   doc/routing.rst said that a cell keeps the orders it had unless a stage order scores better. On ocs_case_fa28 three of the eight old orders drop out for the second search's. The statement now says so.

W6 Narrower try out of visits
   Case: a stub where the order of 25 sites routes and the narrower one of 23 reaches the 2,000,000-visit limit; ocs::place_and_route stopped with the visit error. Fix: the routed order is kept.

W7 Ladder report
   reports/ladder.csv named sources that were not the tree's. The committed report is the one written by the ladder run on the sources of the commit that holds it.

W8 Mirror arrangements
   Case: the two adders of ocs_case_fa56 gave an arrangement and its reverse among the kept four. Fix: an arrangement is kept only when neither it nor its reverse is kept.

W9 Windowed moves start
   edge_improve scored its starting order under any count. It now refuses a count smaller than the order's columns, as improve does.

W10 Instance parameters
   Case: ``x2 ... nd m=2`` flattened to the devices of one instance. The netlist reader now refuses a parameter on an instance line.

Review of the poly wires and rail channels
------------------------------------------

A review session that had no part in the change read the diff of ocstrip/ and of the tests, the plan's large-cell section and L1 and L2, and ran tclsh cases and drawn cells judged with ``signoff run --only drc,lvs``. By an error in its brief, it again did not have the work order's own text, and judged the change against the plan, the review and the rows that signoff/pending quotes. It did not check abutment, lef, pex, antennas, fa28 drawn, fa56, the compressor case or the scan flip-flops.

C1 Free channel nodes claimed
   Case: three inverters A, B, A with B's N finger at 0.73 um; B's route held the unowned channel node under its own gate, because route::join_gates added every candidate of a gate terminal to the tree, and A, barred from Metal1 at B's site, clashed there. Fix: only the nodes fixed to the net join its tree; the drawing carries the gate's poly to a channel node only where the route runs through it.

C2 Channel and track 0
   Case: with C1 fixed, a forced routing put A in the low channel and B's poly on track 0 of the same column, 0.105 um apart, and ``signoff`` drc failed Gat.b. Fix: each channel node and the node of the next track in its column are partners, and a net's drawn poly at one shades the other; a net drawn at both gets poly between them (draw::channel_fills), so it leaves no notch.

C3 Stub across diffusion
   Case: sg13g2_slgcp_1's CLKb ran through the channel node under its own P-only gate at site 13, which stands on CLKbb's N contact, and the drawing carried the gate's poly from 0.285 to 1.73 um across that diffusion (drc Act.c, Cnt.f, Gat.b, Cnt.d and an extra nmos in lvs). Fix: draw::gate_stub draws only to the gate's terminals. The cell is now clean (41 sites after 8 splits in the last ladder run, see C4 and signoff/pending).

C4 Pin charge
   Case: the count charged each pin two tracks at both of its sites, where the net's own wire holds one and its join both; sg13g2_dlhr_1 drew in 28 sites without pins in the count and 30 with them. Fix: one track at each site, none at the net's own join.

C5 Channel count against the router
   Case: the count gave channels at boundaries where the router could not use them (C1), and none where a net entered from its own closed gate or from a contactable track-0 node. Open: the count still takes only gate-to-gate use, and benchmark:overflow_model stands.

C6 Join height at a shared node
   Case: two fingers of different widths sharing a contacted output in the far placement; the count took the tracks of one finger and gave 3 free where the layout leaves 4, depending on the order. Open.

C7 and C8 Planted faults
   Of 11 planted drawing, routing and count faults, the reviewer found 7 passing every test. The stub fix and the shadow of a channel now have tests, and the pin list has one; the others stand as listed in the summary.

C9 Statements
   doc/routing.rst, the dlhr_1 row and a placeholder in signoff/pending and the pin hand count of the test were corrected.

Findings of this project's own runs
-----------------------------------

P1 Metal1 beside the rails
   The first sign-off run of ocs_mux2t_1 failed M1.e at (4.32, 0.31): a track 0.18 um from the 0.44 um VSS rail carried a wire over more than 1 um, where the kit asks 0.22 um. The outer tracks now keep M1.e from the rails, which puts the nine tracks at 0.52 um to 3.24 um.

P2 Metal1 area
   A probe inverter with a bare gate contact pad (0.26 um by 0.16 um) failed M1.d (0.09 um2). Every signal pin is now a block of at least 0.64 um by 0.50 um, and ocstrip/draw.tcl stops with an error on any Metal1 island under M1.d.

Cases of the second reading
---------------------------

S1 Transmission-gate data pins
   The plan's ocs_mux2t_1 fed its data pins straight into the transmission gates, so the S-to-X delay hung on the data pin's driver, which an ideal-source characterisation leaves out, and a data pin's capacitance changed with S. The cell now buffers each data pin with an inverter and drives X from a single inverter, so every input pin drives gates only, and tests/cells/test_input_gates.tcl holds every cell to that rule. The [[spec]] row mux_driver_shift of signoff/ocstrip.toml runs benches/mux_driver.sp on the extracted cell at both corners, with A0 at 0, A1 at 1, a 100 ps ramp on S and 5 fF on X, and bounds the change of the S-to-X delay between an ideal source and 4 kohm on A1 at 2 ps. ``signoff run signoff/ocstrip.toml`` in ``make test`` of .ci/run on a clean clone of main at df1fd43 (2026-12-20) gave 0.384 ps typical and 0.703 ps slow. The row is the only judge of this figure, and the project keeps no second copy of the deck. The change of a data pin's capacitance with S was not simulated.

S2 Side-state screening
   Screening at one interior grid point can drop a state that is slowest at a grid corner, because the switching threshold of its path shifts the delay with slew, and load can reverse the order too. The slowest delay and the slowest output transition need not come from the same state. The characteriser will screen every state at the four grid corners and at the interior point, for delay and for transition separately, and carry each state that is slowest or within 2% at any of them.

S3 Odd function in an even cell
   An odd function written into both the schematic and NAME.tcl of ocs_cmp42e_1 keeps the sum identity and a COUT free of CIN, and the row model agrees with the layout, so only Table II of the transition reference tells the cells apart. The study will check each compressor's COUT and CRY against the plan's table in all 32 states, and commit the Table II values that recompute within 0.01 as fixed pass marks, so that a later mismatch fails.

Findings of the big-cell work
-----------------------------

These were found while ocs_fa_1 and ocs_cmp42e_1 were drawn, from tclsh runs of the ordering and routing and from ocstrip runs on 2026-12-20 and 2026-12-21.

B1 Orders that overflow far are routed first
   The kept orders alternate the main ranking (breaks first) with the second search's (overflow first). For ocs_cmp42e_1 the main ranking's first order overflows by 9 and others by 164 to 295 in the trial circuits, and each unsplit placement of such an order spends about 330,000 grid visits before it gives up with 30 to 290 shared nodes. Open. The larger visit count of a large cell absorbs it.

B2 The crossing count misses the jogs
   Orders of ocs_cmp42e_1 that the crossing count scores at overflow 0 kept 18 to 33 shared nodes unsplit. In one of them 8 to 10 routed nets crossed single boundaries, which the count takes as room, since it gives a boundary the free tracks of its two sites (up to 9) and the rail channels. Every change of track costs a vertical Metal1 run that blocks the tracks it passes, and the count leaves that out. With the count's tracks cut by 2 or 3 the unsplit orders kept 15 to 21 shared nodes, which did not route either. Open (benchmark:overflow_model).

B3 Routing depends on the nets' names
   ocs_cmp42e_1 with A and CIN exchanged in its schematic is the same circuit with two nets renamed, but ordering and routing break ties by name. With 30 passes the cell routed after 24 splits and the renamed one kept 5 shared nodes, and 4 after 30 splits. Fix for this cell: above 30 fingers a split placement negotiates longer (5 passes for every 3 fingers), and both then routed at 110 sites. The dependence on names stays.

B4 Twin orders of equal instances
   Two instances of one subcircuit give kept orders that differ only by which instance stands where, with equal scores, so half of the compressor's eight kept orders were twins of the other half. Open.

Third review of the project
---------------------------

A review of main at bd1773b planted changes in scratch clones and ran the tests against each. Every finding below names the planted change that the new test fails on.

T1 Arrangement runs
   With the three lines that start an improvement run from each kept stage arrangement removed, every ordering test passed, because order.share_all_runs accepted 98 to 106 main runs. It now asks for exactly 2 x (49 + k) runs, k read from order::arrange, and arrange.main_runs checks on ocs_case_fa28 (k = 3) that runs 50 to 52 of each set start from the arrangements in order.

T2 Job cap
   With the runner's cap removed every test started at once, and the runner test only read the printed cap. Two listed commands now take one lock folder for a second each, and under TEST_JOBS=1 both must pass, while under TEST_JOBS=2 one must find the lock taken.

T3 Repeated logic check
   The compressor tests simulated all 32 states at both corners, as ``signoff`` logic does on the extracted layout. They now compare the functions with the plan's table and count the transistors, and take under a second. The case's schematic is compared with its model only by cases_logic, which stays open until the case routes.

T4 Picks in one order
   pin_blocks passed with the first boundary taken instead of the roomiest, and overflow passed with the near placement alone. The new pin cases have their single roomiest boundary in the middle and at the end, each with its mirror. No pair of the kit's widths gives a shorter far join (order.far_never_roomier walks every pair in 5 nm steps), so order.overflow_lower_placement swaps the two placements' joins with a stub to show that the lower count is kept.

T5 Partner penalty
   With the penalty for entering a channel node whose partner another net owns deleted, the router tests passed. channel.partner_owned forces a net through such a node with one Metal1 track open and fails when the route stays in the channel.

T6 Extra pins in the proof
   With the loop that refuses an output outside the kind's deleted, the proof tests passed, and the message read "a adder". Cases with an extra output and an extra input now fail with the cell and the pin named.

T7 Listed misses
   A change that left 80 shared nodes in ocs_case_fa56 instead of 7 still counted as its listed miss. Each routing miss now parses the shared count and prints its listed line only when it is no worse than its figure in signoff/pending, and a listed test that passes fails the run. The review of tg2ser's figure found its last split placement at 1 shared node, not 2, and the figure was lowered.

T8 Faults that pass the gate
   A VDD rail drawn 0.005 um low, and P7 of ocs_fa_1 gated by CN (146 uA from VDD with CIN high, 55 sites against 33), passed drc, abutment, lvs, pex, lef, original, logic and rebuilt. tests/tech/test_drawn.py compares every drawn cell with the row template, benches/idd_static.sp bounds each cell's static current in every state, and a width row holds each cell at its present width. Both faults are [[fault]] entries. The drawn test also found pSD 0.005 um past the template's PMOS box at both ends of every cell, which stays a listed miss (test:drawn_psd in signoff/pending).

T9 Style
   benches/big_transient.sh and tests/cells/levels.sh began with usage and summary text, the README's ladder section and this page's opening carried run history, and a comment in order::run told how the search used to work. Each was reworded.

T10 CI on two cores
   A clean clone of bd1773b on two cores of a loaded machine passed in 57 minutes, 33 of them in tests/ocstrip/test_worst.sh. ``make test`` now prints each step's time and the runner each test's. With the repairs, a clean clone on two cores of an otherwise idle machine passed in 1673 s and one on eight cores in 1363 s, and doc/budget.md gives each step against the plan's lines. The unit tests (617 to 750 s, test_worst.sh alone 616 to 645 s), the layouts (278 to 292 s) and, on eight cores, the sign-off run (468 s) are past their lines, which stays open as roadmap:ci:budget_lines.

