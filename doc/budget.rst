CI step times
=============

Cost model
----------

The figures come from the two-core CI runs of commits edaf185 (four cells, with rmux4_tg) and 94c9e55 (the three release 1 cells): each a fresh clone with an empty HOME, the specification's lock folder beside it, and ``taskset -c 0,1`` over ``.ci/run``, with nothing else running on the machine. The run of edaf185 took 1792 s in all and ended SIGNOFF OPEN, with only the listed rows ss_cold_delay_rise and rmux4_tg's area goal failing. The budget column is the plan's, for ten cells and the block on two cores.

Each step's cost is split into a fixed part and a part for each cell, and the projection adds the six release 3 cells not yet built at the cost that their arcs, searches and tests suggest. The projection is arithmetic on the figures of these runs, not a run. The host's speed varies by 20% to 35% from run to run, so a difference between the two runs of less than that share of a step is not a cell's cost.

======================================= ======== ======== ============ ========== ============================ =========== ==========
step                                    94c9e55  edaf185  rmux4_tg's   fixed      each cell                    ten cells   budget
                                                          own cost                                             and block
======================================= ======== ======== ============ ========== ============================ =========== ==========
apt packages and machine tools          2 s      3 s      none         2 s        none                         2 s         (none)
``make setup``                          33 s     34 s     none         33 s       none                         33 s        3 min
``make check``                          208 s    216 s    about 8 s    140 s      about 23 s                   370 s       4 min
``make all``                            26 s     33 s     about 7 s    12 s       1 to 7 s                     50 s        2 min
``make characterise``                   347 s    469 s    about 168 s  10 s       33 to 168 s                  1430 s      13 min
``make block``                          415 s    478 s    63 s         286 s      43 to 63 s                   860 s       8 min
signoff, checks other than faults       287 s    319 s    about 32 s   about 20 s about 90 s                   920 s       14 min
signoff, faults check                   291 s    240 s    10 to 23 s   none       73 s a fault, more where it  400 s       10 min
                                                          of CPU a                draws every cell
                                                          build
whole run                               1609 s   1792 s                                                        4070 s      60 min
======================================= ======== ======== ============ ========== ============================ =========== ==========

How each part was found:

- ``make check``: pytest's durations in a run of the tree of 94c9e55 under ``taskset -c 4,5``, while the characterisers below ran on cores 0 to 3 (197 s, 373 s of test time on two workers), give 122 s of test time to tests that belong to one cell (the bench decks, cfgbit's constraint and write tests, the leakage tests, rmux4_lr's ss_cold rise against a small step). That is a third of the test time, so about 23 s of the step a cell, and the suite, the bad-input cases, the hash-seed runs and the pin-access tests are the fixed rest. rmux4_tg's tests (its bench decks, its leakage state, its sizing study and the suite case tg_mux2) came with 8 s more in the run of edaf185, which is within the host's variation, so the model keeps 23 s a cell.
- ``make all``: the two workers import the kit once each (10.0 and 10.5 s side by side in the run of edaf185), then draw cfgbit, rmux4_lr, pnor8_sl and rmux4_tg in 1.3, 4.5, 8.2 and 13.2 s of CPU. rmux4_tg alone is over the plan's 10 s a cell (runtime:large_cells). rmux8_lr and dor8_k are counted at twice pnor8_sl.
- ``make characterise``: the characteriser's own CPU print, halved for two workers. In the run of edaf185 its ngspice took 254 s for cfgbit, 253 s for rmux4_lr, 65 s for pnor8_sl and 336 s for rmux4_tg over the three corners, so rmux4_tg costs about 168 s of the step. It has rmux4_lr's arcs and side states, and its tables take longer because its inputs and selects switch the whole tree at full swing. The projection counts rmux8_lr at 2.7 times rmux4_lr for its arcs (about 32 against 12), cfgbit_rst at 1.6 times cfgbit for its reset arcs and two more searches, dor8_k at 150 s for its setup and width searches, dcvsl_mux2 at 60 s, rbuf_ts at 30 s and sbswitch at 40 s. Extraction, the Verilog models and the write decks are the fixed 10 s.
- ``make block``: rmux4_tg's fourteen fixed instances added 63 s (478 s against 415 s). Pin access, worked out again for each unique instance in both routing steps, took 133 s and 170 s of the two steps in the run of edaf185. Section Routed block, below, measured about 3.1 s of CPU for each fixed instance of the release 1 cells in each step, or 43 s a cell on two cores. rmux4_tg costs half as much again, so the projection counts 63 s for each cell still to come.
- signoff's checks other than faults run side by side. Their wall time in the run of edaf185 was about 319 s, the longest being spec (317 s), arcs (284 s), logic (255 s), routed (126 s) and abutment (67 s), which grow with the cells, their arcs and their benches. The run of edaf185 took 32 s more, within the host's variation, so the model keeps 90 s a cell.
- the faults check took 240 s for four faults side by side in the run of edaf185, less than the 291 s of 94c9e55 although its Cnt_f and label-swap builds now draw four cells (synthesis 114 s and 98 s of wall time, rmux4_tg in 23.2 and 9.6 s of CPU of it). With ten cells, the two builds that draw every cell draw six more, and dor8_k's precharge fault adds a build of one cell and its droop row.

