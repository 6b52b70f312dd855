Placement and routing model
===========================

ocstrip routes a cell in one 3.78 um row with Metal1 and GatPoly only, using Cont as the via between them. Metal2 is left to the block router. The model below is what ocstrip/place.tcl, ocstrip/route.tcl and ocstrip/ocstrip.tcl build.

Grid
----

Metal1 nodes sit at every site centre (0.48 um pitch) on nine tracks from 0.52 um to 3.24 um, 0.34 um apart. The outer tracks keep M1.e from the rails. A poly node sits at a site centre and track where a bare 0.13 um wire keeps Gat_d (0.07 um) from every diffusion. It is contactable, and a Metal1 node reaches it through a gate contact, only where a 0.30 um square pad keeps Gat_d as well, so that the contact cut keeps Cnt_e. A pad is drawn only where a contact sits. The tests use the square measure, which is never looser than the deck's.

Two more rows of poly nodes run along the rails, outside the Metal1 tracks, as the kit's own cells carry poly there. The channel below the N band lies at 0.285 um, where a wire keeps Gat_d from the substrate tie (which ends at 0.15 um), and the channel above the P band at 3.495 um, Gat_d below the well tie (which starts at 3.63 um). place::derive takes both from the rule table and the row template. A channel node takes no contact. In a gate column it passes another net where the gate's poly, with its end cap (Gat_c), ends Gat_b from the wire, so an N finger must start at 0.71 um or higher for the low channel and a P finger end at 3.07 um or lower for the high one: a 0.73 um N finger placed near starts at 0.71 um and leaves the channel open, and a 0.74 um one starts at 0.70 um and closes it (review L1). Where the gate's own poly, carried down or up to the channel, keeps Gat_d from diffusion, the channel node is also a terminal of that gate, and a gate that closes the channel keeps the node for its own net. A free channel node joins the gate's net only where its route runs through it, and the drawing carries the gate's poly to a node of the column only where that node is one of the gate's terminals. A channel node lies 0.235 um or less from the node of the next track in its column, closer than Gat_b for two wires, so a net's drawn poly at one shades the other, and a net drawn at both gets poly between them. A split column has no channel node.

.. list-table::
   :header-rows: 1

   * - Resource
     - Where it is allowed
   * - Gate contact
     - any poly node of a gate's column, inside the drawn gate or on poly carried past its end cap, so a narrow finger leaves room in its own band
   * - Poly wire (0.13 um)
     - between neighbouring poly nodes, including the rail channels, where the wire keeps Gat_d from diffusion, never from one gate to a gate of another net
   * - Poly node
     - where a bare wire keeps Gat_d from diffusion; a contact and its pad only where the pad keeps Gat_d too
   * - Diffusion contact
     - on the tracks that the net's route takes at a contact site; a site is given at each end, each break and each shared node with more than two uses, and a shared node of a series stack has none
   * - Metal1 across diffusion
     - anywhere, at a small extra cost where another net's contact could sit
   * - Pin
     - a Metal1 block of two sites by two tracks, as before (review R15)

A gate's poly joins all of its column's poly nodes, so once the router reaches one of them it may leave from any other. A node of a gate's column outside the drawn gate is made only where the poly back to the gate also keeps Gat_d from diffusion. A pad also keeps other nets' poly off the tracks just above and below it in the same column, because those would sit 0.04 um from it (Gat_b is 0.18 um). The router claims these shadow nodes with the pad. Another net's poly there is a clash, while two pads whose shadows meet on the track between them are 0.38 um apart and do not clash. Where a pad and its own net's poly on the next track turn different ways, ocstrip/draw.tcl fills the space between them at pad width, because it would otherwise leave a 0.125 um notch.

Finger placement
----------------

Each finger is placed in its band in one of two ways, and every order is tried in both.

near
   The finger covers the most contact tracks next to the gap between the bands. Contacts of an output then join across the fewest tracks.

far
   The finger sits as far from the gap as one contact track allows. A narrow finger then leaves the edge of the gap free, which adds gate-contact heights and poly tracks. With 0.74 um fingers in both rows, the gap holds poly on tracks 3, 4 and 5, so a net can pass under a Metal1 line on track 4.

Unequal fingers
---------------

