Design review table
===================

The plan was reviewed once before any design work (findings R1 to R12), and a second reading of the plan raised four more cases. This table keeps each finding with the fix and the test or run that shows it holds. A row marked open names the part of the plan that will close it; its item also stands in ``signoff/pending``.

Findings of the first review
----------------------------

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R1    high     A cell drawn to the first template numbers fails NW.d,       NMOS Activ 0.48 to 1.44 um and PMOS Activ 2.06 to 3.30 um,   ``tests/test_template.py`` (each edge and a case 5 nm past
               pSD.j, pSD.i and Gat.d in both halves.                       every edge computed from the rule table.                     its rule); the drc check of ``signoff run`` passes for
                                                                                                                                         cfgbit, rmux4_lr and pnor8_sl (``doc/cells.rst``).
R2    high     dor8_k with its foot at the bottom never droops, so its      Foot between X and node N, N precharged while CLK = 0,       Open: dor8_k (release 3) with its droop row and fault.
               precharge fault cannot be caught.                            standby with CLK high.
R3    high     The grid's Metal2 pad on a rail shorts a cell's Metal2 near  No cell Metal2 within 0.43 um of a rail centre; nets join    Inside the cell: the router's Metal2 band and
               it, and the routed LVS fails.                                the halves in GatPoly through cuts in the well tie.          ``tests/test_layout_rules.py``. In the block: the routed check
                                                                                                                                         passes with instances of each cell wholly under a VSS and a
                                                                                                                                         VDD stripe of TopMetal1 (CI run of 0703759, ``doc/block.rst``).
R4    high     The NMOS tree is 5 to 9 times slower at ss -40 C than at ss  ss_cold corner with its own Liberty; low sense threshold;    The rows ss_cold_delay_rise and ss_cold_delay_fall with
               125 C, and no Liberty shows it.                              ss_cold delay row.                                           their tt floors (``doc/cells.rst``). Fall holds (0.513 ns at
                                                                                                                                         ss_cold against 0.288 ns at tt); rise misses, 11.02 ns
                                                                                                                                         against 0.744 ns, 14.8 times (CI run of 47e3220), and
                                                                                                                                         ``study/rmux4_lr_ratio.py`` finds 9.5 to 15.2 times over
                                                                                                                                         twelve size sets, so the row stands in ``signoff/pending``.
                                                                                                                                         The ss_cold Liberty (commit 66f7ba2) gives 10.96 ns rise and
                                                                                                                                         0.512 ns fall for I1 to Z at 0.06 ns and 10 fF
                                                                                                                                         (``doc/characterisation.rst``).
R5    medium   pnor8_sl energy grows with the window, since the ratioed     Internal power less each end state's static current.         The characteriser subtracts the static current of the state
               state draws 64 uA.                                                                                                        before the edge up to the input's 50% point and of the state
                                                                                                                                         after it from there on (``doc/characterisation.rst``).
                                                                                                                                         ``tests/test_characterise.py``: an ideal cell with a 10 fF
                                                                                                                                         internal capacitor and a static resistor gives 14.4 fJ
                                                                                                                                         within 2% at two loads and two half periods. The arcs check
                                                                                                                                         passes pnor8_sl's energy at tt, ss and ss_cold (at tt, A3
                                                                                                                                         rise plus fall 7.84 fJ against 6.86 fJ in its ngspice run,
                                                                                                                                         CI run of 66f7ba2).
R6    high     Characterisation at 0.3 s a run takes about 81 minutes.      One deck a table, one deck a bisection step, fixed side      One deck of 25 instances a table, side states at one point
                                                                            states, time printed by CI.                                  first, a pool of one-thread ngspice runs. A bisection step
                                                                                                                                         is one deck whose trials run in turn in one ngspice process,
                                                                                                                                         because parallel instances with edges at different times are
                                                                                                                                         slow (25 instances of cfgbit took 7.0 s, one alone 0.41 s).
                                                                                                                                         ``make characterise`` took 516 s for three corners, cfgbit's
                                                                                                                                         constraints included, in the two-core CI run of 14c31bb
                                                                                                                                         (``doc/budget.rst``). A deck of 25 instances gains less than
                                                                                                                                         the plan's figure: 4.4 s against 25 runs of 0.21 s on
                                                                                                                                         rmux4_lr (``doc/characterisation.rst``).