The projection comes to about 4070 s, 68 minutes against 60. The largest step is characterisation, 24 minutes against its 13. The block (860 s against 8 minutes) and the unit tests (370 s against 4 minutes) are over as well, and the checks other than faults by a little. This stands in ``signoff/pending`` (runtime:ten_cells).

The run of 94c9e55 was the first with one instance in each table deck. Its characterisation took 347 s against 505 s in the two-core CI run of 681e9b1, the last before the change. The host's speed varies from run to run, so the two characterisers were also run side by side on the same extracted netlists, each with two workers on two cores of its own (``taskset -c 0,1`` for the tree of 55b502d and ``taskset -c 2,3`` for that of 94c9e55, at the same time): 521.7 s and 1035 s of CPU against 320.7 s and 636 s, 0.61 of the earlier cost. The 200 s set for the three cells on two cores is not met (``runtime:characterise``).

Earlier runs
------------

These are the wall times that ``.ci/run`` printed for two runs of commit 54e3b5a, each on a fresh clone with an empty HOME and CI=true, on this project's development machine (8 cores by ``nproc``). The first run used all 8 cores. The second ran under ``taskset -c 0,1``, so that the script and everything it started had two cores. The budget column is the plan's, for a two-core machine. Neither clone had the specification's lock folder beside it, so the lock check was not applicable in these two runs.

====================================== ========== ========== ==============================
step                                   8 cores    2 cores    budget on two cores
====================================== ========== ========== ==============================
apt packages and machine tools         2 s        1 s        (not budgeted)
``make setup`` (virtual environment)   19 s       17 s       3 min
``make check`` (unit tests)            72 s       50 s       2 min
``make all`` (synthesis of cfgbit)     14 s       9 s        2 min for every cell
characterisation at three corners      not built  not built  10 min
block through routing                  not built  not built  8 min
``signoff run``                        64 s       66 s       30 min
whole run                              171 s      143 s      60 min
====================================== ========== ========== ==============================

Synthesis
~~~~~~~~~

``make all`` draws the cells in two worker processes. Each worker prints the import time of the GDS writer's kit (ihp-gdsfactory) once, and each cell's time leaves it out. With cfgbit as the only cell there is one worker.

======================================== ========== ============
item                                     8 cores    2 cores
======================================== ========== ============
kit import                               8.6 s      6.3 s
cfgbit                                   2.4 s      1.5 s
Cnt_f fault build, kit import            23.5 s     20.1 s
Cnt_f fault build, cfgbit                1.6 s      1.4 s
Cnt_f fault build, ``make views``        29 s       25 s
Cnt_f fault, whole faults check          51 s       48 s
======================================== ========== ============

The fault build's figures come from its ``build.log`` under ``build/signoff/glueswitch/faults/``. The kit import took between 6 and 29 s in the runs made for this note, and it is now most of the synthesis step and of the three slowest unit tests (a CLI test in the test process, two spawned workers, and the two hash-seed runs). A separate ``taskset -c 0,1 make check`` of the same tree took 101 s against the 2-minute budget. The same patched cfgbit, built with ``make views`` in a patched clone and checked with ``signoff run --only drc``, failed drc on the item cfgbit/Cnt.f (15 places), as the fault entry expects.