Neighbouring fingers of one row share their common node whatever their widths, as the plan's break count assumes, so an inverter into a wider one shares VDD and VSS with no break (tests/cases/cells/ocs_case_inv2w, 5 sites). Each finger keeps its own height under its gate, placed near or far as above. Every finger of one placement holds the same contact track, and a split column's fingers hold it where their widths allow, so the heights of two neighbours overlap. Where they differ, the diffusion steps between the two gates:

- at a step of one site with no contact, each finger's own diffusion ends Gat_a/2 + Act_c = 0.295 um from its gate centre towards the other, which is Act_c past its own gate and 0.120 um (above Gat_d) from the other gate;
- at a contacted step, each finger's own diffusion ends 0.15 um past the contact, 0.265 um from the other gate, and the contact may sit on any contact track of either finger;
- a third box over the heights that both fingers hold joins the two gates; a placement where that overlap is under Act_a (possible next to a split column) is passed over.

place::derive checks both distances from the rule table. Folding splits a device into fingers that differ by at most one grid step. tests/cases/cells/ocs_case_notch holds an uncontacted step of unequal fingers in both rows.

Split-gate columns
------------------

A P finger and an N finger of different gate nets may share one column, as the two halves of a transmission gate or a clocked inverter do, when their widths add to at most 1.90 um. That limit is the P band top (3.30 um) less the N band bottom (0.48 um), less 0.22 um between each finger and its own gate contact (the pad's 0.15 um and Gat_d, the same as the cut's 0.08 um and Cnt_e), less 0.48 um for two contacts one above the other (two 0.30 um pads and Gat_b); it is review R13's.

place::split_geometry places the two fingers for the placement. In the near placement the N finger's ceiling is first as high as the P finger allows and each finger sits as close to the gap as a contact track inside it allows, so both hold the tracks next to the gap as their neighbours do. In the far placement both fingers are first placed far, as their neighbours are. Other ceilings (half of the room the widths leave, then the lowest) follow when the first leaves no contact track. It puts the N half's contact 0.22 um above its finger, on a track where the room allows, and the P half's at least 0.48 um above that, and gives each contact the nearest pair of Metal1 tracks whose Metal1, carried from the contact to its track, keeps M1_b. Each poly half runs from its end cap to its own contact, so the halves keep Gat_b.

For routing, each half has one poly node, on its contact's track. A Metal1 node of the column within 0.34 um of a contact takes only that contact's net, which the drawing joins to the contact across the pad's width so that no notch is left, and no net where both contacts reach. A contact's poly may leave sideways along its track to the next column's poly node, where a pad there keeps Gat_d from diffusion, with a jog in its own column from the contact's height to the track, where the jog keeps Gat_b from the other contact and both keep Gat_d from diffusion. Narrow or wide fingers beside the column often leave no such node, and then the contact is reached in Metal1 only. Two split columns whose gates cross, as those of a transmission-gate pair do, then route with one net in poly under the other's Metal1 (ocs_mux2t_1, 13 sites). A finger beside a split column's finger that shares a node of two uses with it keeps one site away with no contact (a spaced step), because its diffusion step at 0.295 um would come within Gat_d of the split column's contacts.

The ordering makes split columns by exchanging the N fingers of two columns, which also joins two lone columns, and parts a column into two lone columns; the score, with width after breaks and overflow, chooses between them. The tries run twice from the same seed, first with no new pairings, as the search was before split columns, and then with them, and the best order of the first run is kept second among the candidates at the latest, because split columns take Metal1 near the gap that routing may need. When no candidate routes unsplit, the two placements that are split are the closest of all and the closest of the other kind.

The .order report counts split columns (split_columns) and lists a split column as ``site N gates PNET NNET``.

Ordering score
--------------

Orders are compared on breaks, then crossing overflow, then width in sites, then the summed span of the nets. The overflow counts, at each boundary between two sites, the nets that must cross it in Metal1 beyond the tracks that the sites beside it leave free:

.. list-table::
   :header-rows: 1

   * - Site
     - Tracks taken of nine
   * - gate
     - 1
   * - each diffusion contact
     - 1
   * - each supply contact
     - 2 (the contact and the track beside the rail)
   * - a net contacted in both rows (a joined output)
     - 5 (the tracks from the upper N contact track to the lower P contact track)
   * - a split column
     - 3 (its two gate contacts and the track between them)

