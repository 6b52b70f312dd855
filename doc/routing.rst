Placement and routing model
===========================

ocstrip routes a cell in one 3.78 um row with Metal1 and GatPoly only, using Cont as the via between them. Metal2 is left to the block router. The model below is what ocstrip/place.tcl, ocstrip/route.tcl and ocstrip/ocstrip.tcl build.

Grid
----

Metal1 nodes sit at every site centre (0.48 um pitch) on nine tracks from 0.52 um to 3.24 um, 0.34 um apart. The outer tracks keep M1.e from the rails. A poly node sits at a site centre and track where a 0.30 um square pad keeps Gat_d (0.07 um) from every diffusion, so its contact cut keeps Cnt_e as well. The test uses the square measure, which is never looser than the deck's.

.. list-table::
   :header-rows: 1

   * - Resource
     - Where it is allowed
   * - Gate contact
     - any poly node of a gate's column, inside the drawn gate or on poly carried past its end cap, so a narrow finger leaves room in its own band
   * - Poly wire (0.13 um)
     - between neighbouring poly nodes where the wire keeps Gat_d from diffusion, never from one gate to a gate of another net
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

Neighbouring columns of one gate net are joined by poly and take no track. An order that overflows is therefore replaced by another before any site is added, because an added site beside a joined output gives no track (review R14).

The count is a necessary condition, not a sufficient one. It leaves out the pins, and it takes a join as the near placement's five tracks, while a far finger of 0.74 um joins across six. In the review of this model, every kept order of the 28-transistor adder (tests/cases/cells/ocs_case_fa28) had an overflow of 1, and none of them routed unsplit.

Routing and splits
------------------

The router negotiates congestion over all nets. VDD and VSS are routed first, because each of their stubs has one place, then the other nets by span, shortest first. Each pass routes every net as a tree of shortest paths. A node shared by two nets costs 4 more in the first pass, and the penalty grows by 10% a pass, rounded up, and each pass adds 20 to the history cost of every shared node. A placement stops after 30 passes, or after 10 passes without a new fewest count of shared nodes.

The kept orders are routed unsplit, all eight in the near placement and then in the far one, until half of the grid visits are spent. When none routes, the two placements with the fewest shared nodes are split in turn: for each shared node, the nearest boundary not yet split gets an added site where neither row has diffusion, so both rows break there and poly can cross from rail to rail under other nets' Metal1. A split adds three sites at an uncontacted shared node, two at a contacted one and one at a break. Splits are added in up to six rounds and at most 16 in all, and no boundary is split twice. A cell that still does not route stops with an error that gives the unsplit placements tried, the last order and its splits, and the count of shared nodes or the net that found no path.

Bounds
------

The work of one cell is bounded by counts, so the same input always gives the same layout.

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
   * - Ordering, all 49 improvement runs of a cell
     - 300,000 column scores, shared equally, and at most 60,000 a run
   * - Routing
     - 2,000,000 grid visits, half of them kept for the splits