R7    high     A bench that loads its own models runs at another corner     Every corner a [[corner]] of the configuration; ratioed      The spec table of the CI run of 47e3220 lists tree_node_low,
               than it reads as.                                            rows sweep -40 C and 125 C.                                  tree_node_low_z and pnor8_sl_low at all six corners, each at
                                                                                                                                         -40 C and 125 C, and the delay rows at tt and ss_cold with
                                                                                                                                         their reasons; the decks in ``benches/`` load no models and
                                                                                                                                         set no temperature.
R8    medium   A Z low of 0.115 V passes a 0.12 V bench but fails logic.    One bound, 10% of the corner's VDD.                          pnor8_sl_low, at most 0.1 of the corner's VDD: worst 0.046
                                                                                                                                         at sf -40 C, 0.044 at sf 125 C and 0.035 to 0.038 at ss (CI
                                                                                                                                         run of 47e3220). The logic check passes pnor8_sl at all six
                                                                                                                                         corners on the Verilog model.
R9    medium   A pin on one Metal2 track is off track at six of seven       Pins are horizontal Metal1 bars at least 0.71 um long.       ``tests/test_layout_rules.py``; the lef check lists the pins.
               site offsets.                                                                                                             The routed check passes with each cell
                                                                                                                                         fixed at all seven offsets, R0 and MY (CI run of 0703759,
                                                                                                                                         ``doc/block.rst``).
R10   medium   The abutment check adds no kit cell beside GlueSite cells.   ``library.abuts`` names sg13g2_nand2_1, sg13g2_dfrbpq_1,     The abutment check of ``signoff run`` passes with these four
                                                                            sg13g2_fill_1 and sg13g2_inv_1.                              kit cells beside cfgbit, rmux4_lr and pnor8_sl.
R11   medium   cfgbit driving Q from its storage node needs 755 ps to       Q and Q_N buffered; write row at the largest load; leakage   cfgbit is buffered. The write rows cfgbit_write_hot and
               write at 20 fF, and an un-forced operating point sits at     states forced with ``.ic`` and checked at a rail.            cfgbit_write_cold, at the Liberty's min_pulse_width and 0.1
               mid-rail.                                                                                                                 pF, write within 6.2e-4 of VDD at all six corners (CI run of
                                                                                                                                         14c31bb, ``doc/cfgbit.rst``); the schematic trial's least
                                                                                                                                         pulse is 170 ps at worst. The leakage bench is open.
R12   medium   Swapping S0 and S1 in the pin assignment only moves tracks,  The fault swaps the label texts after routing; each fault is ``tests/faults/select_labels_swapped.patch`` exchanges the
               and an unroutable order is a crash, not a catch.             tried with ``signoff run --only CHECK`` first.               label texts after routing; tried with ``signoff run --only
                                                                                                                                         lvs`` on a patched copy and in the faults check of the CI
                                                                                                                                         run of 47e3220, lvs fails on the item rmux4_lr. The restorer
                                                                                                                                         and Cnt_f faults, whose builds stopped until R17 was mended,
                                                                                                                                         are caught as well (see R17).
===== ======== ============================================================ ============================================================ ============================================================

The reviewers found that swapping S0 and S1 in the CDL is caught by logic. ``tests/faults/select_cdl_swapped.patch`` plants it, and the layout is drawn from the swapped netlist, so drc and lvs pass and only the function shows it. On a patched copy, ``signoff run --only logic`` failed rmux4_lr on the item of its ff_hot Verilog model (60 of 225 steps differ). In the CI run of commit 14c31bb, the faults check caught it on rmux4_lr/tt/liberty/Z (49 of 201 steps differ).

