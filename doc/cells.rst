Release 1 cells
===============

Release 1 has three cells: the configuration latch cfgbit (``doc/cfgbit.rst``), the 4:1 routing mux rmux4_lr and the wide NOR pnor8_sl. Each has its schematic in ``cells/CELL.cdl`` and its description in ``cells/CELL.yaml``, and the synthesiser draws each two kit rows high. The figures below come from the CI run of commit 47e3220 (fresh clone, empty HOME, 8 cores), whose ``signoff run`` passed drc, lvs, abutment, pex, lef, original and goals for all three cells, unless a row names another run.

Area against the kit equivalent
-------------------------------

A site is 0.48 um wide and the cells are 7.56 um high, so one site is 3.6288 um2. The kit equivalent is the set of sg13g2_stdcell cells that does the same job; its area is from the kit's LEF. Each cell's area is a ``[[goal]]`` of ``signoff/glueswitch.toml`` at its kit equivalent's area.

========= ===== =========== ========== ============================================================ ===============
cell      sites size (um)   area (um2) kit equivalent                                               kit area (um2)
========= ===== =========== ========== ============================================================ ===============
cfgbit    9     4.32 x 7.56 32.66      sg13g2_dlhq_1 + sg13g2_inv_1                                 36.3
rmux4_lr  10    4.80 x 7.56 36.29      sg13g2_mux4_1                                                38.1
pnor8_sl  10    4.80 x 7.56 36.29      2 x sg13g2_nor4_1 + sg13g2_and2_1 + sg13g2_nor2b_1           39.92
========= ===== =========== ========== ============================================================ ===============

rmux4_lr's kit area allows 10 sites (10.5 in area), and pnor8_sl's exactly 11. In standby at ff_hot the cells draw 0.29 (cfgbit), 0.46 (rmux4_lr) and 0.052 (pnor8_sl) times their kit equivalents' current at most, over the states of their descriptions (``signoff run --only spec`` of 544b7fb, ``doc/leakage.rst``).

rmux4_lr
--------

Z is one of I0 to I3, chosen by S1 and S0, with S0 at the first level of the tree. The selects come from configuration bits in both polarities; the description declares the cell legal only while ``(S0 ^ S0_N) & (S1 ^ S1_N)``.

Four NMOS pass devices (MN0 to MN3, gates S0_N and S0) join the inputs in pairs onto LOW and HIGH, and two more (MN4, MN5, gates S1_N and S1) join those onto the tree node TREE. A passed high reaches TREE one body-affected threshold below VDD. The sense inverter MN6/MP0 has an NMOS twice as wide as its PMOS, so that it switches low for that degraded high; once TREE_N falls, the weak restorer MP1 pulls TREE to VDD, which turns MP0 fully off so that the held high draws no crowbar current. The output inverter MN7/MP2 drives Z, so Z follows the selected input.

====== ====== ====== ====== ==================================================================================
device type   w (um) l (um) role and reason
====== ====== ====== ====== ==================================================================================
MN0-3  nmos   0.36   0.13   first level (S0). Narrow, so that a band keeps room for gate contacts: the cell
                            routes within its 10 sites at these widths, and other widths tried needed more
                            (``doc/synthesis.rst``)
MN4-5  nmos   0.36   0.13   second level (S1), as the first
MN6    nmos   0.60   0.13   sense inverter pull-down, twice MP0 so that the threshold is low
MP0    pmos   0.30   0.13   sense inverter pull-up
MP1    pmos   0.30   0.30   restorer; long enough that the tree wins against it at every corner and temperature
MN7    nmos   0.40   0.13   output inverter pull-down, for 10 fF
MP2    pmos   0.64   0.13   output inverter pull-up
====== ====== ====== ====== ==================================================================================

Benches (``benches/rmux4_lr_tree_low.sp`` and ``benches/rmux4_lr_delay.sp``), on the extracted netlist, in the CI run of 47e3220:

============================ ================================ ========================== ===========================
row                          bar                              worst                      state
============================ ================================ ========================== ===========================
tree_node_low                below 0.4 of VDD, 6 corners at   1.5e-5 of VDD (ff_hot,     met
                             -40 C and 125 C                  125 C)
tree_node_low_z              at most 0.1 of VDD, the same     1.6e-5 of VDD (ff_hot,     met
                             points                           125 C)
tt_delay_rise_floor          at least 0.70 ns at tt           0.744 ns                   met
ss_cold_delay_rise           at most 2.10 ns at ss_cold       11.02 ns                   missed, in pending
tt_delay_fall_floor          at least 0.27 ns at tt           0.288 ns                   met
ss_cold_delay_fall           at most 0.81 ns at ss_cold       0.513 ns                   met
============================ ================================ ========================== ===========================

The tree-node deck starts each of four instances (one per select code) with its input high and the node restored, drops that input, and reads TREE and Z 4 ns later with the unselected inputs high. The delay deck takes the worst of the four inputs, each with 10 fF on Z. A row holds at one corner against a number, so the ratio of the design review's R4 (ss_cold at most 3 times tt) is kept by two rows an edge: the tt delay at least a floor, and the ss_cold delay at most three times that floor. The floors sit under the tt figures of this run; a cell that gets faster at tt fails its floor row, and both numbers are then set again.

**The ss_cold rise misses R4 by a factor of five.** At ss_cold the degraded high stops near 0.5 V, which is where the sense inverter switches, so TREE creeps the last part on subthreshold current: 11.02 ns against 0.744 ns at tt, 14.8 times. ``study/rmux4_lr_ratio.py`` runs the same delay deck on the schematic with the tree and sense inverter resized (run on this machine on the tree of commit 47e3220, six workers, 44 s):

