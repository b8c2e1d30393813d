CI step times
=============

These are the wall times that ``.ci/run`` printed for two runs, each on a fresh clone with an empty HOME and CI=true, on this project's development machine (8 cores by ``nproc``). The first run used all 8 cores and ran commit 29fb1e6. The second ran commit 5002fa2 under ``taskset -c 0,1``, so that the script and everything it started had two cores. The synthesiser code is the same in both commits. The budget column is the plan's, for a two-core machine. Neither clone had the specification's lock folder beside it, so the lock check was not applicable in these two runs.

====================================== ========== ========== ==============================
step                                   8 cores    2 cores    budget on two cores
====================================== ========== ========== ==============================
apt packages and machine tools         1 s        1 s        (not budgeted)
``make setup`` (virtual environment)   17 s       19 s       3 min
``make check`` (unit tests)            54 s       50 s       2 min
``make all`` (synthesis of cfgbit)     10 s       12 s       2 min for every cell
characterisation at three corners      not built  not built  10 min
block through routing                  not built  not built  8 min
``signoff run``                        70 s       87 s       30 min
whole run                              152 s      169 s      60 min
====================================== ========== ========== ==============================

Synthesis
---------

``make all`` draws the cells in two worker processes. Each worker prints the import time of the GDS writer's kit (ihp-gdsfactory) once, and each cell's time leaves it out. With cfgbit as the only cell there is one worker.

======================================== ========== ============
item                                     8 cores    2 cores
======================================== ========== ============
kit import                               6.5 s      8.2 s
cfgbit                                   2.0 s      2.2 s
Cnt_f fault build, kit import            26.0 s     28.4 s
Cnt_f fault build, cfgbit                1.8 s      1.7 s
Cnt_f fault build, ``make views``        32 s       34 s
Cnt_f fault, whole faults check          59 s       61 s
======================================== ========== ============

The fault build's figures come from its ``build.log`` under ``build/signoff/glueswitch/faults/``. The kit import varies between 6.5 and 28 s with the state of the file cache, and it is now most of the synthesis step. The same patched cfgbit, built with ``make views`` in a patched clone and checked with ``signoff run --only drc``, failed drc on the item cfgbit/Cnt.f (15 places), as the fault entry expects.

Before the router change, ``make all`` took 98 s for cfgbit and the Cnt_f fault 102 s of the sign-off run (CI run of commit 2a2e01c, 8 cores).