Findings of the router review
-----------------------------

A reviewer worked cases through the change of the Synthesiser section (routing graph, negotiated congestion, pins reachable at every track offset). R13 and R14 belong to the pins and R15 and R16 to the router. Figures name the run that made them.

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R13   high     A 0.16 um pin bar beside other Metal1 leaves no room for the Bars at least 0.29 um tall, other Metal1 at M1.b from the    ``tests/test_pin_access.py`` puts each single-cut Via1 of
               platform's Via1 and its Metal2 pad, as for cfgbit's D.       bar, cell Metal2 at least 0.57 um from its centre line; the  the platform's tech LEF on every pin of the committed cfgbit
                                                                            pin's own net kept out of that room too, and every Metal1 of LEF at every track offset on the grid, R0 and MY, and
                                                                            a signal net written as its LEF pin.                         passes; a bar 5 nm under 0.29 um tall, a 0.70 um bar, cell
                                                                                                                                         Metal2 5 nm too near and other Metal1 5 nm too near fail
                                                                                                                                         there.
                                                                                                                                         ``tests/test_suite.py`` runs the same check on every suite
                                                                                                                                         case. The routed block reaches every pin of the 42 fixed
                                                                                                                                         instances with no violation (CI run of 0703759,
                                                                                                                                         ``doc/block.rst``).
R14   high     A bar 0.52 um from a rail centre meets the grid's Metal2 pad Bar centre at least 0.79 um from a rail centre.              The same tests, with the grid pad taken to run under the
               under a stripe.                                                                                                           whole cell; a bar centre 5 nm nearer fails.
R15   medium   Widening at the cell sides took cfgbit to 13 sites, over the Gate contacts at every routing row, also in the free part of cfgbit is 9 sites (32.66 um2, goal at most 36.3 um2,
               10 sites of its kit equivalent.                              a band; a crossing column for each net that joins the        the CI run in ``doc/budget.rst``). The               
                                                                            halves; the narrowest of three placements tried first;       suite table in ``doc/synthesis.rst`` gives sites per case:
                                                                            widening at the most overused gaps; stop at the kit          every case routes, none at its kit equivalent's area, which
                                                                            equivalent's area.                                           stands in ``signoff/pending``.
R16   medium   At 20 s a cell in one process, ten cells and the Cnt_f       Every cell in under 10 s on one core, every attempt          In the two-core CI run of 07c1af6, cfgbit 1.3 s, rmux4_lr
               fault's rebuild overrun the synthesis step.                  included; two worker processes; counts bound every search.   6.5 s and pnor8_sl 8.7 s of CPU, each without the kit import
                                                                                                                                         (``doc/synthesis.rst``; pnor8_sl took 10.1 s in that of
                                                                                                                                         588063f). In the suite, mux4_tree (11 devices) takes 11.2 s
                                                                                                                                         and dff_r (32 devices) 21.2 s; open in ``signoff/pending``
                                                                                                                                         as runtime:large_cells.
===== ======== ============================================================ ============================================================ ============================================================

Findings at the review of main 553aa0f
--------------------------------------

Found by measurement on the landed cells rather than by a reader of the plan.

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R17   high     Widening stopped at the kit equivalent's area, so the        Widening is bounded by its counts and by ``max_sites``       ``tests/test_bad_input.py``: a case whose kit area is 0.07
               restorer fault's rmux4_lr and the Cnt_f fault's rmux4_lr     alone. A cell over its kit area is drawn, ``make all``       um2 under its routed area is drawn and the run says it is
               could not be drawn, and neither fault was caught.            prints by how much, and its area goal fails.                 over by that much; with ``max_sites`` one site short the run
                                                                                                                                         stops with a net named. The faults check of the CI run of
                                                                                                                                         3edf61b draws the restorer fault's rmux4_lr at 12 sites and
                                                                                                                                         the Cnt_f fault's at 11, and catches both
                                                                                                                                         (``doc/budget.rst``).
