Synthesiser
===========

The synthesiser turns one CDL subcircuit into a double-height GDS cell and its LEF macro. Each step has its own module.

================================== =========================== =====================================================
step                               module                      what it does
================================== =========================== =====================================================
netlist                            ``glueswitch/cdl.py``       reads the subcircuit, splits fingers, refuses bad input
partition and diffusion rows       ``glueswitch/place.py``     halves by Kernighan-Lin, rows by Euler trails
placement geometry                 ``glueswitch/geometry.py``  column positions, devices, contacts, rails, routing rows
routing graph                      ``glueswitch/graph.py``     vertices, resources, legality and spacing conflicts
router                             ``glueswitch/router.py``    negotiated congestion over the graph
assembly                           ``glueswitch/assemble.py``  notch fill, least area, ties, wells, implants, pins
widening and the whole run         ``glueswitch/synth.py``     placements, widening and repairs, all bounded by counts
================================== =========================== =====================================================

Routing graph
-------------

Vertices lie on Metal1, poly and Metal2 at every routing position of a placement. The x positions are the column centres, plus evenly spaced positions wherever two columns are at least 0.34 um apart (two Metal1 half pitches), so a stretched gap gains gate-contact sites beside the column that has a strap. The y positions are the Metal1 half pitch (0.17 um) counted from each rail side, plus the centre of the gap between the N and P rows. Metal2 keeps to the two bands clear of the grid pad on every rail (design review of the plan, R3).

Each step a route can take is a resource: a wire between two neighbouring vertices, a gate contact with its poly and Metal1 pads, a Via1 with its pads, or a pin bar. A contact and a via come in two versions, with the Metal1 pad's endcap across or along. Every resource is checked once against the fixed shapes (devices, diffusion contacts and their straps, rails) and keeps the set of nets allowed to use it. A resource over a net's own strap or gate is allowed to that net only. Poly nearer than Gat.d to Activ is refused, except for the part that lies on the net's own gate. Then every pair of resources whose shapes on one layer come nearer than the kit's spacing is stored as a conflict, once. The pairs are found by a sweep over each layer's shapes in the order of their left edges, in compiled code (``glueswitch/routing.cpp``), and sorted into tables with numpy. The shapes of all wires and of all contacts are judged against the fixed shapes together, their near pairs also found in compiled code, before the resources are added in order. The search reads only these tables.

Gate poly is drawn over its own Activ and the Gat.c end caps, not across the whole band. A gate in the free part of a band beside a narrow finger can therefore be contacted there, and poly can run across the band above a narrow finger.

Pins
----

A signal pin is a Metal1 bar of the router's choosing, at least 0.71 um long and 0.29 um tall (V1.a plus twice V1.c1), on a Metal1 row whose centre lies at least 0.79 um from every rail centre (the grid pad's half-height, Mn.b and 0.36 um of via Metal2). Each bar carries a Metal2 keep-out that is never drawn: the Metal2 that a block's Via1 puts on any track over the bar, 0.36 um either side of the centre line (Mn.d over a 0.2 um wire) upright, and across the track as the platform's ``_s`` vias of the XX and YX kinds lie. Other nets' Metal2 keeps Mn.b from it through the router's conflicts. The pin's own net is kept out as well: a search whose path puts the net's Metal2 beside its own bar gives that bar up, or the new steps beside a bar it already holds, and searches again, which ends because each round gives up one more resource. A net whose terminals, joined first, lay Metal2 beside every bar it could take would give them all up and be reported as having no legal path, though it has one. Such a net is grown again with its bar joined first, so that the Metal2 steps beside the bar are given up instead, and only a net that fails both ways is unreachable. Assembly checks the same room and never grows a fill or a least-area piece into it. The LEF pin lists every Metal1 shape of the net, so none of it is an obstruction to a via on the bar. These are findings R13 and R14 of the router review.

LEF
---

