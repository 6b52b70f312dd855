# ocstrip

ocstrip is a transistor-level cell layout synthesiser for IHP SG13G2. It reads the SPICE netlist that xschem writes for a cell and draws, inside Magic 8.3, a layout that abuts sg13g2_stdcell in its 3.78 um row. The repository also holds the cells it makes for carry-save arithmetic (an XOR/XNOR module, a multiplexer, a full adder and the even 4-2 compressor) with the views a digital flow takes: netlist, Magic layout, LEF and Verilog.

## Setting up and testing

On a machine with the tools below, these two commands are the whole set-up:

    make          # netlists, layouts, LEF and Verilog of every cell, under build/
    make test     # the project's tests, the proof, drc and lvs of the test cells, then signoff run signoff/ocstrip.toml

`make test` fails when any test or any sign-off run fails. `make test` draws the cells and the test cells JOBS at a time, and tests/run.sh runs the tests of tests/list side by side, at most TEST_JOBS at a time, and reports each in list order with its log in build/log. Both counts are one a core unless set. The test cells named in the Makefile's CASES list are drawn under build/cases by `make cases` and judged with `signoff run signoff/cases.toml --only drc,lvs`. They never leave build/. Three more netlists in tests/cases/cells/ are not drawn by `make cases`: ocs_case_fa56 and ocs_case_tg2ser are drawn by their own tests, which are listed misses (tests/misses), and ocs_case_tgate is an input of tests/cells/test_input_gates.tcl only. A routing test that is a listed miss prints its listed line only when its cell keeps no more shared nodes than the figure of its row in signoff/pending, at the same stage, and fails with another line when it is worse. A listed test that passes fails the run, so that its row in tests/misses and its row in signoff/pending are removed in the same change.

ocs_case_cmp42e, an even 4-2 compressor of 76 transistors, is a hierarchical xschem schematic of three ocs_xnx2_1 and one ocs_mux2t_1 instance and a carry stage (COUT and CRY as AOI gates with inverters), kept as a harder case beside the library's 60-transistor ocs_cmp42e_1. `make cases` netlists it into build/cases/netlist with `views/netlist.sh CELL OUTDIR FOLDER`, and tests/cells/test_cmp42e_case.sh checks that it flattens to 76 transistors and that its Verilog model is the plan's even compressor in all 32 input states. Its schematic is compared with that model only by its logic check in signoff/cases_logic.toml, which stays open until the case routes. It is not routed, even with the counts that ocstrip gives 76 fingers, so tests/ocstrip/test_cmp42e.sh draws it as a listed miss, and its drc and lvs in signoff/cases.toml and its logic in signoff/cases_logic.toml (run by `make test` with `--only logic`) stand open in signoff/pending. `make views` copies the built views into cells/NAME/, where they are committed.

Every target runs one Python, `$PYTHON_EXE` where it is set and python3 otherwise, and it must carry the klayout module. The tests pass with the system python3 (klayout 0.30.8) and with `$PYTHON_EXE` (klayout 0.30.12). Set `PYTHON=...` on the make command line to choose another. Every target also sets PDK=ihp-sg13g2 for the programs it starts, because the kit's ngspice and Magic set-up read PDK and the shell may name another kit.

The project needs these tools on PATH, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`:

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every cell: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed, rebuilt |
| Magic 8.3 | the synthesiser, GDS and LEF output |
| xschem 3.4 | netlists from the schematics |
| ngspice | the benches in benches/, run by `signoff`, and the timed transient (benches/big_transient.sh) |
| Python 3 with the klayout module | the rule table, the row template and ladder tests |
| pgrep (procps) | the test of ocstrip/run.sh under a signal |
| tclsh 8.6, Icarus Verilog | unit tests, the proof, the Verilog check and the compressor models |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/ocstrip.toml` means the library is signed off. While rows stand in signoff/pending, the last line is `SIGNOFF OPEN`, and no release is cut. The `roadmap:` rows of that file list every cell, view, study item and fault of the plan that is not built yet.

## Cells