R18   medium   The LEF listed each pin as the router's overlapping pieces   Merged pin and OBS shapes with the bar kept whole;           ``tests/test_lef.py``: no two rectangles of one pin or OBS
               (cfgbit WE 30 rectangles, 35 overlapping pairs) and carried  ANTENNAGATEAREA and ANTENNADIFFAREA from the drawn layers.    layer overlap in the committed LEF of each cell; cfgbit's
               no antenna areas.                                                                                                         figures equal gate areas summed from its CDL and diffusion
                                                                                                                                         counted on a 5 nm raster; a missing, wrong or garbled figure
                                                                                                                                         fails. The access test and the lef check of ``signoff run``
                                                                                                                                         pass on the new LEF.
                                                                                                                                         In the block, the flow's ``check_antennas`` reads these
                                                                                                                                         areas and finds no violation (CI run of 0703759,
                                                                                                                                         ``doc/block.rst``).
R19   medium   R4's ss_cold bound is out of reach of an NMOS tree: the      The bound stays. rmux4_lr's row is a listed miss, and        ``study/rmux4_lr_ratio.py`` (table in ``doc/cells.rst``):
               degraded high stops near the sense threshold at ss -40 C.    rmux4_tg (full swing) is the mux for paths where the cold    9.5 to 15.2 times over twelve size sets. The row stands in
                                                                            corner matters.                                              ``signoff/pending``; rmux4_tg is not built.
R20   medium   rmux4_lr's I0 falling against the restorer draws charge for  Pin capacitance is read at the grid's middle slew (0.2 ns),  The arcs check passes every pin's capacitance at tt, ss and
               as long as its ramp lasts: 9.2 fF at 0.02 ns and 19.9 fF at  the largest over side states and loads.                      ss_cold (I0 at tt: 9.63 fF against 0.95 to 9.74 fF, CI run
               2 ns (tt, a characterisation of a76d1c5 in the work tree).                                                                of e978b6c).
               The plan's largest value, 19.9 fF, failed the arcs check,
               whose ngspice range was 0.95 to 9.74 fF (a signoff run of
               the work tree before commit 66f7ba2).
===== ======== ============================================================ ============================================================ ============================================================

Findings on the CI budget
-------------------------

Found by measurement of the two-core CI runs, then read again by a second reviewer with the fault patches and logs (the corrected readings are folded into the rows).

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R21   high     The CI budget does not hold for ten cells: the two-core CI   The path search and the spacing sweeps in C++, ties broken   Two-core CI run of 07c1af6 (doc/budget.rst): make check 310
               run of 14c31bb took 2298 s for three cells, and every step   as before; the pressure in numpy; a make target per cell     s against 617 s in that of 0703759, make all 27 s against 75
               but setup grows by about nine minutes a cell. Corrected by a drawn by content; fault builds that compile only the         s, the faults check 318 s against 767 s. Two-core CI run of
               second reader: signoff runs its checks side by side and the  bytecode they import; each fault naming the items it must    94c9e55: make check 208 s, make characterise 347 s, 1609 s
               faults after them, so the faults check (784 s) is most of    fail where its check allows it. Then the unit tests side by  in all; run side by side, the characteriser took 0.61 of its
               signoff's time.                                              side in pytest-xdist workers, a table deck of one instance a earlier cost. The characterisation and the ten-cell
                                                                            point, searches closed to 2 ps, and benches run once at each projection (about 65 minutes) stay open
                                                                            point their rows judge.                                      (runtime:characterise, runtime:ten_cells), as do the fault
                                                                                                                                         builds that draw every cell (runtime:fault_builds).