The CI run of commit cb298d0 (fresh clone, empty HOME, 8 cores, no lock folder beside it) added the routability suite and the pin-access tests: ``make setup`` 18 s, ``make check`` 378 s, ``make all`` 33 s (kit import 27.1 s, cfgbit 2.5 s), ``signoff run`` 87 s (the Cnt_f fault 73 s of it), 517 s in all. ``make check`` is over its 2-minute budget already on 8 cores: the suite's nine cases take 258 s of CPU in two workers (``doc/synthesis.rst``), and the hash-seed test draws mux4_tree twice. The CI run of commit 8e5713f (the same synthesiser, with the crowding table built in the conflict pass) ran under ``taskset -c 0,1`` on two cores: ``make setup`` 19 s, ``make check`` 369 s, ``make all`` 32 s (kit import 25.3 s, cfgbit 2.6 s), ``signoff run`` 85 s (the Cnt_f fault 59 s of it), 507 s in all, within the 60-minute budget but with ``make check`` three times its 2 minutes. Both stand in ``signoff/pending`` (runtime:unit_tests, runtime:large_cells).

Before the router change, ``make all`` took 98 s for cfgbit and the Cnt_f fault 102 s of the sign-off run (CI run of commit 2a2e01c, 8 cores).

Release 1 cells
~~~~~~~~~~~~~~~

The CI run of commit 47e3220 (fresh clone, empty HOME, 8 cores, no lock folder beside it) added rmux4_lr and pnor8_sl, their three bench decks and two more faults: ``make setup`` 19 s, ``make check`` 383 s (the bench tests add about 20 s), ``make all`` 74 s (kit import 27.6 and 27.5 s in the two workers, cfgbit 2.3 s, rmux4_lr 28.8 s, pnor8_sl 38.0 s), ``signoff run`` 131 s, 608 s in all. Of the sign-off run, the spec check (eight rows on three decks) took 12 s and the faults check 116 s for its three faults, each of which rebuilds every cell with ``make views``: the label fault's build drew all three cells and lvs caught it, while the builds of the Cnt_f and restorer faults stopped in synthesis at rmux4_lr (``doc/cells.rst``). ``make all`` is within its 2 minutes; each release 1 cell but cfgbit is over the plan's 10 s (``runtime:large_cells``).

The CI run of commit c69dc76 (the same cells and benches, with docs) ran under ``taskset -c 0,1`` on two cores: ``make setup`` 16 s, ``make check`` 338 s, ``make all`` 78 s (kit import 25.5 and 25.4 s, cfgbit 2.2 s, rmux4_lr 30.8 s, pnor8_sl 44.9 s), ``signoff run`` 280 s (spec 42 s, faults 237 s), 714 s in all: within the 60-minute budget, with ``make check`` still near three times its 2 minutes.


Widening without the kit-area stop, and compiled bytecode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit import used to compile the sources of ihp-gdsfactory, gdsfactory, sax and their dependencies on every run, because this machine sets PYTHONDONTWRITEBYTECODE and nothing wrote bytecode. ``make setup`` now compiles the environment's bytecode once (the ``bytecode`` line of its output). The import alone, timed with ``python -c "import ihp"`` in a copy of the environment on this machine (8 cores, otherwise idle), took 38.3, 38.8 and 40.0 s without bytecode and 11.3 and 11.8 s with it. In ``make all`` the two workers' kit imports were 33.8 and 40.6 s on the tree of commit 553aa0f (a run in the work tree, not a CI run), and 8.5 and 8.7 s in the CI run of commit 3edf61b.

signoff copies the tree to plant a fault and leaves the bytecode out of that copy. In the CI run of commit d44daa1, where only ``make setup`` compiled it, the fault builds' kit imports were 38.3 to 43.9 s again. The bytecode is therefore a make target of its own, a file of the kit's bytecode, so that a copy without it compiles it again before drawing. In the CI run of commit 3edf61b each fault build spent 44 s on that (three builds at once) and then 9.8 to 12.3 s on each kit import.

Widening is no longer stopped at the kit equivalent's area (design review, R17), so the Cnt_f and restorer faults build again and both are caught. Their builds in the CI run of commit 3edf61b (fresh clone, empty HOME, 8 cores, with the lock folder beside it), from the ``build.log`` of each under ``build/signoff/glueswitch/faults/``:

=========================== =========================================== ============ ============ ============
fault build                 rmux4_lr                                    cfgbit       pnor8_sl     synthesis
=========================== =========================================== ============ ============ ============
Cnt_f below the kit value   11 sites, 5.28 x 7.56 um, 39.92 um2, 62.1 s 9 sites,     9 sites,     77 s
                                                                        19.6 s       41.2 s
restorer widened            12 sites, 5.76 x 7.56 um, 43.55 um2, 66.7 s 9 sites,     10 sites,    81 s
                                                                        3.7 s        59.7 s
S0 and S1 labels swapped    10 sites, 36.29 um2, 40.6 s                 9 sites,     10 sites,    76 s
                                                                        3.7 s        58.3 s
=========================== =========================================== ============ ============ ============

Each cell's seconds leave out the kit import, and the synthesis column is the wall time of ``make views`` after the bytecode step. The faults check took 189 s for the three, which signoff runs side by side: drc fails on Cnt.f in all three cells of the first, spec fails on tree_node_low (0.68 to 0.85 of VDD) in the second, and lvs on rmux4_lr in the third. The whole CI run took 751 s: ``make setup`` 46 s (bytecode 19 s), ``make check`` 436 s, ``make all`` 57 s, ``signoff run`` 209 s. The host's speed differs from day to day: the same ``make all`` took 86 s in the CI run of commit d44daa1 on the same day (rmux4_lr 47.2 s against 28.5 s).

The CI run of commit 404622b (the same synthesiser and LEF, with the suite's LEF checked for overlaps) ran under ``taskset -c 0,1`` on two cores: ``make setup`` 63 s (bytecode 42 s), ``make check`` 390 s, ``make all`` 63 s (kit import 8.4 and 8.5 s), ``signoff run`` 423 s, 941 s in all, within the 60-minute budget with ``make check`` still over its 2 minutes. The faults check took 378 s of the sign-off run. Its three builds ran side by side on the two cores, so each spent 52 to 82 s compiling the bytecode, 6.7 to 17.8 s on each kit import and 60 to 128 s drawing; the widths were those of the table above. For the faults check alone, the bytecode target made little difference on 8 cores: 204 s in the CI run of commit d44daa1 without it and 189 s in that of 3edf61b with it, on a host whose speed varied between the two runs.

Characterisation
~~~~~~~~~~~~~~~~

``make characterise`` is a CI step of its own since commit 66f7ba2. The CI run of that commit ran under ``taskset -c 0,1`` on two cores (fresh clone, empty HOME, the lock folder beside it): ``make setup`` 85 s (bytecode 55 s), ``make check`` 484 s, ``make all`` 72 s, ``make characterise`` 302 s, ``signoff run`` 648 s, 1593 s in all, within the 60-minute budget. The characterisation step is the extraction and Verilog steps and 297 s of the characteriser itself, two ngspice runs at a time, within its 10 minutes for three corners. Its ngspice runs took 217 s at tt, 192 s at ss and 181 s at ss_cold, summed over each corner's runs. Of the sign-off run, logic took 142 s, arcs 169 s and the faults check 474 s.

The CI run of commit 1fbe0a3 (the same characteriser, fresh clone, empty HOME, 8 cores, the lock folder beside it) took 995 s in all: ``make setup`` 39 s, ``make check`` 502 s, ``make all`` 78 s, ``make characterise`` 112 s (the characteriser 105.5 s with 8 workers), ``signoff run`` 263 s (faults 204 s).

Each corner alone, on the tree of commit c88050d in the work tree, took 32.8 s (tt), 36.5 s (ss) and 35.6 s (ss_cold) with 8 workers on this machine, and 109.5 s, 119.8 s and 91.0 s with two workers under ``taskset -c 0,1``. Every one of these runs wrote Liberty equal to the committed files.

The tests of the characteriser, the Verilog writer and the kit study took 12 s under ``taskset -c 0,1`` (94 tests). ``make check`` took 484 s in the two-core CI run of 66f7ba2 against 390 s in that of 404622b; the new tests account for 12 s of the difference, and we have not traced the rest (the same step took 338 to 436 s in earlier CI runs). It stays over its 2 minutes (``runtime:unit_tests``).

The CI run of commit 14c31bb added cfgbit's setup, hold and pulse-width searches, the two write decks and the schematic select-swap fault. It ran under ``taskset -c 0,1`` on two cores (fresh clone, empty HOME, the lock folder beside it): ``make setup`` 91 s, ``make check`` 589 s, ``make all`` 72 s, ``make characterise`` 516 s, ``signoff run`` 1028 s, 2298 s in all, within the 60-minute budget. The characteriser itself took 507 s, within its 10 minutes for three corners. Its ngspice runs took 314 s at tt, 334 s at ss and 361 s at ss_cold, summed over each corner's runs, and the constraint searches account for 90 s, 90 s and 97 s of these. Of the sign-off run, logic took 174 s, arcs 216 s, spec 242 s and the faults check 784 s for its four faults. ``make check`` grew by 105 s over the CI run of 66f7ba2, most of it the new tests that run ngspice (the constraint searches on the schematic, the write decks and the write trial).

Routed block
~~~~~~~~~~~~

``make block`` is a CI step of its own since commit 0703759. The CI run of that commit ran under ``taskset -c 0,1`` on two cores (fresh clone, empty HOME, the lock folder beside it): ``make setup`` 93 s, ``make check`` 617 s, ``make all`` 75 s, ``make characterise`` 468 s, ``make block`` 308 s, ``signoff run`` 1010 s, 2573 s in all, within the 60-minute budget, and ended SIGNOFF OPEN with only the listed ss_cold_delay_rise row failing. The block step is within its 8 minutes.

Of the block step, the flow's stages took 253 s: global routing 114 s and detailed routing 127 s, the rest 12 s. The router's pin access took 113 s of the first and 95 s of the second, each working out the access points of 130 unique instances again on both cores. The other 55 s of the step lie outside the flow's stage table and were not split further. The routed check of ``signoff run`` (KLayout's DRC of the whole block and its LVS) took 66 s, side by side with the other checks, and the faults check 767 s for its four faults.