====== ======== ============= ======== ============= ====== ======== ============= ======
tree w sense n  sense p w/l   rise tt  rise ss_cold  ratio  fall tt  fall ss_cold  ratio
====== ======== ============= ======== ============= ====== ======== ============= ======
0.36   0.60     0.30/0.13     0.572    8.318         14.5   0.239    0.418         1.7
0.36   0.60     0.15/0.50     0.541    8.214         15.2   0.575    0.834         1.5
0.36   0.60     0.30/2.00     1.162    15.392        13.2   1.289    1.989         1.5
0.36   2.00     0.30/0.13     0.521    6.276         12.1   0.331    0.602         1.8
0.36   2.00     0.15/0.50     0.497    6.004         12.1   0.790    1.201         1.5
0.36   2.00     0.30/2.00     0.855    9.179         10.7   1.599    2.468         1.5
0.80   0.60     0.30/0.13     0.426    4.607         10.8   0.198    0.307         1.6
0.80   0.60     0.15/0.50     0.415    4.650         11.2   0.512    0.677         1.3
0.80   0.60     0.30/2.00     0.787    8.358         10.6   1.121    1.520         1.4
0.80   2.00     0.30/0.13     0.349    3.334         9.6    0.249    0.400         1.6
0.80   2.00     0.15/0.50     0.343    3.344         9.7    0.682    0.933         1.4
0.80   2.00     0.30/2.00     0.542    5.126         9.5    1.382    1.916         1.4
====== ======== ============= ======== ============= ====== ======== ============= ======

Widths and lengths in um, delays in ns, schematic only. The first row is the cell as drawn. No size set comes near 3: a wider tree and a larger sense NMOS shorten the ss_cold rise to 3.3 ns, but the tt rise shortens too, so the ratio falls only from 14.5 to 9.5. The bound belongs to the NMOS-tree topology on SG13G2's thin-oxide devices, so the row stands in ``signoff/pending`` with its figure; a transmission-gate tree (rmux4_tg, release 3) passes a full high (From CMOS to PTL, 2.2), and is the cell to measure next where the ss_cold delay matters. The fall edge, a strong low through the tree, stays within 1.8 times.

Faults:

- ``tests/faults/select_labels_swapped.patch`` exchanges the S0 and S1 label texts after routing (design review, R12). Tried first with ``signoff run --only lvs`` on a patched copy, then in the faults check of the CI run of 47e3220: lvs fails on the item rmux4_lr ("in the layout, port S0 lacks 1 sg13_lv_nmos gate; in the layout, port S1 also has 1 sg13_lv_nmos gate"), so the fault is caught.
- ``tests/faults/restorer_widened.patch`` widens MP1 to 1.2 um at its 0.3 um length. Its build draws rmux4_lr at 12 sites, over the kit area, which the synthesiser allows since widening is bounded by counts alone (design review, R17). Tried first with ``signoff run --only spec`` on a patched copy: tree_node_low fails at every one of its twelve points, from 0.68 to 0.85 of VDD (worst sf -40 C), and tree_node_low_z and the four delay rows fail too, because Z no longer falls.
- ``tests/faults/cnt_f_below_kit.patch`` lowers Cnt_f in the rule table. Its build draws rmux4_lr at 11 sites and the other two cells within their kit areas. Tried first with ``signoff run --only drc`` on a patched copy: drc fails on Cnt.f in all three cells.

pnor8_sl
--------

Z = NOR(A0..A7, SL). Eight NMOS pull-downs (MN0 to MN7) share Z. While SL = 0 the PMOS load MP0 is on, so Z is high with every input low and a ratioed low with any input high; SL = 1 turns the load off and the clamp MN8 holds Z low, so that the cell draws only leakage in standby. The low level is the pseudo-NMOS ratio of one pull-down against the load (Lecture 7, 2.12 ②).

====== ====== ====== ====== ==================================================================================
device type   w (um) l (um) role and reason
====== ====== ====== ====== ==================================================================================
MN0-7  nmos   0.42   0.13   pull-downs; one alone must hold Z under 10% of VDD against the load
MP0    pmos   0.30   0.40   load; its length sets the low level against the rise time and the active current
MN8    nmos   0.30   0.13   standby clamp; only holds Z while the load is off, so the narrowest width these cells use
====== ====== ====== ====== ==================================================================================

Bench ``benches/pnor8_sl_low.sp`` holds one input high in each of eight instances with SL = 0, on the extracted netlist, CI run of 47e3220:

======================== ============================== ============================================ ================
row                      bar                            figures                                      state
======================== ============================== ============================================ ================
pnor8_sl_low             at most 0.1 of VDD, 6 corners  0.033 to 0.046 of VDD; worst sf -40 C        met
                         at -40 C and 125 C
pnor8_sl_active_current  none (printed)                 13.1 uA (ss 125 C) to 39.4 uA (ff_hot -40 C) printed
======================== ============================== ============================================ ================

The bound is 10% of the corner's own VDD, the one that the logic check reads a 0 by (design review, R8), so the row is written as a fraction of VDD and holds at 1.08 V and 1.32 V alike. The active current is the static draw of the ratioed low. The Liberty writes it as a leakage state with its ``when`` (28.1 uW at tt, ``lib/glueswitch_typ_1p20V_25C.lib``), and it is not standby. The load length was chosen for a low level under half the bar at the worst corner; the rise time of Z that it costs has no bench yet.