R22   high     Every fault build redrew every cell, although the restorer   Each cell is rebuilt where the digest of its CDL, its        ``tests/test_inputs.py``: a changed CDL or description
               and CDL-swap patches touch rmux4_lr alone. Corrected: the    description, every file under ``glueswitch/`` and ``tech/``  redraws its cell alone, a changed rule table, synthesiser
               label-swap patch is in the assembler, so it must redraw      and the GDS writer's versions differs from that of its last  source or ``routing.cpp`` every cell, new file times none.
               every cell, or the copied GDS of rmux4_lr would pass lvs and drawing (``build/gds/CELL.inputs``); file times play no      In the faults check of the CI run of 07c1af6 the restorer
               the fault go uncaught.                                       part.                                                        and CDL-swap builds draw rmux4_lr alone and keep the other
                                                                                                                                         two, and the Cnt_f and label-swap builds draw all three
                                                                                                                                         (``doc/budget.rst``).
R23   high     signoff's copy leaves out every ``__pycache__`` folder, the  ``make setup`` compiles no bytecode. The Makefile unsets     Fault build logs of the two-core CI runs of 0703759
               environment's included, so each fault build compiled the     PYTHONDONTWRITEBYTECODE, so each import writes the bytecode  (bytecode 81 to 137 s, then kit imports of 25 to 58 s) and
               environment's bytecode again (58 s of wall time for 9 s of   of what it loads, and a copy compiles only that. A build of  07c1af6 (no bytecode step, kit imports of 36.9 to 84.3 s
               CPU in the CI run of 6eb61e5) before its kit import.         one cell draws it in one process.                            with the four builds side by side), in ``doc/budget.rst``.
R24   high     chgtol=1e-15, chosen on a tt delay alone, read rmux4_lr's    chgtol stays 1e-16. A table runs one instance a point in a   study/characterise_accuracy.py on the work tree of commit
               ss_cold rise at 2 ns and 1 fF 10.6% short and its slew 20%   control loop, under reltol=1e-4 as well. A change of deck    56a48b8: 92 tables, largest difference 0.214 of the
               to 70% off. A lone instance under trtol=1 chgtol=1e-16 read  layout, solver or options is taken only where every delay    allowance against runs with the step held under 2 ps
               it 18% short (8.70 against 10.63 ns with the step held under and slew entry of every table at tt, ss and ss_cold agrees   (doc/characterisation.rst).
               2 ps), so the 25-instance decks' accuracy rested partly on   with single-instance runs with the step held small within a  tests/test_characterise_accuracy.py: the ss_cold rise at 2
               their neighbours, and those decks were themselves up to 0.65 quarter of the allowance.                                    ns and 1 fF on the schematic within a quarter, where the
               of signoff's allowance off in slews.                                                                                      first options alone miss it by more than the whole
                                                                                                                                         allowance.
===== ======== ============================================================ ============================================================ ============================================================

Findings on the leakage bench
-----------------------------

Found by a reviewer of the plan's leakage bench, with runs of the kit cells.

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R25   medium   At ff_hot with GATE = 0, an unforced sg13g2_dlhq_1 and       The kit latch is forced with ``.ic`` on its qint and qint_b  ``tests/test_leakage.py``: cfgbit and the kit latch hold
               sg13g2_inv_1 settle to Q = 1 for D = 0 and for D = 1, so a   as ours on S and S_N, and every output of both sides, kit    each stored value at its rail, and the kit latch forced the
               check of the outputs at any rail passes a kit state that is  nets included, is checked at the level that the state        wrong way stops the bench. Forced, the kit reads 60.92 nA
               not the one intended (13% lenient for D = 0, 8% harsh for    intends before the current is read.                          and 80.77 nA for Q = 0 with D = 0 and D = 1 (``signoff
               D = 1).                                                                                                                   run --only spec`` of 544b7fb, ``doc/leakage.rst``).
===== ======== ============================================================ ============================================================ ============================================================