Neighbouring columns of one gate net are joined by poly and take no track; a split column's gate nets are not counted as joined. A join takes the tracks from the N finger's highest contact track to the P finger's lowest, which depend on both fingers' widths and on the placement, and the count is made for the near and the far placement and the lower is kept (with the kit's widths the far joins are never shorter). Each signal pin's block of two tracks at two neighbouring sites goes to the boundary along its net with the most room, the first of equals, in the order of the ports. The net's own wire holds one of the two tracks at each site, so the pin takes one more at each, and none at a site of the net's own join. Each rail channel adds one to the room at a boundary where it is open at both sites and its open run holds a gate column on both sides. The count takes a gate as the only way into a channel, while the router may also enter one from a track node next to it (review C5). An order that overflows is therefore replaced by another before any site is added, because an added site beside a joined output gives no track (review R14).

The count is a necessary condition, not a sufficient one. Over the ladder's netlists, 170 of the 278 kept orders of overflow 0 route unsplit in one of the two placements, and 6 of the 70 that overflow. Before pins, each placement's joins and the rail channels were counted, and before poly wires without pads and the channels were routed, it was 171 of 276 and none of 74 (tclsh runs of the ordering and of route::run on each kept order, 2026-12-20, on main at 3cfe26b and on the change that added them, before its review fixes C1, C2 and C4).

Stage ordering
--------------

A large cell is ordered from its stages. ocstrip/netlist.tcl flattens the hierarchy of an xschem netlist into devices, but it keeps on each device the name of the top-level instance it came from (its block), that instance's subcircuit (its kind) and its name inside the instance. Deeper levels are flattened into their top-level instance. fold.tcl carries the three names onto each finger. order::stages then makes the stages:

- each top-level instance is one stage, whose kind is its subcircuit with the wiring of its ports (for each port, the first port on the same net), so that an instance with tied inputs is a kind of its own;
- the other fingers are split into channel-connected components, the fingers joined through source and drain with VDD and VSS left out, and each component is a stage of its own kind.

A cell of one stage skips the stage search. For the others, each kind is searched once with the present search (the paired order and 6 Euler tries, without new pairings), and every other instance of that kind takes the same order, finger by finger, through the names inside the instance. A mapped order that would leave a column empty is replaced by a search of that instance's own. A parameter on an instance line (such as m=2) is refused, because flattening would drop it. A stage of one or two columns is not searched, because the arrangement flips it. The arrangement then places the stage orders in a sequence and flips each of them. It starts from the netlist's sequence, moves one stage to another place or flips one while that lowers the score ranked by crossing overflow, then sites, then breaks, and starts again from shuffled sequences until its count is spent. Its best 4 distinct arrangements, of which none is another reversed, start improvement runs of their own in both sets, after the netlist's order and the Euler tries. Their results sort after the others among equal scores, so the main ranking keeps the orders it had unless a stage order scores better. When the second search runs (below), half of the kept orders are its own, and some of the main ones drop out.

The whole-row runs take their pairs from the left end of the row, and a run of a long row spends its share before it reaches the middle (review L5). The windowed moves therefore take the 4 best distinct orders and try, at each edge between two stages from left to right, every swap, reversal, move and new pairing of a column among the 3 before the edge with one among the 3 after it. Each sweep over the edges gives every edge an equal part of the count that is left, so that the last edges of a long row get moves as well, and the sweeps go on until one finds nothing better or the count is spent.

When the best order still overflows, a second search improves the 4 best distinct orders by crossing overflow and the arrangements, ranked by overflow, then sites, then breaks, because a break costs three sites and a contacted node two (review L3). The kept orders then alternate between the main ranking and this one, the main one first, and the best order without new pairings is still moved up to second. With the second search's orders first, in a run of this change before the alternation was added (2026-12-20), ocs_case_fa28's orders of overflow 0 (4 breaks, 29 sites) still had 4 shared nodes after 13 splits and the adder was not drawn, while its orders of overflow 1 (2 breaks, 27 sites) route after 7 splits in 43 sites, because the count leaves out pins and joins (R20).

Routing and splits
------------------

The router negotiates congestion over all nets. VDD and VSS are routed first, because each of their stubs has one place, then the other nets by span, shortest first. Each pass routes every net as a tree of shortest paths. A node shared by two nets costs 4 more in the first pass, and the penalty grows by 10% a pass, rounded up, and each pass adds 20 to the history cost of every shared node. A placement stops after 30 passes, or sooner when 10 passes in a row bring no new fewest count of shared nodes. A placement whose 30th pass brought a new fewest count is still gaining, and it goes on while each pass brings one, up to 60 passes.

The kept orders are routed unsplit in the order in which they are kept, each in the near and then in the far placement, so a narrower order placed far comes before a wider one placed near. Once one routes, only the kept orders narrower than it are tried after it, and the narrowest that routes is kept (a narrower try that runs out of grid visits leaves it kept), because the ranking puts fewer breaks first and the best order without split columns second whatever their widths (sg13g2_dllrq_1 routes at 23 sites in its third order after its second routed at 25). A placement after the first is started only while at most half of the cell's grid visits have been spent, to keep visits for the splits. When none routes, two placements are split in turn, the one with the fewest shared nodes and the closest of the other kind (with or without split columns): for each shared node, the nearest boundary not yet split gets an added site where neither row has diffusion, so both rows break there and poly can cross from rail to rail under other nets' Metal1. A split adds three sites at an uncontacted shared node, two at a contacted one and one at a break. Each of the two placements is split in up to six rounds and at most 16 times, or two times for every five fingers where that is more, and no boundary is split twice. Above 30 fingers a split placement negotiates for five passes for every three fingers (100 for the 60 of ocs_cmp42e_1), goes on up to twice that while gaining and stops after a fifth of them without a new fewest count, because such a cell often keeps a few shared nodes through 30 passes and clears them later. With 30 passes ocs_cmp42e_1 routed at 111 sites after 24 splits, but with A and CIN exchanged in its schematic it kept 5 shared nodes after 24 splits and 4 after 30. With 100 passes both routed at 110 sites, after 23 and 24 splits (ocstrip runs of 2026-12-20 and 2026-12-21). A cell that still does not route stops with an error that gives the unsplit placements tried, the last order and its splits, and the count of shared nodes or the net that found no path.

Bounds
------

The work of one cell is bounded by counts, so the same input always gives the same layout.

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
   * - Improvement runs
     - 49 in each of two sets, the first without and the second with new pairings, each from the netlist's own order and 48 Euler tries from seed 4242, and one more in each set for each arrangement kept
   * - Sweeps
     - 24 a run
   * - Column scores
     - 769,000 for a cell: 40,000 for the stage search (20,000 for the stage orders and 20,000 for the arrangements), 40,000 for the windowed moves, 40,000 for the second search, and 649,000 for the improvement runs, shared equally as 6,122 among 2 x (49 + 4) runs
   * - Stage search
     - the paired order and 6 Euler tries for each kind of stage of more than two columns, sharing the 20,000 equally
   * - Arrangements kept
     - 4
   * - Windowed moves
     - pairs of one of the 3 columns before each stage edge with one of the 3 after it, in 4 orders that share the 40,000 equally, each sweep sharing what is left equally among the edges
   * - Second search
     - the 4 best distinct orders by overflow and each arrangement kept, an improvement run and windowed moves each, sharing the 40,000 equally
   * - Kept orders
     - 8, with the best order of the first set among the first two, and alternating with the second search's when it runs
   * - Negotiation passes
     - 30 a placement, and fewer when 10 passes in a row bring no new fewest count of shared nodes; a placement still gaining at its 30th pass goes on while each pass brings a new fewest count, up to 60
   * - Unsplit placements
     - each kept order near and then far, after one routes only the narrower ones, and a placement after the first only while at most half of the cell's grid visits have been spent
   * - Split placements
     - at most 2, each in up to 6 rounds and with at most 16 splits, or 2 for every 5 fingers where that is more (24 for 60 fingers)
   * - Split negotiation passes
     - as for an unsplit placement up to 30 fingers; above that 5 for every 3 fingers, up to twice that while gaining, and a stall of a fifth of them
   * - Grid visits
     - 2,000,000 for a cell of up to 30 fingers, and above that 2,000,000 x (fingers / 30)^3 rounded down, at most 16,000,000, for unsplit and split placements together

A run checks its share before it scores an order, and stops when that order's columns would take it past 6,122, so it never scores more. The stage orders, arrangements, windowed moves and second search check their own counts the same way, so a cell never scores more than 769,000 columns. A share smaller than the finger limit of 96 is refused, because the starting order of a run must fit in it. The visits are counted in the router's search, so the cell stops with an error at the visit that passes its count. tests/ocstrip/test_bounds.tcl checks each bound at its last value and one step past it, and tests/ocstrip/test_stages.tcl the stages, the arrangement, the windowed moves and the second search's ranking.