The LEF macro is written from the same shape list as the GDS. A signal pin is every Metal1 shape of its net, a supply pin its rails, and all other Metal1 and Metal2 is OBS. Each layer of a pin and of the OBS is written as the merged metal cut into rectangles that neither overlap nor lie inside one another (design review, R18). The pin bar is cut out first and kept whole, so that a block's via lands on one rectangle. The kit's own LEF is looser than this: in 341 of its 521 groups of one pin or OBS layer some rectangles overlap (sg13g2_mux2_1's A1 has four rectangles with three overlapping pairs), counted by a script run once on the kit's ``sg13g2_stdcell.lef`` and not committed.

Each signal pin carries the antenna areas of its net, taken from the drawn layers. ANTENNAGATEAREA (with ANTENNAMODEL OXIDE1) is the Activ under the net's GatPoly. ANTENNADIFFAREA is the device Activ outside every gate in the pieces whose contacts are on the net; a piece inside a series stack has no contact and counts for no pin. Inputs that drive gates get the gate area and outputs the diffusion area. The data inputs of rmux4_lr (I0 to I3) reach only the sources of pass devices, so they carry a diffusion area and no gate area. ``tests/test_lef.py`` checks that no two rectangles of a pin or OBS layer overlap in any committed LEF, and compares cfgbit's figures with gate areas summed from its CDL and diffusion areas counted on a 5 nm raster of the drawn cell.

``glueswitch/access.py`` checks the result as a block router sees it: it reads the cell's LEF macro, the single-cut Via1 definitions of the platform's tech LEF and the Metal2 pitch of its track file (copies in ``tests/fixtures``), places the cell at every track offset on the 5 nm grid (the seven site offsets among them) upright and mirrored, and needs, for each via and offset, one track where the via's Metal1 lies on a pin rectangle, keeps M1.b from other Metal1, and whose Metal2, grown along the track to Mn.d, keeps Mn.b from the cell's Metal2 and from the grid pad over each rail. Double-cut vias are not tried. ``tests/test_pin_access.py`` runs it on the committed LEF of every built cell and on planted bars just past each limit; ``tests/test_suite.py`` runs it on every suite case.

Router
------

All nets are routed together by negotiated congestion. A net that holds a resource, or one in conflict with it, adds to that resource's present cost for every other net, and a resource that is still shared at the end of a round adds to its history cost. A net with several terminals grows a tree from its first terminal, joining the nearest remaining terminal or its pin bar each time. The search is bounded below by the Manhattan distance to the targets times the cheapest wire cost. After the first round only the nets that still share a resource are routed again.

The negotiation stays in Python, with the pressure of each net on each resource in a numpy array. The path search is A* in C++ (``glueswitch/routing.cpp``), built by ``make setup`` into ``glueswitch/_routing.so`` and called through ctypes. Before each net is routed in a round, numpy computes one cost a resource for that net (the same expression in the same order as before, so the costs agree to the last bit), and each search sets the net's own resources to zero and its refused and given-up ones to infinity. The C++ search takes vertices in the order of (cost plus bound, cost, vertex) and a neighbour only at a strictly lower cost, as the pure-Python search did with ``heapq``. Equal-cost paths are common on this grid, so the tie order decides the route, and keeping it keeps every layout. The rectangles and labels of the three release 1 cells and the nine suite cases, drawn on the trees of commits 329cec3 and 2f8e991, are equal (a comparison of their digests, not committed), and the rebuilt LEF equals the committed LEF. The bound assumes that every step costs at least the cheapest wire, which an own resource at no cost breaks where it leads away from the vertices searched from. ``route_net`` never holds such a resource, and the search turns the bound off where a caller gives one.

We tried scipy first (``scipy.sparse.csgraph.dijkstra`` over a cost vector a search, the least of parallel resources for each pair of vertices). It found paths of the same cost but broke ties differently, and rmux4_lr then routed only at 11 sites (39.92 um2, over its kit equivalent's 38.1 um2) after nine attempts, in 41.6 s. Under the profiler a scipy search took about 1.8 ms and a C++ search about 0.5 ms, against 11 ms in Python (trials on the tree of commit 329cec3, not committed). ``tests/test_search.py`` compares the compiled search with a plain Dijkstra on small graphs, with ties in both orders, unreachable targets, and own, refused and barred resources, and the compiled sweeps with an all-pairs check.

Assembly fills the gaps that one net leaves between facing edges. Where a gap faces only corner to corner, where a fill would reach another net, or where two contacts or vias of one net come nearer than their spacing, assembly refuses the route. That net's resources around the place get more history cost and the net is routed again (a repair).

Placement and widening
----------------------

The placer scores what the router will need (plan, Synthesiser step 4). A net with devices or gates in both halves must cross the VDD rail in poly, which it can do only in a column where neither P row holds another net's device; the upper half is shifted against the lower so that each such net has a crossing column, and a placement that leaves a net without one scores 20 more (``place.CROSSING_MISSING``, five columns' worth). A column carries one crossing, so the nets are matched to the free columns, one each, and a net left over counts as without one. Gate columns of two nets never share a column in one half, so every gate keeps a contact site in the gap between its rows.

The three best placements are tried narrowest first: each try is on whichever pending placement is narrowest at that moment, so the first layout that routes is the narrowest any of them reached. A try whose negotiation ends with a shared resource is stretched by 0.085 um at the column gaps that hold the most shared resources, one gap for every ten columns, so that a wide cell grows in proportion. A net with no legal path at all gets an empty column at the nearest place where no device is split. Negotiation stops early once eight rounds have passed without a new least count of shared resources. Widening is bounded by these counts, and by ``max_sites`` where the cell description gives it (else by 40 sites). The kit equivalent's area does not bound it (design review, R17): a cell that routes only above that area is drawn, ``make all`` prints by how much it is over, and the cell's area goal in ``signoff/glueswitch.toml`` fails. A net that is still not routed when the counts run out stops the run with the net named.

Transmission gates
------------------

A transmission gate is an NMOS and a PMOS between the same two signal nets, with complementary gates. Its two gates are of two nets, so they cannot share a column in one half. The placer used to align the gates of one net instead, from two transmission gates: the two devices of each gate of a 2:1 mux then meet the data nets at opposite ends of the mux, and the data nets cross each other and the output between the rows. In scratch runs we also let the two gates of a transmission gate share a column, each contacted in its own band. That did worse than the layout below, because every contact column then carries a Metal1 strap from its NMOS to its PMOS, 0.255 um from the gate columns where the contact pads go, and the two select nets cross.

A cell with transmission gates is therefore placed with each gate's PMOS two columns along from its NMOS. The data nets then run in parallel diagonals from the NMOS row to the PMOS row, one gate column of each mux holds the aligned gates of one select net, and the other gates stand alone in their column. A transmission gate whose two devices meet their nets in opposite order scores 16 more (``place.TWISTED``). Gates alone in their column sit between two diagonals, so the gaps on either side of them start stretched by 0.255 um (``synth.LONE_GATE_ROOM``) to leave room for their contact pads. Crossing columns are matched nearest first, the distance to each crossing counts in the shift of the halves, a column less than 0.6 um from a side is not offered, and where a net still has none an empty column goes in at the nearest place where no device is split. Cells without transmission gates are placed as before, and the three release 1 cells are drawn unchanged.

What limits these cells is pin room. Each data net joins its NMOS and PMOS across the middle of its half, so a half of transmission gates has few rows of Metal1 free for a 0.71 um pin bar, and where the router crosses nets in Metal2 the bars' keep-outs leave it little. rmux4_tg puts its four data inputs and both senses of S0 in one half. In scratch runs on one hand placement of this kind (9 sites), the router routed it in 0.4 s of CPU once the pins were taken away. With the pins it was still congested at 13 sites after twelve widenings, and with the bars kept but their keep-outs taken away it was still congested at 9 sites. Stretched to 13 sites, it routed without the keep-outs and not with them.

rmux4_tg, at the widths of its sizing study (``doc/cells.rst``), is drawn at 13 sites (6.24 by 7.56 um, 47.17 um2), over its kit equivalent's 38.1 um2, in 13.2 s of CPU in the two-core CI run of commit edaf185 (kit import left out), so its area goal fails and stands in ``signoff/pending``. At its first widths (a 0.36 um tree and a 0.36/0.50 um first inverter) it took 14 sites in 11.8 s, in a run of ``glueswitch synth --force`` on the work tree before commit ab36bdf.

Builds
------

Each cell is its own make target (``make rmux4_lr``), and ``make all`` draws every cell whose inputs have changed since it was last drawn. The inputs are the cell's CDL and description, every file under ``glueswitch/`` and ``tech/`` (the rule table and ``routing.cpp`` among them, bytecode and the built library left out) and the versions of gdsfactory and ihp-gdsfactory, which write the GDS. Their SHA-256 digest is written to ``build/gds/CELL.inputs`` after the GDS and LEF, and a cell is drawn again where the digest differs or a view or the digest is missing. File times play no part, because signoff's copy of the tree for a fault need not keep them. A cell that is to be drawn loses its old views first, so a failed build leaves none behind.

So a fault that patches one cell's netlist draws that cell alone, in one process with one kit import (the restorer and CDL-swap faults draw rmux4_lr), and the Cnt_f and label-swap faults, which patch the rule table and the assembler, draw every cell (design review, R22). ``tests/test_inputs.py`` changes one input at a time in a copy of the tree and checks which cells are drawn again, and runs ``glueswitch synth`` with the drawing replaced to check that one changed cell is drawn in the calling process with one kit import.

Counts
------

Every search is bounded by counts, never by time.

============================ ====== =====================================================
constant                     value  bounds
============================ ====== =====================================================
``router.ITERATIONS``        24     negotiation rounds at one width
``router.STALL_ROUNDS``      8      rounds without a new least overuse before a width is given up
``synth.REPAIRS``            8      reroutes after assembly refuses a route
``synth.WIDENING_STEPS``     6      stretches or inserted columns on one placement
``synth.PLACEMENTS``         3      placements tried, narrowest first
``assemble.NOTCH_PASSES``    4      fill passes per net and layer
============================ ====== =====================================================

The present cost starts at 0.5 per other net and grows by 1.6 a round. History grows by 0.4 a round and by 4 a repair.

Results
-------

The routability suite in ``tests/cases/layout/`` holds ordinary netlists of our own, sized as a library would size them. ``make check`` draws each case once, in a spawned process of the test worker that runs its tests, bounded only by the default of 40 sites (a suite case has no kit equivalent in its description), and writes its sites, area and CPU time to ``build/suite/summary.txt``. The release 1 cells are drawn by ``make all``, which bounds each at its kit equivalent's area goal. The seconds leave out the kit import, which the suite does not need.

The table sets the two-core CI run of commit 0703759, the last with the search in Python, beside two-core CI runs of commits 588063f and 07c1af6 with the compiled search (fresh clones, empty HOME; ``taskset -c 0,1`` for 0703759 and 07c1af6, each alone on the machine, and ``taskset -c 2,3`` for 588063f while another CI run used cores 0 and 1). Commit 07c1af6 adds to 588063f the conflict keys formed in compiled code and smaller changes to the router. The suite's seconds are CPU seconds from ``build/suite/summary.txt``. For the cells, 0703759's ``make all`` printed only each cell's wall time in its worker, which on two cores with two workers is close to its CPU time, and the later runs print both (their CPU seconds are given). The sites of every case and cell are those of all three runs, and the kit column is the area of the kit cells that do the same work, from the platform's LEF sizes (a kit cell is one row, 3.78 um, high, so 2 of our sites hold as much area as 4 of its).

================ ======= ===== ======== ======== ======= ======= ================================================
case             devices sites area um2 0703759  588063f 07c1af6 kit equivalent
================ ======= ===== ======== ======== ======= ======= ================================================
cfgbit           14      9     32.66    3.6      1.6     1.3     sg13g2_dlhq_1 + sg13g2_inv_1, 36.3 um2
rmux4_lr         11      10    36.29    34.2     6.0     6.5     sg13g2_mux4_1, 38.1 um2
pnor8_sl         10      10    36.29    56.4     10.1    8.7     two sg13g2_nor4_1 + sg13g2_and2_1 + sg13g2_nor2b_1, 39.92 um2
nand2            4       5     18.14    3.0      0.6     0.9     sg13g2_nand2_1, 7.26 um2
nor2             4       4     14.52    2.0      0.6     0.7     sg13g2_nor2_1, 7.26 um2
aoi22            8       6     21.77    7.8      1.5     2.2     sg13g2_a22oi_1, 10.89 um2
xor2             12      10    36.29    42.5     5.2     7.5     sg13g2_xor2_1, 14.52 um2
mux2             12      9     32.66    31.0     2.8     4.1     sg13g2_mux2_1, 18.14 um2
latch_r          18      12    43.55    30.1     4.4     4.7     sg13g2_dlhrq_1, 27.22 um2
nor8_load        9       9     32.66    43.9     6.0     6.4     two sg13g2_nor4_1 + sg13g2_and2_1, 30.84 um2
mux4_tree        11      13    47.17    73.9     9.9     11.2    sg13g2_mux4_1, 38.1 um2
dff_r            32      20    72.58    150.3    19.1    21.2    sg13g2_dfrbpq_1, 48.99 um2
suite, in all                           384.5    50.1    58.9
================ ======= ===== ======== ======== ======= ======= ================================================

The search is no longer most of the time. Timed by phase on the tree of 07c1af6 (8.8 s in all, a run not committed), pnor8_sl spends about two thirds of its time building the routing graph of each of its 16 attempts (2.5 s on the conflict tables, 3.4 s on wires, contacts and pin bars judged against the fixed shapes in Python), 2.4 s negotiating, and 0.2 s placing. Its attempts take 0.4 to 0.6 s each. The host's speed varies from run to run: the same tree drew pnor8_sl in 6.9 to 10.7 s of CPU in the runs made for this note (10.7 s in a CI run that shared its two cores with another, not used here). Every release 1 cell is within the plan's 10 s in the run of 07c1af6, and the suite within its 60 s of CPU, but pnor8_sl and the suite have little room left. mux4_tree, with 11 devices, still takes over 10 s, and dff_r has 32 devices, over the 30 the plan bounds; both stand in ``signoff/pending`` (runtime:large_cells). Every case routes, and every signal pin of each takes each single-cut Via1 of the platform at every track offset. Only the release 1 cells are at or under their kit equivalents. The small gates keep their devices in one half of the double-height cell, so that half's rows set the width and the other half is empty (area:ordinary_netlists in ``signoff/pending``).

Matching the crossing columns one net to a column moved two suite cases in a run of the suite on the working tree (``pytest -n 3 tests/test_suite.py``): xor2 now starts from a placement of 10 sites and routes there at once, in 0.9 s, and latch_r routes at 11 sites (39.92 um2) in 1.7 s. The case tg_mux2, a 2:1 mux of two transmission gates and an output inverter, routed at 7 sites (25.40 um2) in 0.7 s in the same run; the synthesiser before this change did not route it within 40 sites.

rmux4_lr is the suite's mux4_tree with a narrower tree (0.36 um against 0.48 and 0.64 um) and its own inverters; at these sizes it routes within its 10 sites, where mux4_tree, unbounded, takes 13. It does so only just: with any other restorer width tried from 0.75 to 1.24 um, with other tree, sense or output widths, or at the Cnt_f fault's contact pitch, it does not route within 10 sites. Since widening is no longer stopped at the kit area, such variants are drawn wider: the restorer fault's rmux4_lr at 12 sites and the Cnt_f fault's at 11 (``doc/budget.rst``), so a resized rmux4_lr costs area over its kit equivalent.

Before the router change, cfgbit was 13 sites (47.2 um2) and took 98 s to synthesise in the CI run of commit 2a2e01c. Before this placement change, the 2:1 mux routed at 8 sites, a latch without reset at 15 and a 22-device 4:1 mux of two 2:1 stages not at all (scratch runs, not committed); the pins were 0.16 um bars then, which left no room for a block's via.
