CI step times
=============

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
---------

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
---------------

The CI run of commit 47e3220 (fresh clone, empty HOME, 8 cores, no lock folder beside it) added rmux4_lr and pnor8_sl, their three bench decks and two more faults: ``make setup`` 19 s, ``make check`` 383 s (the bench tests add about 20 s), ``make all`` 74 s (kit import 27.6 and 27.5 s in the two workers, cfgbit 2.3 s, rmux4_lr 28.8 s, pnor8_sl 38.0 s), ``signoff run`` 131 s, 608 s in all. Of the sign-off run, the spec check (eight rows on three decks) took 12 s and the faults check 116 s for its three faults, each of which rebuilds every cell with ``make views``: the label fault's build drew all three cells and lvs caught it, while the builds of the Cnt_f and restorer faults stopped in synthesis at rmux4_lr (``doc/cells.rst``). ``make all`` is within its 2 minutes; each release 1 cell but cfgbit is over the plan's 10 s (``runtime:large_cells``).

The CI run of commit c69dc76 (the same cells and benches, with docs) ran under ``taskset -c 0,1`` on two cores: ``make setup`` 16 s, ``make check`` 338 s, ``make all`` 78 s (kit import 25.5 and 25.4 s, cfgbit 2.2 s, rmux4_lr 30.8 s, pnor8_sl 44.9 s), ``signoff run`` 280 s (spec 42 s, faults 237 s), 714 s in all: within the 60-minute budget, with ``make check`` still near three times its 2 minutes.

