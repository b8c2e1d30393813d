Routed block
============

The block in ``block/`` is a small piece of fabric that OpenROAD-flow-scripts places and routes from the platform in ``$FLOW_HOME/platforms/ihp-sg13g2``, with our four cells in double-height GlueSite rows among the kit's cells. ``signoff run`` judges its final GDS and database in the routed check: the kit's DRC deck on the whole block, LVS of every instance, and every cell of ours present as it is now drawn. ``make block`` builds it from a clean folder under ``build/block/``, and CI runs that as a step of its own before sign-off.

Function
--------

A configuration chain of 14 kit flip-flops (sg13g2_dfrbpq_1) shifts ``cfg_in`` on ``clk``. While ``cfg_we`` is high, cfgbit ``i`` takes bit ``i`` of the chain. Each cfgbit drives the selects of four muxes and the standby input of one NOR: Q and Q_N of bit ``i`` go to S0 and S0_N of rmux4_lr ``i``, to S1 and S1_N of rmux4_lr ``i - 1``, to S0 and S0_N of rmux4_tg ``i - 2`` and to S1 and S1_N of rmux4_tg ``i - 3``, and Q_N of bit ``i`` goes to SL of pnor8_sl ``i - 2`` (indices modulo 14). A second shift register of 16 kit flip-flops, fed from ``data_in``, drives the data pins: each mux reads four of its bits and each NOR eight, in a pattern that gives neighbouring cells different bits. Every Z is captured by a kit flip-flop of its own.

=========== ========= ====================================================
port        direction use
=========== ========= ====================================================
clk         input     clock of every kit flip-flop
rst_n       input     asynchronous reset of every kit flip-flop, active low
cfg_in      input     serial input of the configuration chain
cfg_we      input     write enable of every cfgbit
data_in     input     serial input of the data register
cfg_out     output    last bit of the configuration chain
mux_out     output    14 captured rmux4_lr outputs
tg_out      output    14 captured rmux4_tg outputs
nor_out     output    14 captured pnor8_sl outputs
=========== ========= ====================================================

Every pin of our cells is connected, and each data pin is driven and each output read by a kit cell. The cell counts below are those of the routed netlist of the CI run named under Results. The flow added the buffers, at the ports and in the clock tree, and the eight inverters, which are dummy loads of the clock tree. Fill cells are left out.

=============== ======
cell            count
=============== ======
cfgbit          14
rmux4_lr        14
pnor8_sl        14
rmux4_tg        14
sg13g2_dfrbpq_1 72
sg13g2_buf_1    57
sg13g2_buf_4    17
sg13g2_inv_1    8
=============== ======

Floorplan
---------

The die is 141.12 um square and the core runs from 20.16 um to 120.96 um in x. Its 26 kit rows run from y = 22.68 um to 120.96 um, and ``initialize_floorplan -additional_sites GlueSite`` lays 13 GlueSite rows of 210 sites over them, one on every second kit row. The platform's power grid is used as it is: a ring on TopMetal1 and TopMetal2, Metal1 rails along the rows, and TopMetal1 stripes 2.2 um wide on a 75.6 um pitch, with a via stack down to each Metal1 rail that a stripe crosses. On this core the TopMetal1 stripes lie at x = 32.66 um (VSS), 70.46 um (VDD) and 108.26 um (VSS). The platform's tracks are kept too, so that Metal2 runs vertically on a 0.42 um pitch from x = 0 while sites step by 0.48 um.

Fixed instances
---------------

Because the two pitches differ, the first Metal2 track inside a cell depends on its site index modulo 7. ``block/fixed_cells.tcl`` runs after the floorplan and fixes 14 instances of each cell, one at each of the seven offsets in R0 and one in MY, in GlueSite rows of their own (rows 1 to 8 from the bottom, counting from 0). Instance ``k`` of a row stands at site ``11 + 15 k``, so its index modulo 7 is ``(4 + k) mod 7`` and the first Metal2 track lies 0.00, 0.06, 0.12, 0.18, 0.24, 0.30 or 0.36 um inside its left edge. At site 26 (x = 32.64 um) each cell lies wholly under the VSS stripe, and at site 101 (x = 68.64 um) wholly under the VDD stripe, so each cell meets the grid's via stack and its 2.2 um Metal2 pad on its own VSS and VDD rails, in both orientations. The flow places everything else.

``make block`` then reads the routed database with ``block/check_placement.py`` under ``openroad -python``. It fails unless each cell has a fixed instance at every site index modulo 7 in R0 and in MY and at least one instance wholly under a VSS stripe and one under a VDD stripe of TopMetal1. It writes each fixed instance with its site, offset and stripe to ``build/block/placement.txt``. Its tests are in ``tests/test_block_placement.py``.

Flow settings
-------------

``block/config.mk`` sets these besides the design's files:

======================================= ========================================================================
setting                                 reason
======================================= ========================================================================
``ADDITIONAL_SITES = GlueSite``         the double-height rows for our cells
``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS`` the committed LEF of GlueSite and of each cell, and the GDS that
                                        ``make views`` draws
``ADDITIONAL_TYP_LIBS``,                the committed typical and slow Liberty, which signoff holds equal to a
``ADDITIONAL_SLOW_LIBS``                fresh characterisation
``DONT_USE_CELLS`` += our cells         synthesis maps none of the block's own logic to our cells, and the
                                        resizer leaves our instances as they are
``DIE_AREA``, ``CORE_AREA``             a core large enough for the platform's whole grid, at a fixed origin
``PLACE_DENSITY = 0.55``                room around the kit cells for routing over our cells
``FILL_CELLS``                          sg13g2_fill_1 and sg13g2_fill_2 only, since the decap cells break M1.b
                                        beside some neighbours
``CTS_CLUSTER_SIZE = 8``,               the kit's Liberty limits fanout to 8, for the clock tree too
``CTS_BUF_DISTANCE = 100``
``OR_SEED = 1``                         the flow's only seed
======================================= ========================================================================

The clock period is 10 ns. The block's timing, antennas and density are not judged by the routed check. The flow's own ``check_antennas``, which reads the antenna areas of our LEF, found no net or pin violation after global and after detailed routing in the CI run of edaf185.

Results
-------

The figures are from ``make block`` in the CI run of commit edaf185 under ``taskset -c 0,1`` (two cores, fresh clone, empty HOME), and the routed check from the ``signoff run`` of the same CI run.

The flow reports a design area of 6365 um2, 64% utilization by its own count, the kit's fill cells left out. The detailed router needed four iterations:

========= ==========
iteration violations
========= ==========
0         269
1         96
2         75
3         0
========= ==========

It laid 12916 um of signal wire (Metal2 4366 um, Metal3 5850 um, Metal4 2246 um, Metal5 452 um) and 2261 vias. The routed check passed: KLayout's DRC found no violation, LVS matched 3330 devices, and each of our four cells was found as now drawn.

========================= ============
stage                     seconds
========================= ============
synthesis to placement    3
clock tree                9
global route              135
detailed route            261
fill, merge and reports   7
``make block`` in all     478
========================= ============

Pin access takes most of the time. The router works it out for each unique instance, once in global routing and once again in detailed routing (133 s and 170 s here), and our 56 fixed instances are 56 unique ones by design. ``doc/budget.rst`` gives its cost for each fixed instance and the projection to ten cells. In the CI run of 0703759, with the three release 1 cells, the step took 308 s, with 120, 32, 25 and 0 violations in the four iterations, 8865 um of wire and 1544 vias.
