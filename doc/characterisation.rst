Characterisation
================

``glueswitch characterise`` writes the Liberty of every built cell at tt, ss and ss_cold from our own ngspice runs. It simulates the netlists that ``signoff extract`` writes from the GDS (``build/extracted/CELL.spice``, Magic's extraction with coupling capacitors), under the kit's MOS models at the corner's process, supply and temperature, so that its figures and those of signoff's arcs check come from the same netlist. ``make characterise`` runs the extraction, the characteriser and the Verilog writer into ``build/``, and ``make lib`` copies the results into ``lib/`` and ``verilog/``.

Method
------

Every arc is found from the function in the cell description by going through the input vectors. An input whose output changes in the same sense in every state it matters in gets one arc with no ``when`` (rmux4_lr I0 to I3, every input of pnor8_sl). An input of both senses gets one arc for each largest cube of states that share a sense, written as its ``when`` (rmux4_lr S0 and S1, four arcs each, as in the kit's sg13g2_mux4_1). An input that the cell's legal condition ties to the complement of another, and that no function reads (S0_N and S1_N), switches together with that input. cfgbit's arcs come from its latch: D to Q and Q_N while WE is 1, and WE to Q and Q_N on its rising edge, first writing a 1 over a stored 0 (forced with ``.ic`` on the storage nodes) and then a 0.

=========================== ==================================================================
item                        value
=========================== ==================================================================
input slew (20% to 80%)     0.02, 0.06, 0.2, 0.6, 2.0 ns
output load                 0.001, 0.003, 0.01, 0.03, 0.1 pF
delay threshold             50% of VDD at input and output
slew thresholds             20% and 80% of VDD
input waveform              straight ramp from rail to rail, lasting the slew divided by 0.6
half period                 40 ns, else 160 ns, else 640 ns
side states                 every sensitising state of the other inputs, at most 8
ngspice options (tables)    ``trtol=1 chgtol=1e-16 reltol=1e-4``, one thread a run
ngspice options (searches)  ``trtol=1 chgtol=1e-16``, largest step 0.5 ns
=========================== ==================================================================

Neighbouring grid points differ by a factor of 3 or 3.33. Between grid points the tables are not everywhere within the arcs check's allowance. rmux4_lr's rise slew at ss_cold between 0.06 and 0.2 ns and between 3 and 10 fF, and pnor8_sl's fall near 1 ns and 55 fF, are more than 5% off a simulation of the extracted cell at the same point. The accuracy study below compares grid entries only. The grid stops at 2 ns and 0.1 pF, which covers the fabric's own wiring, where the kit's tables run to 2.5 ns and 0.3 pF.

A table is one deck with one instance of the cell, its supply, a source on each input and a load on each measured output. A control loop alters the sources and the load for each of the 25 points and runs a transient for each, so each point is simulated alone and the models are loaded once. The input rises at 1 ns and falls half a period later, so one run gives both edges of the output. Each output must start and end every half period within 10% of its rail; where it does not, or where a measure finds no crossing, the deck runs again with the next half period, and after the third the characteriser stops and names the cell, arc and corner. Before the tables, each arc with several side states runs one such deck over its states at the middle of the grid (0.2 ns, 10 fF). The slowest state for each output edge is the one whose table is written. An arc whose rising and falling edges are slowest in different states gets a table deck for each. The one needed for the first edge alone stops after its first half period, and the one for the second edge runs both, because the second edge from an operating point is not the same edge. rmux4_lr's ss_cold fall at 0.02 ns and 1 fF read 0.423 ns from an operating point against 0.412 ns after the rise (trial decks, not committed).

ngspice's default charge tolerance (10 fC) is larger than the charge of most nodes in these cells, so the step grows through an edge. In trial decks of the extracted rmux4_lr (I0 rising to Z at tt, 0.18 ns and 9 fF, not committed), a 1 ps step gave 0.706 ns, the default tolerances with a 200 ps largest step 0.632 ns, and ``trtol=1 chgtol=1e-16`` with a 1 ns largest step 0.704 ns in a deck of 25 instances (4.4 s) or 0.701 ns alone.

These options alone are not enough for one instance. The 25 instances of the earlier table decks switched side by side, and the edges of the fast ones held the step down for the slow ones (design review, R24). One instance alone, with ``trtol=1 chgtol=1e-16``, read rmux4_lr's ss_cold rise at 2 ns and 1 fF as 8.70 ns, against 10.63 ns with the step held under 2 ps, and its slews up to 2% off. With ``reltol=1e-4`` as well it read 10.68 ns. The earlier decks themselves were not within a quarter of the allowance either: against single-instance runs with the step held under 5 ps, the 25-instance decks of six trial tables at tt and ss_cold were off by up to 0.65 of signoff's allowance, all of it in slews (cfgbit Q at tt, 55.1 ps against 53.4 ps). The tables now run one instance a point with ``reltol=1e-4``, at about half the ngspice time of the 25-instance decks for each point. Looser settings were tried on the same six tables and missed: ``reltol=3e-4`` up to 0.35 of the allowance, ``reltol=2e-4`` 0.25, and the gear method at the default ``reltol`` 0.72.

Charges are read off integrators in the deck (a current-controlled current source into 1 pF per measured source), not with ngspice's ``integ`` measure. In a trial deck of pnor8_sl A0 at the 0.02 ns slew (not committed), that measure gave an input charge of 8.8 fC on the falling edge, where the integrator and a trapezoid sum over the written waveform both gave 1.2 fC.

- Pin capacitance is the charge that the pin's source gives over an edge divided by VDD, at the middle slew (0.2 ns), the largest over side states and loads, separately for rise and fall. A pass-tree input that falls against rmux4_lr's restorer draws charge for as long as its ramp lasts, so its fall charge grows with the slew (I0 at tt: 9.2 fF at 0.02 ns and 19.9 fF at 2 ns, in the run folders of a characterisation of commit a76d1c5 in the work tree).
- Internal energy is the supply's charge times VDD over the edge's half period, less the static current of the state before the edge up to the input's 50% point and of the state after it from there on, less the load's charge on a rising output (C times VDD times the output's swing, which for pnor8_sl starts at its low level). Each static current is the supply's charge over the 0.4 ns before the half period opens and before it ends, divided by that time. A single reading of the supply's current rings from step to step under the trapezoidal rule: with one instance a deck it read from -0.7 uA to +0.03 uA for pnor8_sl with SL high at ss, where the leakage is 67 pA, and put up to 29 fJ of noise into SL's energy. It does not grow with the half period, although pnor8_sl with SL = 0 and an input high draws 23 uA at tt (its leakage state of 28.1 uW at 1.2 V). A cell with two outputs (cfgbit) has the whole energy on its first output, Q.

  The split at the input's 50% point is rough where the output is slow. pnor8_sl's ratioed current builds only as Z falls, so 204 of the 1150 energy entries of the typical Liberty (committed in 66f7ba2, unchanged since) are negative, all of them pnor8_sl's: 185 of A to Z fall, 16 of A to Z rise (at the largest loads) and 3 of SL to Z fall. A2 to Z fall runs from -0.25 fJ at 0.02 ns and 1 fF to -22.5 fJ at 2 ns and 0.1 pF. Splitting at the output's 50% point instead would by our estimate lower the 20 ps, 1 fF figure by about 3 fJ, toward the 1.35 bound of signoff's comparison (7.84 fJ now against 6.86 fJ in its ngspice run, CI run of 66f7ba2), so we keep the input's point and list the negative entries here.

- Leakage is written for every state of the description (standby and, for pnor8_sl, the active state), as the power of all sources, signal pins included, 100 ns after the start. Each output must then be at its rail. ``cell_leakage_power`` is the mean of the states.

Constraints
-----------

cfgbit's Liberty gives setup_falling and hold_falling of D against WE, as rise_constraint for D rising and fall_constraint for D falling, over the D slew (index_1) and the WE slew (index_2) of the grid above, and min_pulse_width of WE as rise_constraint, the least high pulse, over its own slew. ``glueswitch/constraints.py`` finds them by bisection.

- A data trial starts with WE high and the old value stored (forced with ``.ic`` on S and S_N, D at the same level). D moves to the other level, its 50% point an offset before the 50% point of WE's fall (after it, for a negative offset). The trial passes when Q, Q_N, S and S_N all stand within 10% of the new value's rails 2 ns after the last input edge ends. It fails when they stand at the old value's rails and Q and Q_N never left them by more than 10% of VDD during the run. Anything else is undecided.
- The setup is the least offset found to pass, and the hold is the negative of the greatest offset found to fail. So one search gives both, and the window between them is the band where Q and Q_N swing and come back, or where the latch has not settled when read.
- A width trial starts with WE low and the old value stored, and D at the new value. WE pulses high for the width between its 50% points, turning short of VDD where the width is less than its ramp. The trial passes when both a 1 and a 0 are written.
- The first step tries the two ends of each point's range, which must fail and pass. A data range runs 0.5 ns past half the full ramps of both inputs on either side, and a width range from 0 to 0.5 ns plus two WE ramps. Then each point halves its interval until it is at most 2 ps wide: 10 steps at the grid's first point (a range of 1.07 ns) and 12 at its corner (7.67 ns). Once a point has an undecided trial, each step halves the intervals on both sides of its undecided band. A pass below the band or a fail above it stops the characteriser, as does an end that does not fail or pass. The earlier searches ran 13 steps at every point from ranges 1 ns wider, so their last intervals were 0.26 ps to 1.06 ps wide, finer than the 1.3 ps by which a swing's peak can be misread (below).
- Each step is one deck over the whole table. The cell is loaded once and a control loop alters the sources and runs the trials in turn, because trials of one table have their edges at different times. As parallel instances, every edge would slow the whole deck: 25 instances of cfgbit took 7.0 s, against 0.41 s for one alone, of which 0.3 s is loading the models (trial decks, not committed). Each trial's largest step is 0.5 ns. ngspice's default, a fiftieth of the run, spent 40 of a 2.4 ns trial's 124 time points on the settled tail after WE falls.
- Q and Q_N carry 10 fF, the middle load. The storage nodes are read because a buffered output can stand at its rail while the node behind it is still resolving.

The first version judged only the outputs at the end of the run, and so took the hold as the negative of the setup. signoff's arcs check failed its holds at all three corners. At tt, with WE at 60 ps and D falling at 600 ps, the table gave -413.5 ps, and in signoff's run Q moved by its whole swing with D falling 392.8 ps before WE. A D edge that close to WE's fall starts a write that reaches Q through its buffer, and WE closes before the pair flips, so Q swings to the other rail and back. Reading the swing of Q and Q_N through the whole run moved that hold to -334.9 ps (committed Liberty of commit 14c31bb), and the arcs check passed every constraint at every corner (``doc/cfgbit.rst``). The peak of the swing is read off ngspice's own time points, which can step past it: with the step held under 10 ps, the holds of D rising at tt came up to 1.3 ps later (trial runs, not committed).

``tests/test_constraints.py`` covers the bisection (thresholds in both orders, a pass and a fail one step apart, a threshold just inside the range, an undecided band, ends outside the range, a pass on the wrong side of the band), the stimulus (50% points of the pulse and of the data edge), the reading of each trial, and missing and garbled readings. It also compares the setup and hold of D rising at two points, 0.06 ns and 0.2 ns and the grid's corner of 2 ns and 2 ns, with a plain deck of our own (``tests/cases/constraints/cfgbit_d_rise.sp``, four instances in one transient with the step held under 2 ps). There, D 3 ps to the safe side of each figure must store or keep, and 3 ps to the other side must not.

Verilog models
--------------

The Verilog model of each cell (``glueswitch verilog``) takes its function from the description and its specify delays from the typical Liberty, each the table entry at 0.06 ns and 0.01 pF. A setup and a hold of the same D edge become one ``$setuphold``, as in the kit's models, because cfgbit's holds are negative, and the pulse width becomes ``$width``, each at 0.06 ns on both slews.

Run time
--------

A corner of the three cells is 30 or 31 table decks, 12 side-state decks of rmux4_lr and 3 leakage decks, and cfgbit's three searches add 13 decks each. In the two-core CI run of commit 94c9e55 (fresh clone, empty HOME, ``taskset -c 0,1``), ``make characterise`` took 347 s, of which the characteriser took 337 s with two workers, against 505 s for the step in the two-core CI run of 681e9b1. Run side by side on the same netlists, two cores each, the characteriser of commit 55b502d took 521.7 s and this one 320.7 s (``doc/budget.rst``). The characteriser prints the CPU time of each cell's ngspice runs at each corner. With the time from each run folder's deck to its log, the 669 s of that run split as follows:

============================== ======= ======= ======= =======
part                           tt      ss      ss_cold three
============================== ======= ======= ======= =======
rmux4_lr tables                82 s    79 s    84 s    245 s
rmux4_lr side-state decks      13 s    14 s    14 s    41 s
cfgbit searches                77 s    86 s    96 s    259 s
cfgbit tables                  17 s    18 s    17 s    52 s
pnor8_sl tables                22 s    21 s    22 s    65 s
leakage decks                  3 s     3 s     2 s     8 s
============================== ======= ======= ======= =======

rmux4_tg has rmux4_lr's arcs, side states and sixteen leakage states, so it adds as many decks. In the two-core CI run of commit edaf185, ``make characterise`` took 469 s for the four cells, and rmux4_tg's ngspice took 99 s, 127 s and 110 s of CPU at tt, ss and ss_cold, 336 s of the 908 s in all, against 253 s for rmux4_lr's (``doc/budget.rst``).

The searches go to the pool ahead of the tables, because each is a chain of decks that must run in turn. In trial decks of rmux4_lr at tt (not committed), a point took 0.13 s of analysis alone in a deck of its own under the new options, against 0.25 s a point in a 25-instance deck under the old. The 200 s that the step is given for the three cells is not met, and stands in ``signoff/pending`` (runtime:characterise).

Delay beside the kit
--------------------

The table gives the delay at 0.06 ns input slew and 10 fF load, named by the output's edge. Our figures are the worst input of each cell in the committed Liberty of commit 66f7ba2 (I1 for rmux4_lr and A7 for pnor8_sl, at every corner). The kit has no Liberty at ss_cold, so its figures all come from ngspice runs of the kit's own transistor netlists, which carry no parasitics, by ``study/kit_delay.py`` in the work tree of commit 66f7ba2. The kit equivalent of pnor8_sl is its description's chain: two sg13g2_nor4_1, sg13g2_and2_1 and sg13g2_nor2b_1, driven at A0 through all three stages.

======= ==== ========= ============= ===== ========= ============ =====
corner  edge rmux4_lr  sg13g2_mux4_1 ratio pnor8_sl  kit chain    ratio
             I to Z    A0 to X             A to Z    A0 to Z
======= ==== ========= ============= ===== ========= ============ =====
tt      rise 0.741 ns  0.192 ns      3.85  0.394 ns  0.384 ns     1.03
tt      fall 0.288 ns  0.219 ns      1.31  0.102 ns  0.197 ns     0.52
ss      rise 1.517 ns  0.304 ns      4.99  0.649 ns  0.603 ns     1.08
ss      fall 0.471 ns  0.341 ns      1.38  0.155 ns  0.301 ns     0.52
ss_cold rise 10.962 ns 0.305 ns      35.95 0.481 ns  0.610 ns     0.79
ss_cold fall 0.512 ns  0.351 ns      1.46  0.157 ns  0.300 ns     0.52
======= ==== ========= ============= ===== ========= ============ =====

rmux4_lr's ss_cold delay is 14.80 times its tt delay on the rising edge (10.962 ns against 0.741 ns) and 1.78 times on the falling edge (0.512 ns against 0.288 ns), where the plan asks for at most three times. The rise is the listed miss of ``doc/cells.rst`` (the degraded high through the NMOS tree), and it stands in ``signoff/pending`` as the row ss_cold_delay_rise. pnor8_sl's fall is half the chain's because it has one stage where the chain has three; its rise is the pseudo-NMOS load and is as slow as the chain. rmux4_tg's delays beside the same kit figures are in ``doc/cells.rst``.

The same study puts sg13g2_mux4_1 A0 to X from our run beside the kit's own Liberty, interpolated at the same point: 0.192 against 0.187 ns rising and 0.219 against 0.209 ns falling at tt, and 0.304 against 0.290 ns and 0.341 against 0.319 ns at ss. Our runs are 3% to 7% slower although they lack the layout's parasitics, so the kit's column is a close guide and not an exact one. ``tests/test_kit_delay.py`` holds the tt figure within 25% of the kit's Liberty and checks that both agree on which edge is slower.

What is checked, and by whom
----------------------------

signoff's logic, liberty and arcs checks judge the Liberty and Verilog at each corner with a Liberty. Its arcs check simulates again one grid point of each table, the slowest side state, pin capacitance, three leakage states and each input's rise plus fall energy. Our own tests (``tests/test_characterise.py``, ``tests/test_liberty.py``, ``tests/test_verilog.py``) cover what signoff does not: the grid's factor limit, the choice of the slowest side state, failed, missing and garbled ngspice output, one delay against a plain deck of one instance (``tests/cases/characterise/pnor8_sl_a0.sp``), the internal energy of an ideal cell against its worked value (C V^2 of its 10 fF internal capacitor, 14.4 fJ), and which table entry each specify delay is.

The arcs check also runs cfgbit at each constraint of one grid point a corner and 30% short of it. The constraints and their run are in ``doc/cfgbit.rst``.

Accuracy of the tables
----------------------

signoff's arcs check compares one grid point of each table, so every other entry rests on our own comparison. ``study/characterise_accuracy.py`` runs each table as the characteriser does, with the same side-state decks choosing the same states, and each of its points again alone in a deck of its own under ``trtol=1 chgtol=1e-16`` with the step held under 2 ps. It reports each entry's difference as a share of signoff's allowance (5% of the reference or 2 ps, whichever is larger). Its run on the work tree of commit 56a48b8 (92 tables, 2300 points with two edges each, 5.8 hours of CPU in 61 minutes on six cores) found the largest difference at 0.214 of the allowance, within the quarter that a change of decks or options must meet:

======== ======= ====== ================================== ========= ========= =====
cell     corner  tables largest entry                      ours      reference share
======== ======= ====== ================================== ========= ========= =====
cfgbit   tt      2      D to Q rise slew, 2 ns, 10 fF      154.95 ps 153.71 ps 0.161
cfgbit   ss      2      WE to Q fall slew, 0.6 ns, 1 fF    85.94 ps  85.11 ps  0.194
cfgbit   ss_cold 2      D to Q rise slew, 2 ns, 3 fF       113.46 ps 112.55 ps 0.162
rmux4_lr tt      20     S1 to Z rise slew, 2 ns, 10 fF     102.53 ps 101.96 ps 0.113
rmux4_lr ss      19     I2 to Z rise slew, 0.02 ns, 10 fF  165.34 ps 164.40 ps 0.114
rmux4_lr ss_cold 20     S0 to Z rise slew, 0.02 ns, 10 fF  156.44 ps 155.65 ps 0.101
pnor8_sl tt      9      SL to Z rise slew, 2 ns, 3 fF      655.35 ps 648.42 ps 0.214
pnor8_sl ss      9      A7 to Z rise slew, 0.6 ns, 1 fF    449.73 ps 446.73 ps 0.134
pnor8_sl ss_cold 9      A5 to Z rise delay, 0.6 ns, 1 fF   11.55 ps  11.22 ps  0.165
rmux4_tg tt      16     I3 to Z rise slew, 2 ns, 30 fF     162.90 ps 161.57 ps 0.166
rmux4_tg ss      20     I2 to Z fall slew, 2 ns, 10 fF     127.07 ps 125.86 ps 0.192
rmux4_tg ss_cold 16     I1 to Z rise slew, 2 ns, 1 fF      56.77 ps  56.22 ps  0.194
======== ======= ====== ================================== ========= ========= =====

rmux4_tg's rows come from a run of the study for that cell alone on the tree of commit edaf185 with seven workers, which took 44 minutes and 4.5 hours of CPU. Its largest difference, 0.194 of the allowance, is within the quarter.

A first run of the study held the reference's step under 10 ps and found fast slews at tt up to 0.46 of the allowance apart. The reference was the one off: for rmux4_lr S1 to Z at 0.6 ns and 1 fF, a 10 ps step gave 32.73 ps, a 2 ps step 31.96 ps and a 0.5 ps step 31.91 ps, where the table read 32.05 ps (trial runs, not committed). Against the 0.5 ps step, the 2 ps reference was within 0.025 of the allowance at five points of the three cells at tt and ss_cold.

``tests/test_characterise_accuracy.py`` holds the study's comparison to its limits (the larger of the two allowances, a case just past a quarter, entries without a counterpart) and runs one point of it on the schematic: rmux4_lr's ss_cold rise at 2 ns and 1 fF (design review, R24). There the table's deck must agree with a run whose step is held under 2 ps within a quarter of the allowance, and a lone instance under the first options alone must miss the rise by more than the whole allowance (6.60 ns against 8.20 ns on the schematic), so that the point tells the two apart.
