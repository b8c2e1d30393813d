Cells
=====

Release 1 has three cells: the configuration latch cfgbit (``doc/cfgbit.rst``), the 4:1 routing mux rmux4_lr and the wide NOR pnor8_sl. rmux4_tg, a 4:1 mux of transmission gates, is the first cell of release 3. Each has its schematic in ``cells/CELL.cdl`` and its description in ``cells/CELL.yaml``, and the synthesiser draws each two kit rows high. The figures of the release 1 cells below come from the CI run of commit 47e3220 (fresh clone, empty HOME, 8 cores), whose ``signoff run`` passed drc, lvs, abutment, pex, lef, original and goals for all three cells, unless a row names another run. rmux4_tg's section names its own runs.

Area against the kit equivalent
-------------------------------

A site is 0.48 um wide and the cells are 7.56 um high, so one site is 3.6288 um2. The kit equivalent is the set of sg13g2_stdcell cells that does the same job; its area is from the kit's LEF. Each cell's area is a ``[[goal]]`` of ``signoff/glueswitch.toml`` at its kit equivalent's area.

========= ===== =========== ========== ============================================================ ===============
cell      sites size (um)   area (um2) kit equivalent                                               kit area (um2)
========= ===== =========== ========== ============================================================ ===============
cfgbit    9     4.32 x 7.56 32.66      sg13g2_dlhq_1 + sg13g2_inv_1                                 36.3
rmux4_lr  10    4.80 x 7.56 36.29      sg13g2_mux4_1                                                38.1
pnor8_sl  10    4.80 x 7.56 36.29      2 x sg13g2_nor4_1 + sg13g2_and2_1 + sg13g2_nor2b_1           39.92
rmux4_tg  13    6.24 x 7.56 47.17      sg13g2_mux4_1                                                38.1
========= ===== =========== ========== ============================================================ ===============

rmux4_lr's kit area allows 10 sites (10.5 in area), and pnor8_sl's exactly 11. rmux4_tg's row is from the two-core CI run of commit edaf185, and it is over its kit area by 1.24 times, a listed miss (its section below). In standby at ff_hot the cells draw 0.29 (cfgbit), 0.46 (rmux4_lr) and 0.052 (pnor8_sl) times their kit equivalents' current at most, over the states of their descriptions (``signoff run --only spec`` of 544b7fb, ``doc/leakage.rst``).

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

rmux4_tg
--------

rmux4_tg has rmux4_lr's function, ports and legal states, and the same description of standby states. It is the mux for paths where the cold corner matters: its tree passes both levels at full swing, so it has none of the degraded high that makes rmux4_lr's ss_cold rise 14.8 times its tt rise (design review, R19).

Each switch of the tree is a transmission gate, an NMOS and a PMOS in parallel with complementary gates, so that the NMOS carries a low and the PMOS a high to the rail ("From CMOS to PTL: why we need another logic family", section 2.2, and "Chapter 2: The digital switch model of the MOSFET", section 10). Four gates (MN0 to MN3 with MP0 to MP3, selected by S0 and S0_N) join the inputs in pairs onto LOW and HIGH, and two more (MN4, MN5 with MP4, MP5, selected by S1 and S1_N) join those onto TREE. TREE drives the inverter MN6/MP6 and that drives the output inverter MN7/MP7, so Z follows the selected input. There is no restorer. Both senses of each select come from a configuration bit, which holds them still, so the moment when both devices of a gate are off during a select change does not arise in use.

====== ====== ====== ====== ==================================================================================
device type   w (um) l (um) role and reason
====== ====== ====== ====== ==================================================================================
MN0-5  nmos   0.30   0.13   tree, the NMOS halves; the least contacted width, which keeps the junction charge
                            that every input sees small
MP0-5  pmos   0.50   0.13   tree, the PMOS halves; wider than the NMOS to speed the passed high, which sets the
                            rise
MN6    nmos   0.30   0.13   first inverter; small, since its gate loads TREE
MP6    pmos   0.30   0.13   first inverter
MN7    nmos   0.74   0.13   output inverter for 10 fF, as in sg13g2_mux4_1
MP7    pmos   1.12   0.13   output inverter
====== ====== ====== ====== ==================================================================================

