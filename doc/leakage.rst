Standby leakage
===============

The fabric holds most of its cells in standby most of the time, so each cell's standby current is set beside that of a kit-cell equivalent of the same function. We read it at ff_hot (mos_ff, 1.32 V, 125 C), the corner where leakage is largest. The bound is the specification's: in every standby state our cell draws no more than its kit equivalent.

Method
------

``glueswitch leakage CELL`` is run by ``signoff run`` as a command bench for each cell, at ff_hot alone, on the netlist that signoff extracts from our GDS. For each state of the cell description it writes one deck with our cell and the kit equivalent side by side. The kit cells come from the kit's spice netlist (``sg13g2_stdcell.spice``) and are wired as the description's ``kit_equivalent`` gives them.

- Each side has its own supply and its own source on every input, and every input of both sides is named at a level in the state. A state that leaves an input unnamed stops the bench.
- A side's current is the power of every one of its sources divided by VDD, so current that a signal pin delivers is counted as well as the supply's (second review, case 2).
- A latch is forced into the stored value that the state names with ``.ic`` on its storage nodes, then released. Ours are S and S_N of cfgbit, the kit's are qint and qint_b of sg13g2_dlhq_1, which left alone settles to Q = 1 whatever D is (design review, R25).
- After 100 ns every output of our cell, and every net of the kit equivalent, must be within 10% of VDD of the rail that the state intends. Only then are the currents read. A state found elsewhere stops the bench with the cell, the state, the side and the level named.

The row's figure is the largest ratio of ours to the kit's over the standby states, with a bound of 1.0. pnor8_sl's state with SL = 0 and A0 high draws the ratioed current through its load. It is run and printed but it is not standby, so it stays out of the figure.

============ ============================================================= ========================================
cell         kit equivalent                                                wiring
============ ============================================================= ========================================
cfgbit       sg13g2_dlhq_1, sg13g2_inv_1                                   D to D, WE to GATE, the inverter makes Q_N from Q
rmux4_lr     sg13g2_mux4_1                                                 I0 to I3 on A0 to A3, S0 and S1 alone
rmux4_tg     sg13g2_mux4_1                                                 as rmux4_lr
pnor8_sl     two sg13g2_nor4_1, sg13g2_and2_1, sg13g2_nor2b_1              NOR of A0 to A3 and of A4 to A7, their AND into B_N, SL on A
============ ============================================================= ========================================

Results
-------

From ``signoff run signoff/glueswitch.toml --only spec`` on commit 544b7fb, at ff_hot. The two-core CI run of commit 681e9b1 printed the same figures. Currents are in nA.

cfgbit, WE = 0:

===== ============ ======== ========== =====
D     Q, forced    ours     kit        ratio
===== ============ ======== ========== =====
0     0            16.42    60.92      0.269
0     1            19.73    68.96      0.286
1     0            23.10    80.77      0.286
1     1            19.79    74.38      0.266
===== ============ ======== ========== =====

rmux4_lr, the two inputs that are neither selected nor listed held low:

====== ====== ========================== ======== ======== =====
S1     S0     inputs                     ours     kit      ratio
====== ====== ========================== ======== ======== =====
0      0      I0 = 0, I1 = 0             15.87    36.22    0.438
0      0      I0 = 0, I1 = 1             18.27    39.63    0.461
0      0      I0 = 1, I1 = 0             12.99    67.94    0.191
0      0      I0 = 1, I1 = 1             10.80    57.53    0.188
0      1      I1 = 0, I0 = 0             15.87    47.10    0.337
0      1      I1 = 0, I0 = 1             18.27    50.51    0.362
0      1      I1 = 1, I0 = 0             12.99    78.81    0.165
0      1      I1 = 1, I0 = 1             10.80    68.41    0.158
1      0      I2 = 0, I3 = 0             15.87    47.10    0.337
1      0      I2 = 0, I3 = 1             18.27    50.50    0.362
1      0      I2 = 1, I3 = 0             12.99    78.82    0.165
1      0      I2 = 1, I3 = 1             10.80    68.41    0.158
1      1      I3 = 0, I2 = 0             15.87    57.97    0.274
1      1      I3 = 0, I2 = 1             18.27    61.38    0.298
1      1      I3 = 1, I2 = 0             12.99    89.69    0.145
1      1      I3 = 1, I2 = 1             10.80    79.28    0.136
====== ====== ========================== ======== ======== =====

rmux4_tg, from ``signoff run signoff/glueswitch.toml`` on the tree of commit 3c2c492, with the same states:

====== ====== ========================== ======== ======== =====
S1     S0     inputs                     ours     kit      ratio
====== ====== ========================== ======== ======== =====
0      0      I0 = 0, I1 = 0             19.94    36.22    0.551
0      0      I0 = 0, I1 = 1             30.34    39.63    0.766
0      0      I0 = 1, I1 = 0             32.10    67.94    0.472
0      0      I0 = 1, I1 = 1             21.58    57.53    0.375
0      1      I1 = 0, I0 = 0             19.94    47.10    0.423
0      1      I1 = 0, I0 = 1             30.34    50.51    0.601
0      1      I1 = 1, I0 = 0             32.10    78.81    0.407
0      1      I1 = 1, I0 = 1             21.58    68.41    0.315
1      0      I2 = 0, I3 = 0             19.94    47.10    0.423
1      0      I2 = 0, I3 = 1             30.34    50.50    0.601
1      0      I2 = 1, I3 = 0             32.10    78.82    0.407
1      0      I2 = 1, I3 = 1             21.58    68.41    0.315
1      1      I3 = 0, I2 = 0             19.94    57.97    0.344
1      1      I3 = 0, I2 = 1             30.34    61.38    0.494
1      1      I3 = 1, I2 = 0             32.10    89.69    0.358
1      1      I3 = 1, I2 = 1             21.58    79.28    0.272
====== ====== ========================== ======== ======== =====

pnor8_sl:

====== ==================== ======== ======== ======= ===========
SL     A0 to A7             ours     kit      ratio   standby
====== ==================== ======== ======== ======= ===========
1      all low              0.866    103.4    0.0084  yes
1      all high             1.737    33.71    0.052   yes
0      A0 high              29440    75.61    389     no (ratioed)
====== ==================== ======== ======== ======= ===========

Every standby state of the descriptions is below its kit equivalent, so no leakage row is pending. The figures of the four rows, each the largest ratio over its description's states, are 0.286 (cfgbit), 0.461 (rmux4_lr, select code 0 with I1 high), 0.052 (pnor8_sl) and 0.766 (rmux4_tg, the same state).

A mux's data inputs can stand at any level in standby, but the sixteen states of rmux4_lr and rmux4_tg hold the two inputs that are neither selected nor listed low. The bench runs no other data states, and some of them draw more than any of the sixteen (for rmux4_tg, select code 0 with I0 = 0, I1 = 1 and I3 = 1). The tables and ratios of both muxes cover those sixteen states alone.

In these sixteen states, rmux4_lr's current depends on the levels of the selected input and of its neighbour on the first tree level and not on the select code, because the select inputs come in both polarities and the tree is symmetric. rmux4_tg's does too. Of these states, its highest has the selected input low and the neighbour high, where the off gate between them leaks from one input pin into the other. The kit mux4 decodes S0 and S1 in its own gates, so its current moves with the select code as well. In pnor8_sl's standby the load is off and the clamp holds Z low, so the off load is the only path from VDD and the pull-downs see no drain voltage. With the inputs high, their gates add the rest. The kit equivalent leaks through four cells.

Checks of the figures
---------------------

Each kind of figure was compared once with a second simulation.

- Our side. ``signoff sim signoff/glueswitch.toml CELL_leakage --corner tt`` on the same commit reads 0.083085 nA for cfgbit with D = 0 and Q = 0, 0.076089 nA for rmux4_lr in its first state and 0.078508 nA for pnor8_sl with SL = 1 and all inputs high. At 1.2 V these are 99.70, 91.31 and 94.21 pW, which the typical Liberty gives as 99.70, 91.31 and 94.21 pW for the same states. The Liberty comes from the characteriser's own deck, and signoff's arcs check simulates it again. For rmux4_tg, the same command on the tree of commit 3c2c492 reads 0.090516 nA in its first state, 108.62 pW at 1.2 V, which its typical Liberty gives as 108.619 pW.
- The test ``tests/test_leakage.py`` does the same for one state of each cell on the schematic, which cannot use the extracted netlist because the tests run before any cell is drawn. The schematics leak 3% to 7% more than the extracted cells (rmux4_tg's state 3 6.3% more, 122.6 against 115.37 pW), and the test holds each within 8% of its own state's leakage_power and nearer to it than to any state of another value.
- The kit side. In the same test, run with its figures printed on the work tree before commit 681e9b1, the kit equivalent reads 373.2, 318.5 and 415.2 pW at tt against 397.3, 346.8 and 428.5 pW summed from the leakage_power of its cells in the kit's typical Liberty for the same pin levels, 3% to 8% below. The test holds it within 15%.

Not run
-------

The bench runs at ff_hot only, as the specification asks. The states are read 100 ns after the latches are released and not later. The inputs are ideal sources, so the current that a driving cell would draw to hold them is not counted on either side.
