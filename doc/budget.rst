CI step times
=============

These are the wall times that ``.ci/run`` printed for one run on a fresh clone of commit 2a2e01c, with an empty HOME and CI=true, on this project's development machine with 8 cores (``nproc``). The budget column is the plan's, for a two-core machine; no two-core run has been made yet.

=================================== ======== =========================================================
step                                time     budget on two cores
=================================== ======== =========================================================
apt packages and machine tools      1 s      (not budgeted)
``make setup`` (virtual environment) 13 s     3 min
``make check`` (unit tests)         19 s     2 min
``make all`` (synthesis of cfgbit)  98 s     2 min for every cell
characterisation at three corners   not built 10 min
block through routing               not built 8 min
``signoff run``                     109 s    30 min
whole run                           240 s    60 min
=================================== ======== =========================================================

Of the synthesis step, about 20 s is the import of the GDS writer's kit (ihp-gdsfactory), and most of the rest is cfgbit's routing, which succeeds only after widening the placement by eight routing columns. Of the sign-off run, 102 s is the Cnt_f fault, whose build draws cfgbit again. A clean ``make setup`` took 16 s on this machine with all 8 cores and also with ``taskset -c 0,1`` (two cores), measured once each.