The widths come from ``study/rmux4_tg_sizing.py``, which runs rmux4_tg's schematic with each size set beside the kit's sg13g2_mux4_1 in one deck (0.06 ns input slew, 10 fF on each output, the worst of the four inputs) at tt, ss and ss_cold, and reads I0's capacitance at tt as the charge of its own source over an edge divided by VDD. It was run on the tree of commit 3c2c492 with three workers in 122 s. Set 0 is the cell as drawn and set 1 the first widths tried. Delays are in ns, and the last column is the largest of the six delay ratios to mux4_1 (rise and fall at tt, ss and ss_cold). In the same runs mux4_1 took 0.192 and 0.222 ns at tt, 0.305 and 0.356 ns at ss_cold, and its A0 presented 3.13 fF.

==== ========= ========= ========= ======= ======= ======= ======= ======= =======
set  tree      inverter  output    tt      tt      ss_cold ss_cold I0 cap  worst
     n/p       n/p       n/p       rise    fall    rise    fall    (fF)    ratio
==== ========= ========= ========= ======= ======= ======= ======= ======= =======
0    0.30/0.50 0.30/0.30 0.74/1.12 0.163   0.181   0.261   0.291   6.04    0.86
1    0.36/0.36 0.36/0.50 0.74/1.12 0.180   0.157   0.298   0.245   6.17    0.98
2    0.30/0.30 0.36/0.50 0.74/1.12 0.185   0.160   0.309   0.252   5.47    1.01
3    0.50/0.50 0.36/0.50 0.74/1.12 0.171   0.151   0.279   0.233   7.82    0.92
4    0.36/0.50 0.36/0.50 0.74/1.12 0.168   0.159   0.271   0.251   6.93    0.89
5    0.36/0.36 0.30/0.30 0.74/1.12 0.174   0.174   0.287   0.276   5.66    0.94
6    0.36/0.36 0.42/0.30 0.74/1.12 0.168   0.180   0.278   0.286   5.93    0.91
7    0.36/0.36 0.50/0.74 0.74/1.12 0.184   0.152   0.307   0.240   6.94    1.01
8    0.36/0.36 0.36/0.50 0.50/0.74 0.184   0.157   0.304   0.247   6.17    1.00
9    0.36/0.36 0.36/0.50 0.96/1.24 0.183   0.156   0.303   0.244   6.17    0.99
10   0.30/0.30 0.30/0.30 0.74/1.12 0.178   0.177   0.295   0.281   4.96    0.97
11   0.30/0.30 0.30/0.30 0.50/0.74 0.181   0.172   0.299   0.272   4.96    0.98
12   0.30/0.36 0.30/0.30 0.74/1.12 0.172   0.178   0.282   0.284   5.28    0.92
13   0.30/0.36 0.42/0.30 0.74/1.12 0.166   0.184   0.273   0.295   5.55    0.90
14   0.50/0.50 0.50/0.50 0.96/1.24 0.167   0.154   0.273   0.239   8.14    0.89
15   0.50/0.74 0.50/0.36 0.96/1.24 0.151   0.172   0.240   0.272   9.18    0.79
==== ========= ========= ========= ======= ======= ======= ======= ======= =======

No set comes near the input capacitance goal: the selected input drives its own gate's junctions, the channels of the two gates that conduct, the junctions on LOW or HIGH and on TREE, and the first inverter's gate, where mux4_1 takes each data input on the gates of a tristate stage alone. The output inverter hardly moves the delay, and the first inverter trades the rise against the fall. We drew set 0, the fastest at its input capacitance apart from set 15, which costs half as much capacitance again. It also routes in fewer sites than the first widths (13 against 14). Set 15 was not drawn.

The drawn cell is slower than the study's figures: its tt delays in the committed Liberty of commit 3c2c492 are 28% (rise) and 26% (fall) over set 0's schematic. Its extracted netlist carries the junction areas and perimeters of the drawn diffusion (``ad``, ``as``, ``pd``, ``ps``), which the CDL leaves out, and the wiring of a 13-site cell.

Benches (``benches/rmux4_tg_tree.sp`` and ``benches/rmux4_tg_delay.sp``), on the extracted netlist, from ``signoff run`` on the tree of commit 3c2c492 (8 cores):