Pin access grows with the own cells, since every fixed instance is a unique one by design. We ran ``pin_access`` alone with ``set_thread_count 1`` on the clock-tree database of the block at commit 0703759, each run on a core of its own, after deleting some of the own instances from it. It took 244 s of CPU with all 42 own instances and 115 s with none. Keeping the fourteen of one cell alone, it took 146 s for cfgbit, 156 s for pnor8_sl and 167 s for rmux4_lr, so the three add 31, 41 and 52 s, which sum to about the 129 s of the whole set. A fixed instance therefore costs about 3.1 s of CPU in each of the two routing steps, and fourteen of a new cell add about 86 s of CPU, or about 43 s on two cores. With the seven release 3 cells, and nothing else growing, the step comes to about 308 + 7 x 43 = 609 s, over its 8 minutes; this stands in ``signoff/pending`` (runtime:block).

Compiled search and drawing by content
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since commit ddcafcc the router's path search and spacing sweeps run in C++ (``doc/synthesis.rst``), each cell is drawn again only where its inputs changed, and the kit's bytecode is written by the imports that load it instead of being compiled whole by ``make setup``. The two-core CI run of commit 07c1af6 (fresh clone, empty HOME, ``taskset -c 0,1``, the lock folder beside it, nothing else running on the machine) beside the two-core CI runs of 14c31bb and 0703759:

======================================= ======== ======== ========
step                                    14c31bb  0703759  07c1af6
======================================= ======== ======== ========
``make setup``                          91 s     93 s     34 s
``make check``                          589 s    617 s    310 s
``make all``                            72 s     75 s     27 s
``make characterise``                   516 s    468 s    597 s
``make block``                          (none)   308 s    360 s
``signoff run``                         1028 s   1010 s   615 s
the faults check in it                  784 s    767 s    318 s
whole run                               2298 s   2573 s   1945 s
======================================= ======== ======== ========

``make setup`` no longer compiles the environment's bytecode (that step took 55 s of the setup in the two-core CI run of 66f7ba2). ``make all`` drew cfgbit, rmux4_lr and pnor8_sl in 1.3, 6.5 and 8.7 s of CPU after kit imports of 12.0 and 11.8 s, against 3.6, 34.2 and 56.4 s in the run of 0703759. The suite took 58.9 s of CPU in ``make check`` against 384.5 s. ``make characterise`` is unchanged in this commit; it took 597 s here and 600 s in the two-core CI run of ddcafcc, so the host was slower on this day than on that of 0703759, and the figures of the other steps are, if anything, high.