| Cell | Function | Transistors | Width (sites) | Breaks | Splits | Routing passes | Compared with | Its width (sites) |
|---|---|---|---|---|---|---|---|---|
| ocs_xnx2_1 | X = A ^ B and XN = !(A ^ B), both static CMOS outputs | 12 | 14 | 1 | 0 | 12 | xor2_1 beside xnor2_1 | 16 |
| ocs_mux2t_1 | X = S ? A1 : A0, input inverters, transmission gates, output inverter | 12 | 13 | 0 | 0 | 16 | mux2_1 | 10 |
| ocs_fa_1 | full adder: SUM = A ^ B ^ CIN, COUT = A B + CIN (A ^ B) | 26 | 33 | 5 | 1 | 21 | Yosys mapping | 28 |
| ocs_cmp42e_1 | even 4-2 compressor: SUM = P ^ CIN, CRY = P ? CIN : (k == 4), COUT = k >= 2 | 60 | 110 | 13 | 23 | 33 | Yosys mapping | 67 |

In the compressor, k = A + B + C + D and P = A ^ B ^ C ^ D. The widths, break counts, splits and routing passes are those that `make` wrote into build/report/NAME.order on 2026-12-21. ocs_mux2t_1 has its transmission-gate pair in two split columns. Each of its six columns meets its neighbours at a contacted node, so 13 sites is the least width of its circuit on the site grid. Every input pin of a cell drives transistor gates only, so a driver sees a fixed gate load and the Liberty tables need no driver term (tests/cells/test_input_gates.tcl checks this for every cell, expanding the compressor's subcircuits).

The full adder and the compressor are built on the XOR/XNOR module with its NAND2 node brought out (M = !(A B)), so the carries are single gates of NAND nodes:

| Cell | Circuit |
|---|---|
| ocs_fa_1 | module of A and B (X, XN, M), an inverter to CN, a transmission-gate pair selected by CIN between X and XN with an inverter to SUM, and COUT = !(M (CN + XN)) as an OAI21 |
| ocs_cmp42e_1 | modules of A and B (X1, MAB) and of C and D (X2, MCD), a third module of X1 and X2 (P, PN, M3), COUT = !(MAB MCD M3) as a NAND3, a gate pair selected by CIN between P and PN with an inverter to SUM, and CRY = !(P CN + PN (MAB + MCD)) as a 10-transistor AOI |

Every output is driven by a static CMOS gate, and the transmission gates pass only nodes that such gates drive. tests/cells/test_cmp42e_cell.sh checks that the compressor's schematic flattens to 60 transistors and that its functions, through the Verilog view, are the plan's even compressor in all 32 input states. `signoff`'s logic check simulates the extracted layouts of all four cells in ngspice in every input state at the typical (1.2 V, 25 C) and slow (ss, 1.08 V, 125 C) corners.

The Yosys widths are the mapping of the cell's Verilog view (build/verilog/NAME.v) onto sg13g2_stdcell with `yosys -p "read_verilog NAME.v; synth -top NAME; abc -liberty LIB; stat -liberty LIB"`, LIB being the kit's sg13g2_stdcell_typ_1p20V_25C.lib, in Yosys 0.69 on 2026-12-21: 50.80 um2 (28 sites) for the full adder, as two xnor2_1, o21ai_1, nand2_1 and inv_1, and 121.53 um2 (67 sites, 12 cells) for the compressor. The figures given when the cells were planned, 27 and 64 sites, were not reproduced with this command. The compressor is 1.64 times its mapping, because its 60 transistors cross more nets at a column boundary than the router's tracks hold and the router widens it by 23 split sites (doc/routing.rst). It routes only with the larger counts that ocstrip gives a cell of more than 30 fingers.

One characterisation transient of the compressor's extracted netlist, seven copies at the kit's seven loads with the slowest input transition at the slow corner, takes 55 s on one ngspice thread (benches/big_transient.sh, doc/design_review.rst R5).

### The proof

`make proof` runs study/proof.tcl over cells/. For every compressor (a cell named ocs_cmp42*, with inputs A, B, C, D and CIN and outputs SUM, CRY and COUT) it evaluates the functions of cells/NAME/NAME.tcl on all 32 input vectors, checks that SUM + 2 (CRY + COUT) equals the count of ones, and checks that COUT does not depend on CIN. For every full adder (ocs_fa_*, inputs A, B and CIN) it checks SUM + 2 COUT on all 8 vectors. It fails on a missing NAME.tcl, a missing or unparsed function, a missing pin or one other than the kind's, naming the cell and the pin, and any vector that breaks the identity, naming the cell and the vector, and it writes build/report/proof.txt only when every cell passes. tests/study/test_proof.tcl holds a case of each, with the cells under test written from tests/cases/proof/.

### Planted faults

Each [[fault]] entry in signoff/ocstrip.toml plants a patch from tests/faults/ in a copy of the project, and its build redraws the one cell that shows it.

| Fault | Patch | Build | Must fail |
|---|---|---|---|
| CIN and A exchanged at the compressor's inputs in its schematic | cmp42e_cin_swap.patch | `make build/mag/ocs_cmp42e_1.mag` | `logic` |
| the same exchange in the compressor's functions | cmp42e_function_swap.patch | none | `make proof`, with "COUT depends on CIN" |
| the VDD rail's top edge drawn 0.005 um low in ocstrip/draw.tcl | draw_vdd_rail_low.patch | `make build/mag/ocs_xnx2_1.mag` | `make check-drawn`, the drawn cells against the row template |
| P7's gate moved from CIN to CN in ocs_fa_1, a diode-connected PMOS that draws about 146 uA with CIN high | fa_p7_gate_cn.patch | `make build/mag/ocs_fa_1.mag` | the spec row fa_idd_max |

## How a cell is drawn

You write the schematic in xschem with sg13_lv_nmos and sg13_lv_pmos, and cells/NAME/NAME.tcl with the pins and output functions in Liberty syntax. `make` then runs these stages:

| Stage | Program | Result |
|---|---|---|
| netlist | views/netlist.sh (xschem in batch, `lvs_netlist` set) | build/netlist/NAME.spice |
| layout | ocstrip/run.sh (Magic with ocstrip/*.tcl) | build/mag, build/gds, build/lef, build/report/NAME.order |
| Verilog | views/verilog.tcl | build/verilog/NAME.v |

The synthesiser folds wide devices into fingers of at most 1.20 um (P) and 0.96 um (N), pairs each P finger with an N finger of the same gate net in one poly column, and orders the columns from random Euler trails through the diffusion graphs (a fixed seed and a fixed number of tries), improved by swaps, moves and reversals. A cell of more than one stage (a top-level instance of a hierarchical schematic, or a group of transistors joined through source and drain) also orders each kind of stage on its own, arranges and flips the stages for the fewest nets crossing each boundary, starts more runs from those arrangements and tries moves around each stage edge. A second set of tries may also pair fingers anew, including a P and an N finger of different gate nets in one split column when their widths add to at most 1.90 um, as the halves of a transmission gate. Neighbouring fingers share their node whatever their widths, with the diffusion stepping between the two gates. An order is scored by its breaks in diffusion, then by the nets that must cross each site boundary in Metal1 beyond the tracks left free there (after contacts, joins, pins and the rail channels), then by its width, then by the span of its nets. Poly lines sit at site centres. Neighbouring gates are one site apart over uncontacted shared diffusion, two sites apart over a contacted one, and three sites apart across a break.

Routing uses Metal1 and GatPoly only, on a grid of site-centre columns and nine Metal1 tracks 0.34 um apart. A poly node is made wherever a bare 0.13 um wire keeps clear of diffusion, and a gate takes its contact only where a poly pad does, so a pad is drawn only under a contact. Two more rows of poly run along the rails, below the N band and above the P band, and pass a gate of another net only where its finger leaves them room. Poly runs between neighbouring nodes where it fits, and a diffusion node is contacted only on the tracks its net's route takes. Each finger is placed near the gap between the bands or as far from it as one contact track allows, and every kept order is routed in both placements. Each signal pin is a Metal1 block of two columns by two tracks, so it covers a Metal2 track (x = 0.48 k) and takes a Via1. The router negotiates congestion over the best orders, and after one routes it tries only the narrower ones. When none routes, the closest is split: sites free of diffusion are added at the boundaries nearest the congestion, where poly can carry a net under the Metal1 of others. doc/routing.rst describes the model in full.

Every dimension comes from tech/rules.tcl, which tech/rules.py writes from the kit's sg13g2_tech_default.json, or from the row template in tech/template.tcl, whose numbers tests/tech/test_template.py compares with sg13g2_inv_1 in the kit's GDS and LEF. The template derives the edges of the two diffusion bands from the rule table, each as the tightest of the rules that bound it:

| Band | y range (um) | Bound by |
|---|---|---|
| P diffusion | 2.06 to 3.30 | NW_c above the NWell edge, pSD_i below the top of the pSD box |
| N diffusion | 0.48 to 1.44 | pSD_j above the substrate tie's pSD, NW_d below the NWell edge |

### Limits

A cell may fold into at most 96 fingers. The largest cells the project plans are 4-2 compressors of 68 to 76 transistors (ocs_case_cmp42e has 76), and the largest netlist of sg13g2_stdcell (sdfrbp_2) folds into 50 fingers, so the limit only stops a slip such as `w=200u` for 2.00u, or a width without a unit, which SPICE reads as metres. The count is made before any finger is built, and a hierarchy that flattens to more devices than the limit is refused before it is expanded.

Every search is bounded by a count, so that no netlist can keep Magic busy without end and the same netlist always gives the same layout:

| Search | Bound |
|---|---|
| improvement runs | 49 in each of two sets, first without and then with new pairings, each set starting from the netlist's own order and 48 Euler tries from seed 4242, and one more in each set for each of up to 4 stage arrangements |
| sweeps | 24 a run |
| column scores | 769,000 a cell: 40,000 for the stage search, 40,000 for the windowed moves at stage edges, 40,000 for the second search by overflow, and 649,000 for the improvement runs, 6,122 a run |
| kept orders | 8 |
| negotiation passes | 30 a placement, and fewer when 10 passes in a row bring no new fewest count of shared nodes; a placement still gaining at its 30th pass goes on while each pass brings a new fewest count, up to 60; above 30 fingers a split placement takes 5 passes for every 3 fingers (100 for ocs_cmp42e_1), up to twice that while gaining, with a stall of a fifth of them |
| unsplit placements | each kept order near and then far, after one routes only the narrower ones, and a placement after the first is started only while at most half of the cell's grid visits have been spent |
| split placements | at most 2, each split in up to 6 rounds and at most 16 times, or 2 times for every 5 fingers where that is more (24 for ocs_cmp42e_1) |
| grid visits | 2,000,000 for a cell of up to 30 fingers, and above that 2,000,000 x (fingers / 30)^3, at most 16,000,000 |

A run checks its share before it scores an order and stops when that order's columns would take it past 6,122, so it never scores more, and every other search checks its own part of the cell's count the same way. A share smaller than the finger limit is refused, because the starting order of a run must fit in it.

A netlist of 96 fingers, each in a column of its own (tests/cases/limits/worst_fingers.spice), stops with status 1 and `ocstrip: worst_fingers: route: routing stopped at the limit of 16000000 grid visits`, and tests/ocstrip/test_worst.sh asserts that message. ocstrip/run.sh ends Magic when it is itself stopped by a signal, and keeps no view of that cell.

### Refused netlists

A netlist that ocstrip cannot draw stops the layout stage with `ocstrip: CELL: STAGE: message`, and nothing of that cell is left in build/. The netlist stage refuses an unknown model, a floating gate, a port with no device, a width below the kit's minimum, a number with a suffix other than SPICE's scale factors (t, g, meg, k, mil, m, u, n, p, f, each with an optional unit letter m), a device or a port named twice, a subcircuit defined twice, a parameter on a subcircuit instance, and a garbled or binary file. The fold stage refuses a cell past the finger limit and gives the count. Magic's log is kept in build/log/ocstrip.CELL.log only when the cell is built. Set OCS_DEBUG to have a failed run print the whole log.

## Ladder benchmark

    make ladder                    # every cell of the kit's CDL, drawn and judged under build/ladder
    make ladder LADDER_WORKERS=4   # the same with four workers instead of one a core

`make ladder` measures ocstrip against the kit's hand layouts. It reads every subcircuit of the kit's sg13g2_stdcell CDL from `$PDK_ROOT` at run time, draws each with ocstrip under build/ladder, judges the drawn cells with `signoff run build/ladder/ladder.toml --only drc,lvs`, and writes reports/ladder.csv. The netlists are written only under build/ladder, and the layouts never leave build/. Every cell is drawn from a copy of ocstrip/ and tech/ taken when the run starts, so an edit made during the run does not mix two versions. The cells are dealt round-robin in CDL order to a fixed number of workers. The ladder is a benchmark and is not part of `make test`.

| Result | Meaning |
|---|---|
| clean | drawn, and passes drc and lvs |
| drc, lvs, drc and lvs | drawn, and fails that check |
| not routed: MESSAGE | the route stage stopped, with ocstrip's message |
| refused: REASON | an earlier stage refused the netlist, for example a length other than 0.13 um or a cell with no devices |
| failed: STAGE: MESSAGE | ocstrip stopped in a later stage or crashed, and the run exits with status 1 |

The ratio column is the drawn width over the kit's width in sites of 0.48 um, and the seconds column is a benchmark figure only. The last line gives the drawn and clean counts out of all cells and out of those ocstrip accepts, the median ratio of the clean cells, the wall time and a hash of the ocstrip sources that were drawn. The report is replaced only when a run completes.

The plan_breaks column is the plan's break count, taken from the order that each .order report lists, and split_columns counts the split-gate columns. The committed report is from the run of 2026-12-21 on the 8-core machine (`make ladder LADDER_WORKERS=6`, ocstrip sources 90b329c409af, 19 min 19 s beside a `make`), which ended with this summary:

    drawn 64 of 84 (64 of 73 accepted), clean 64 of 84 (64 of 73 accepted), median width ratio 1.43 over clean cells, break count the plan's on all 64 drawn, wall time 1159 s

Every drawn cell was clean. The nine cells that were not routed are flip-flops of 32 to 48 devices, and signoff/pending lists them with their figures. The widest ratios are mux4_1 (2.43, 51 sites after 12 splits), slgcp_1 (2.41) and einvn_8 (2.27). Of the 64 clean cells, 45 have no break, and their median ratio is 1.40.

The ratio to the kit's hand layouts is a figure, not a bound, because the plan's pitch model cannot reach the kit's widths. Poly lines sit on the 0.48 um site grid, so a contacted node costs two sites (0.96 um), where the kit's hand cells place gates 0.51 um apart across a contact. The bound is the least width of the pitch model itself (1, 2 or 3 sites a boundary), found by the same exact search over pairings, orders and orientations as the break count. It stands open in signoff/pending (benchmark:ladder_width_floor) until the exact peer computes it.

## Sign-off

signoff/ocstrip.toml lists the cells and the views, and includes the locked limits in signoff/ocstrip.limits.toml (a copy of the shared lock). Its [[rebuilt]] entries compare each committed view in cells/ with the one just built, so every generator is deterministic. Magic's timestamp in the .mag is fixed to one constant, and the template's pSD box is written into the .mag as the MASKHINTS_PSD property, which Magic 8.3.629 does not save by itself.

Beside the drawn checks, the configuration holds [[spec]] rows that `signoff` judges on the extracted netlists at both corners:

| Rows | Bench | Bound |
|---|---|---|
| mux_driver_shift | benches/mux_driver.sp | the S-to-X delay of ocs_mux2t_1 moves by at most 2 ps when A1 is driven through 4 kohm |
| xnx2_idd_max, mux2t_idd_max, fa_idd_max, cmp42e_idd_max | benches/idd_static.sp | the static VDD current of each cell in its worst input state, at most 1.5 times the cell's transistor count times the kit's leakiest drive-1 combinational cell per transistor at slow_1p08V_125C (223.2 pA, from sg13g2_dlygate4sd3_1) |
| xnx2_width, mux2t_width, fa_width, cmp42e_width | none (the cell's width_um, its bounding box with the NWell 0.24 um past each side) | each cell's present width, so that a cell grows only by a change of its row |

The static-current bench steps every cell through all its input states, holds each for 50 us and averages the current over the last 10 us, because a node left between two off devices (n3 of ocs_xnx2_1 with A and B high) charges through leakage alone for about 30 us at 25 C. `$PYTHON benches/idd_bound.py` reads the kit's Liberty and CDL and prints the per-transistor figures and each cell's bound, and tests/benches/test_idd_bound.py checks its pick and conversion on small Liberty files and compares its bounds on the kit with the spec rows. The worst states measured at slow_1p08V_125C were 1.42 nA (ocs_xnx2_1), 1.99 nA (ocs_mux2t_1), 3.16 nA (ocs_fa_1) and 6.75 nA (ocs_cmp42e_1), by `signoff sim signoff/ocstrip.toml idd_static` on 2026-12-21 on the layouts of main at bd1773b.

tests/tech/test_drawn.py compares the rails, the NWell box, the tie Activ strips and the pSD boxes of every drawn cell in build/gds with the numbers of tech/template.tcl, exactly on the 0.005 um grid. Its pSD outline check stays a listed miss, because every cell carries pSD 0.005 um past the template's PMOS box at both ends: Magic grows pSD by 0.18 um from a P diffusion that ends 0.105 um inside the cell edge.

The design review of the plan, with the test or run that covers each finding, is in doc/design_review.rst. doc/budget.md gives the time of each step of CI with the runs that measured it.