Found while building rmux4_tg
-----------------------------

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R30   high     The synthesiser could not draw a transmission-gate tree at   Crossing columns matched one net to a column. A transmission ``tests/test_place.py``, ``tests/test_router.py`` and suite
               any width: rmux4_tg was still congested when its counts ran  gate's PMOS placed two columns from its NMOS, a twisted gate case tg_mux2 (7 sites). rmux4_tg is drawn, DRC and LVS
               out within 40 sites, and a 6-device half tree within 7. Two  scoring 16 more, and the gaps beside a gate alone in its     clean, at 13 sites against its 10.5 of kit area, a listed
               nets were counted on one crossing column, the placer aligned column started 0.255 um wider. A net that gives up every bar miss (``doc/synthesis.rst``, CI run of edaf185).
               gates of one net so that each gate's data nets crossed       is grown again with its bar joined first.
               between the rows, and a net that laid Metal2 beside every
               pin bar gave them all up and was taken as unreachable.
R31   medium   A two-level transmission-gate tree cannot meet the plan's    The goals stay. The delay and input capacitance misses are   ``study/rmux4_tg_sizing.py`` on the tree of 3c2c492, and the
               input capacitance goal for rmux4_tg: the selected input      listed with their figures. The widths trade delay against    committed Liberty of that commit (``doc/cells.rst``,
               drives the whole tree and the first inverter's gate, at      input capacitance (set 0 of the study).                      rmux4_tg).
               least 1.59 times sg13g2_mux4_1's on the schematic over 16
               size sets, and 3.1 to 3.5 times once drawn. The drawn cell
               is also 26% to 28% slower than its schematic, which takes
               its delay over mux4_1's.
===== ======== ============================================================ ============================================================ ============================================================

Found in the documents
----------------------

===== ======== ============================================================ ============================================================ ============================================================
id    severity failing case                                                 fix                                                          shown by
===== ======== ============================================================ ============================================================ ============================================================
R32   low      Documents claimed the Liberty within the arcs allowance      The first withdrawn, the second narrowed to the sixteen      Characterisation, Method; Standby leakage, Results.
               between grid points, and rmux4_tg's worst standby state over described states.
               every data state.
===== ======== ============================================================ ============================================================ ============================================================

Cases of the second reading
---------------------------

Each case whose part is not built yet stands in ``signoff/pending`` with its rule.

===== ============================================================== =====================================================================
case  failing case                                                   state
===== ============================================================== =====================================================================
1     cfgbit_rst with WE = 1, D = 1 and RST = 1 pulls both storage   Not built. cfgbit_rst must drive its write stacks from D and not RST,
      nodes low.                                                     and WE = 1, D = 1, RST = 1 must be a legal state for the logic check.
2     A leakage bench that reads only VDD misses current between     Built. ``glueswitch leakage`` reads each side's current as the power of
      signal pins through off pass devices.                          every source over VDD, signal pins included, for our cells and the
                                                                     kit's alike (``doc/leakage.rst``; ``tests/test_leakage.py`` checks
                                                                     the sum on fixed numbers).
3     The tree node can meet 40% of VDD while the mux stays high.    Row tree_node_low_z reads Z in the tree-node run, after a stored high:
                                                                     at most 0.1 of VDD, worst 1.6e-5 (CI run of 47e3220).
4     Seven placed instances meet all seven track offsets only by    The block fixes fourteen instances of each cell, one at each site
      chance.                                                        index modulo seven in R0 and one in MY. ``make block`` checks them in
                                                                     the routed database, and the routed check passes (CI run of 0703759,
                                                                     ``doc/block.rst``; ``tests/test_block_placement.py``).
===== ============================================================== =====================================================================

Faults
------

The rule-table fault lowers Cnt_f from 0.11 to 0.07 um, and its build draws the cells again from that table; drc must fail. The label fault of R12 must fail lvs, and the restorer fault (MP1 of rmux4_lr widened from 0.3 to 1.2 um) the tree_node_low row. Each was tried first with ``signoff run --only CHECK`` on a patched copy, and each fails on an item, not by a stop. The builds of the Cnt_f and restorer faults draw rmux4_lr wider than its kit area, which only these variants need; their widths and times are in ``doc/budget.rst``.