The fault builds, from the ``build.log`` of each under ``build/signoff/glueswitch/faults/`` (0703759 before, 07c1af6 after). Before, each build first compiled the environment's bytecode and then drew every cell in two workers; now the first import in each copy compiles only what it loads, and a build draws only the cells whose inputs its patch changed.

=========================== ============== ============================ =============== ======================
fault                       cells drawn    0703759: bytecode, views     07c1af6: views  07c1af6: kit imports
=========================== ============== ============================ =============== ======================
Cnt_f below the kit value   3, then 3      137 s, 180 s                 113 s           78.4 and 78.8 s
restorer widened            3, then 1      89 s, 148 s                  57 s            42.0 s
select CDL swapped          3, then 1      81 s, 217 s                  47 s            36.9 s
select labels swapped       3, then 3      137 s, 175 s                 116 s           83.3 and 84.3 s
=========================== ============== ============================ =============== ======================

The kit imports of 0703759's builds took 25.1 to 57.7 s after the bytecode step. The four builds run side by side on the two cores, so each import here includes compiling what it loads while three other builds do the same, and those of the two builds that draw every cell run in two workers each. The widths are those of the earlier runs: rmux4_lr at 11 sites in the Cnt_f build and 12 in the restorer build. Each fault is caught: drc fails on all three cells for Cnt_f, spec on tree_node_low for the restorer, logic on rmux4_lr for the CDL swap (1 of its 10 items passed) and lvs on rmux4_lr for the label swap. The faults check took 318 s against the 8 minutes set for four faults. On patched copies, ``signoff run --only`` with an item named ran drc and lvs on every cell all the same, and logic on rmux4_lr alone (runs not committed), so the Cnt_f entry names its check alone, the label entry names rmux4_lr, and the CDL-swap entry names ``logic:rmux4_lr/*``.

Each release 1 cell now costs about 5.5 s of CPU to draw (16.5 s for the three in the run of 07c1af6) and a suite case about 6.5 s (58.9 s for nine), against 31 s and 43 s before. On two cores with two workers, ten such cells would take ``make all`` about 12 + 10 x 5.5 / 2 = 40 s. A fault build that draws one cell took 47 to 57 s here, and one that draws every cell 113 to 116 s, most of it the first kit import in the copy while the other builds ran. With ten cells, each of the two builds that draw every cell would draw seven more, about 7 x 5.5 = 39 s more CPU each, and dor8_k's precharge fault adds a build of one cell and its check. These are projections from the figures above, not runs.

Standby leakage benches
~~~~~~~~~~~~~~~~~~~~~~~

Commit 681e9b1 added the leakage bench of each cell (``doc/leakage.rst``), its tests and the V_OL study's tests. Its CI run ran under ``taskset -c 0,1`` on two cores (fresh clone, empty HOME, the lock folder beside it) and took 1654 s in all: ``make setup`` 29 s, ``make check`` 268 s, ``make all`` 25 s, ``make characterise`` 505 s, ``make block`` 386 s and ``signoff run`` 439 s, of which the spec check took 249 s and the faults check 188 s. The run ended SIGNOFF OPEN, with only ss_cold_delay_rise failing, as listed.

The leakage benches run at ff_hot alone. Each is one ngspice run of about 0.5 s for each state of the cell's description, so the cost grows with the states and not the corners. In that run cfgbit (4 states) took 3 s, rmux4_lr (16 states) 8 s and pnor8_sl (3 states) 3 s of wall time inside the spec check, by the times of their logs. The other benches of the spec check run on the same two cores at the same time. The spec check took 249 s against 295 s in the run of 07c1af6, which is within the host's spread, so the 14 s are not seen in the step's total. The new tests (``tests/test_leakage.py`` and ``tests/test_pseudo_nmos_vol.py``, 46 tests) took 12.7 s on two cores (``taskset -c 2,3``, the tree of 9211ef9), most of it 23 ngspice runs of the leakage tests.

For the release 3 cells we count the states that the plan's leakage table names: rmux8_lr and rmux4_tg like rmux4_lr or more (every select code with two input levels each, 16 to 32 states), cfgbit_rst 4, dor8_k and rbuf_ts 2 to 4, sbswitch 4, dcvsl_mux2 up to 8. About 90 states for the ten cells would take about 45 s of ngspice time at ff_hot, about 25 s of wall time on two cores. This is a projection from the figures above, not a run.