============================ ================================ ========================== ===========================
row                          bar                              worst                      state
============================ ================================ ========================== ===========================
rmux4_tg_tree_high           at most 0.1 of VDD below VDD,    6.9e-5 of VDD (ff_hot,     met
                             6 corners at -40 C and 125 C     125 C)
rmux4_tg_tree_low            at most 0.1 of VDD above VSS,    6.2e-5 of VDD (ff_hot,     met
                             the same points                  125 C)
rmux4_tg_tt_delay_rise_floor at least 0.19 ns at tt           0.209 ns                   met
rmux4_tg_ss_cold_delay_rise  at most 0.57 ns at ss_cold       0.351 ns                   met
rmux4_tg_tt_delay_fall_floor at least 0.21 ns at tt           0.228 ns                   met
rmux4_tg_ss_cold_delay_fall  at most 0.63 ns at ss_cold       0.383 ns                   met
rmux4_tg_standby_leakage     at most 1.0 of the kit           0.766 (select code 0, I1   met
                             equivalent, ff_hot               high)
============================ ================================ ========================== ===========================

The tree deck passes a rising input through four instances, one per select code, with the other three inputs low, and a falling input through four more with the others high, so that every gate that is off leaks against the passed level; it reads TREE 4 ns after the edge. The ss_cold delay is 1.68 times the tt delay on both edges, against rmux4_lr's 14.8 (rise) and 1.78 (fall). The floors and bars are set as rmux4_lr's are, a little under the tt figures of this run and three times those floors.

Beside rmux4_lr and the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Delays are at 0.06 ns input slew and 10 fF, the worst data input (I1 for both of ours), from the committed Liberty of commit 3c2c492. mux4_1's figures at tt and ss are from the kit's Liberty (A0 to X), and at ss_cold, where the kit has no Liberty, from ``study/kit_delay.py`` on its schematic (``doc/characterisation.rst``). mux4_1's ratio of ss_cold to tt is taken between its schematic runs at both corners (0.192 and 0.219 ns at tt). Input capacitance is the Liberty's at tt over the four data inputs. Leakage is the standby leakage row at ff_hot over the sixteen states of the description, which hold the two inputs that are neither selected nor listed low, from ``signoff run`` on the tree of commit 3c2c492 (``doc/leakage.rst``).

=============================== ================== ================== ==================
figure                          rmux4_tg           rmux4_lr           sg13g2_mux4_1
=============================== ================== ================== ==================
delay tt, rise / fall           0.209 / 0.228 ns   0.743 / 0.288 ns   0.187 / 0.209 ns
delay ss, rise / fall           0.337 / 0.373 ns   1.523 / 0.471 ns   0.290 / 0.319 ns
delay ss_cold                   0.351 / 0.383 ns   10.988 / 0.513 ns  0.305 / 0.351 ns
ss_cold over tt                 1.68 / 1.68        14.8 / 1.78        1.59 / 1.60
data input capacitance          8.94 to 9.75 fF    9.07 to 9.62 fF    2.76 to 2.84 fF
area                            47.17 um2          36.29 um2          38.10 um2
standby current, sixteen states 19.9 to 32.1 nA    10.8 to 18.3 nA    36.2 to 89.7 nA
largest ratio, sixteen states   0.766              0.461              (the reference)
=============================== ================== ================== ==================

rmux4_tg is 3.6 times faster than rmux4_lr on the rise at tt and 31 times at ss_cold, and meets the ss_cold bound on both edges. It misses three of its goals, each a row of ``signoff/pending``. Its delay is 1.09 to 1.17 times mux4_1's (goal:rmux4_tg_delay). Its data inputs present 3.1 to 3.5 times mux4_1's capacitance, as much as rmux4_lr's (goal:rmux4_tg_input_capacitance). Its area is 1.24 times mux4_1's, because the synthesiser finds no room for the data pins' bars in a narrower half of transmission gates (glueswitch:goals:rmux4_tg.area_um2, ``doc/synthesis.rst``). Its standby current is below the kit's in each of the sixteen states of its description. Of these, the worst is the selected input low with its neighbour high, where the off gate between them leaks from the high input into the low one, and that current counts, as every signal pin's does (second review, case 2). The bench runs no other data states, and some of them draw more than any of the sixteen (select code 0 with I0 = 0, I1 = 1 and I3 = 1).
