cfgbit
======

cfgbit is the configuration latch of the fabric. Q follows D while WE = 1 and holds while WE = 0, and the cell drives both Q and Q_N. Its schematic is ``cells/cfgbit.cdl`` and its description ``cells/cfgbit.yaml``.

Circuit
-------

A cross-coupled inverter pair holds the state on S (equal to Q) and S_N. Two NMOS stacks write it. The stack (WE, D) pulls S_N low and the stack (WE, D_N) pulls S low, each against the storage PMOS that is on at that moment. D_N comes from a local inverter on D. WE sits at the top of each stack, next to the storage node, so that a D toggle while WE = 0 only moves the stack midpoint (WRITE_D or WRITE_D_N) and never couples onto the stored value directly. Q is an inverter on S_N and Q_N an inverter on S. The output load therefore never loads a storage node, which was the cause of the long write pulses found in the design review of the plan (finding R11).

Every device is a single finger of sg13_lv_nmos or sg13_lv_pmos.

====== ====== ====== ====== =============================================
device type   w (um) l (um) role
====== ====== ====== ====== =============================================
MN0    nmos   0.30   0.13   D inverter, pull-down of D_N
MP0    pmos   0.30   0.13   D inverter, pull-up of D_N
MN1    nmos   0.30   0.13   storage, pulls S low while S_N is high
MP1    pmos   0.30   0.30   storage, pulls S high while S_N is low
MN2    nmos   0.30   0.13   storage, pulls S_N low while S is high
MP2    pmos   0.30   0.30   storage, pulls S_N high while S is low
MN3    nmos   0.64   0.13   write, WE device of the stack on S_N
MN4    nmos   0.64   0.13   write, D device of the stack on S_N
MN5    nmos   0.64   0.13   write, WE device of the stack on S
MN6    nmos   0.64   0.13   write, D_N device of the stack on S
MN7    nmos   0.30   0.13   Q buffer, pull-down
MP3    pmos   0.45   0.13   Q buffer, pull-up
MN8    nmos   0.30   0.13   Q_N buffer, pull-down
MP4    pmos   0.45   0.13   Q_N buffer, pull-up
====== ====== ====== ====== =============================================

Sizes
-----

The narrowest device is 0.30 um, the least Activ width that holds a contact (Cnt_a of 0.16 um plus Cnt_c of 0.07 um on each side), so no device needs a widened diffusion. A device's width does not change the cell width in the double-height template, because every finger stands in a row of fixed height. Width costs leakage and capacitance, and length costs a wider poly column.

- The storage NMOS and the D inverter are at the least size. They switch only their neighbours' gates.
- The storage PMOS are 0.30/0.30 um. The longer channel weakens the device that each write must overcome and cuts its off-current. A 0.30 um wide sg13_lv_pmos, off with 1.32 V across it at ff 125 C, leaks about 5.4 nA at l = 0.13 um, 1.1 nA at 0.30 um and 0.66 nA at 0.50 um, so 0.30 um takes most of the gain for a short step of poly. The same PMOS is the only device that pulls the rising storage node up during a write, so a longer channel also lengthens the least writing pulse. In the sizing runs with 0.50 um write stacks and larger buffers, l = 0.80 um needed 300 to 410 ps where 0.40 um needed 200 to 260 ps.
- The write stacks are 0.64 um. At ss and sf with 20 fF, 0.50 um stacks needed 178 to 200 ps, 0.64 um 147 to 167 ps and 0.74 um 132 to 151 ps, so we stopped where the gain flattens. In the sg13_lv_nmos model a longer channel leaks more, not less (2.1 nA at l = 0.13 um and 14 nA at 0.30 um for the same 0.30 um device), so every NMOS keeps l = 0.13 um.
- The device leakage figures are operating points of single devices at mos_ff and 125 C. The sizing runs are the trial deck on edited copies of the netlist, at sf, ss and fs with 20 fF and a coarser bisection (4 to 30 ps). The single-device deck and the edited netlists are not committed.
- The buffers are 0.30/0.45 um. Their gates are part of the storage node capacitance, so a larger buffer slows the write. The buffers set the WE to Q delay listed below, which no specification bounds.

The macro in ``lef/cfgbit.lef`` is 4.32 um wide (9 sites, 32.66 um2), under the 36.3 um2 of sg13g2_dlhq_1 and sg13g2_inv_1 together (``.ci/run`` on commit 54e3b5a). The first commit's router drew the same netlist 6.24 um wide (13 sites, 47.2 um2).

Timing constraints
------------------

The Liberty gives the setup and hold of D against the falling edge of WE, for D rising and for D falling, over the D slew and the WE slew, and the least high pulse on WE over its slew. ``doc/characterisation.rst`` gives the method. In short, a trial passes its setup when the new value stands on Q, Q_N, S and S_N 2 ns after its last edge, and its hold when the old value stands there and Q and Q_N never moved by more than 10% of VDD. A trial passes its pulse width when a 1 and a 0 are both written.

The table puts these beside the kit's sg13g2_dlhq_1, from the output of ``study/kit_constraints.py`` on the committed Liberty of commit 14c31bb. Ours are table entries. The kit's are interpolated in its own Liberty, whose constraint grid is 0.0186, 0.516, 1.263 and 2.507 ns, so its figures at 0.06 and 0.2 ns lie on one straight segment. Both libraries take delays at 50% and slews from 20% to 80%. The kit has no Liberty at ss_cold, and our ss_cold entries are those of ``lib/glueswitch_slow_1p08V_m40C.lib`` of the same commit. Figures are in ns, with D and WE at the same slew.

======= ====== ===== ============= ================= ============== ================== ============= =================
corner  D edge slew  setup cfgbit  setup dlhq_1      hold cfgbit    hold dlhq_1        width cfgbit  width dlhq_1
======= ====== ===== ============= ================= ============== ================== ============= =================
tt      rise   0.06  0.198         0.111             -0.106         -0.102             0.170         0.144
tt      rise   0.2   0.284         0.137             -0.220         -0.125             0.267         0.361
tt      rise   0.6   0.536         0.199             -0.475         -0.179             0.497         0.990
tt      fall   0.06  0.248         0.046             -0.169         -0.036
tt      fall   0.2   0.350         0.042             -0.294         -0.034
tt      fall   0.6   0.598         0.032             -0.542         -0.024
ss      rise   0.06  0.297         0.170             -0.147         -0.156             0.250         0.182
ss      rise   0.2   0.396         0.205             -0.279         -0.186             0.354         0.388
ss      rise   0.6   0.686         0.293             -0.595         -0.261             0.644         0.990
ss      fall   0.06  0.376         0.075             -0.250         -0.061
ss      fall   0.2   0.490         0.072             -0.388         -0.059
ss      fall   0.6   0.799         0.062             -0.719         -0.050
ss_cold rise   0.06  0.291                           -0.175                            0.248
ss_cold rise   0.2   0.418                           -0.330                            0.380
ss_cold rise   0.6   0.813                           -0.765                            0.779
ss_cold fall   0.06  0.377                           -0.282
ss_cold fall   0.2   0.514                           -0.440
ss_cold fall   0.6   0.919                           -0.875
======= ====== ===== ============= ================= ============== ================== ============= =================

- **Setup.** D must arrive 1.8 to 2.7 times as early as at the kit's latch when it rises, and 5 to 19 times as early when it falls. The write is ratioed, so the NMOS stack must pull its storage node past the trip point against the PMOS that is on, and the node on the other side rises through the 0.30/0.30 um storage PMOS alone. WE starts to weaken the stack as soon as it begins to fall, so the setup grows with the WE slew where the kit's barely does. D falling is slower than D rising because D_N passes through the local inverter first.
- **Hold.** Every hold is negative, as the kit's are, and close to the kit's for D rising at 0.06 ns. The window in which D must stand still, setup plus hold, is 56 to 92 ps at tt and 81 to 150 ps at ss at these points, against 8 to 32 ps for the kit. Inside it, a D edge starts a write that Q shows and WE closes before the pair flips, so Q swings and comes back.
- **Width.** At 0.06 ns our least pulse is 18% (tt) and 37% (ss) longer than the kit's. The kit's entries from 0.516 ns up are about 1.65 times the slew at both corners, so they look like a rule that the pulse reach the rail rather than a measured figure, and the comparison at 0.2 and 0.6 ns is against that rule.
- **Layout.** The extracted cell needs 214 ps at ss (WE at 0.02 ns), against 170 ps for the schematic in the trial below with 40 ps edges (0.024 ns in these terms), so the wiring on S and S_N adds about a quarter.

In the CI run of commit 14c31bb, signoff's arcs check ran cfgbit at each constraint of one grid point and 30% short of it, at each corner, and passed every item:

======= =============== ============== ============= ================= =====================
corner  check           slews (ns)     table (ps)    works at (ps)     disturbed at (ps)
======= =============== ============== ============= ================= =====================
tt      setup, D fall   WE 0.2, D 0.6  456.5         479.4             319.6
tt      setup, D rise   WE 0.6, D 0.06 367.8         386.2             257.5
tt      hold, D fall    WE 0.06, D 0.6 -334.9        -318.2            -435.4
tt      hold, D rise    WE 0.6, D 0.2  -357.3        -339.4            -464.4
tt      width           WE 0.02        139.3         151.7             97.53
ss      setup, D fall   WE 0.2, D 0.6  643.3         675.5             450.3
ss      setup, D rise   WE 0.2, D 0.6  540.8         567.8             378.5
ss      hold, D fall    WE 0.02, D 0.6 -447.7        -425.3            -582.0
ss      hold, D rise    WE 0.2, D 0.6  -420.7        -399.7            -547.0
ss      width           WE 0.02        213.5         233.6             146.8
ss_cold setup, D fall   WE 0.2, D 0.02 418.6         439.5             293.0
ss_cold setup, D rise   WE 0.6, D 0.06 551.0         578.5             385.7
ss_cold hold, D fall    WE 0.2, D 0.6  -637.2        -605.3            -828.4
ss_cold hold, D rise    WE 0.2, D 0.06 -259.0        -240.6            -336.7
ss_cold width           WE 0.02        207.8         226.2             145.5
======= =============== ============== ============= ================= =====================

Write row
---------

``benches/cfgbit_write_hot.sp`` and ``benches/cfgbit_write_cold.sp`` each write a 1 over a stored 0 and a 0 over a stored 1 at every WE slew of the Liberty, with one WE pulse as wide as the min_pulse_width at that slew and 0.1 pF (the largest load of the tables) on both Q and Q_N. The hot deck takes its widths from the slow Liberty at 125 C and its row runs at 125 C, and the cold deck takes the slow Liberty at -40 C (ss_cold) and runs at -40 C, so ss and ss_cold each meet their own Liberty's pulse. The hot row runs at every corner but ss_cold, which at 125 C is ss, and the cold row at every corner but ss, which at -40 C is ss_cold, so no point is run twice. ``glueswitch write-bench`` writes the decks from the Liberty, so ``make characterise`` writes them again and the rebuilt check compares them with the committed ones. The stored value is forced with ``.ic`` on S and S_N, and Q and Q_N are read at least 4 ns after the last pulse ends. The rows cfgbit_write_hot and cfgbit_write_cold bound the worst distance of Q or Q_N from its rail at 10% of VDD.

In the CI run of commit 14c31bb every write reached its rails. The worst was 6.2e-4 of VDD at ss 125 C and 1.4e-4 at ss -40 C, and sf and fs, which have no Liberty of their own, stayed under 5e-5 at the slow Liberty's pulses. The figure therefore says pass or fail and not how much margin is left. While the deck was being written, a run at ss_cold failed 0.5% below the width of the 2 ns slew, and at ss 125 C widths 2% below still wrote (runs of the deck on the extracted netlist, not committed).

Write trial
-----------

``study/cfgbit_write_trial.sp`` simulates the schematic with the kit's ``cornerMOSlv.lib`` models. The latch starts holding 0 (forced with ``.ic``), WE writes 1 at 2 ns and 0 at 10 ns, and D toggles while WE = 0 before each pulse and after each write. A write succeeds when S, S_N, Q and Q_N all lie within 10% of their rails at 6 ns and 14 ns, at least 2 ns after WE falls, and a run passes only when both the 0 to 1 and the 1 to 0 write succeed. WE has 40 ps edges, and its width is taken at 50% of VDD. Four more instances of the cell hold each combination of D and stored value with WE = 0, forced with ``.ic``. Each has its own supply, and its current is read as the mean over the last nanosecond of the run once its Q has been checked at its rail.

``study/cfgbit_write_trial.sh`` runs the deck over five corners, -40 C and 125 C, and 2 fF and 20 fF on each of Q and Q_N. VDD is 1.08 V at ss, sf and fs, 1.20 V at tt and 1.32 V at ff. For each case it first confirms that a 2 ns pulse writes and then bisects the width in whole picoseconds between 45 ps and 2 ns in eleven steps, so the least width is found to within 1 ps. The script exits with status 1 when a case does not write at 2 ns, a held Q is not at its rail, or a D toggle moves a storage node by 10% of VDD or more.

The least writing pulse is 170 ps in the worst case (ss, 125 C, 2 fF). The write is slowest at ss rather than at sf. We read this as the write being limited by the weakened storage PMOS, which alone pulls the rising node up, and not by the ratio against the on PMOS, which would be worst at sf. The load on Q and Q_N changes the least pulse by at most 7 ps. The 20 fF figures are slightly smaller than the 2 fF ones, which we have not traced further.

====== ===== ================= ================== =================== ===================
corner temp  least pulse, 2 fF least pulse, 20 fF WE to Q rise, 20 fF WE to Q fall, 20 fF
====== ===== ================= ================== =================== ===================
sf     -40 C 149 ps            144 ps             256 ps              485 ps
sf     125 C 150 ps            147 ps             253 ps              537 ps
ss     -40 C 166 ps            159 ps             340 ps              565 ps
ss     125 C 170 ps            164 ps             339 ps              635 ps
tt     -40 C 111 ps            108 ps             209 ps              370 ps
tt     125 C 120 ps            118 ps             222 ps              435 ps
fs     -40 C 135 ps            129 ps             284 ps              452 ps
fs     125 C 140 ps            136 ps             287 ps              514 ps
ff     -40 C 83 ps             82 ps              143 ps              268 ps
ff     125 C 94 ps             93 ps              157 ps              325 ps
====== ===== ================= ================== =================== ===================

The delays are from WE rising to Q crossing 50% of VDD in the run with a 2 ns pulse. The rise and fall of Q_N are within 1 ps of those of Q. The falling output of each write is the slow one, because the node that rises (S for Q_N, S_N for Q) is charged by the 0.30/0.30 um storage PMOS alone.

With WE = 0, the D toggles move a storage node by at most 0.47% of VDD (6 mV, ff 125 C). Every held Q stays at its rail at every corner. At ff 125 C the held cell draws these supply currents.

=========== =========== ==============
D           stored      supply current
=========== =========== ==============
0           0           16.46 nA
0           1           19.77 nA
1           0           22.87 nA
1           1           19.55 nA
=========== =========== ==============

Scaled by width from the single-device figures above, the largest parts of these currents are the off PMOS of one output buffer (about 8 nA), the off WE device above a D device that is on (about 4.4 nA) and, with D = 1, the off PMOS of the D inverter (about 5.4 nA). Summed over the off devices, this estimate gives 23.1 nA for D = 1 holding 0, against 22.87 nA simulated. A 0.30 um channel on MP0 would cut the last to about 1 nA at the cost of one more long poly column, and we left it at 0.13 um to keep the cell narrow.

Commands
--------

The tables come from one run of the script on the netlist above, 280 ngspice runs in 7.6 minutes on one core::

    study/cfgbit_write_trial.sh

One case at a chosen width, for example the worst corner at its least pulse, exits with status 1 when the pulse does not write or a held Q is not at its rail::

    study/cfgbit_write_trial.sh ss 125 2f 170

The script uses PDK_ROOT (default ``/opt/pdk``) with PDK=ihp-sg13g2 and one ngspice thread. It makes its run folder with ``mktemp -d -t``, or uses RUN_DIR if set, and copies the kit's ``.spiceinit`` there. Because the kit's MOS models are subcircuits, it writes the CDL devices as X instances into that folder. Nothing it writes belongs in the repository.

Limits of this trial
--------------------

This is a trial on the schematic, not on the extracted layout. It has no wiring capacitance on S and S_N, so the least pulse of the extracted cell is longer (214 ps against 170 ps at ss, above). The write row, which runs on the extracted netlist at the Liberty's min_pulse_width and the largest table load, is the figure that counts. The trial does not cover WE edges other than 40 ps, D changing while WE = 1, or setup and hold of D against the falling edge of WE, which the Liberty now gives.

``tests/test_write_trial.py`` runs the script's single-case form at ss, 125 C and 2 fF: 170 ps and 2 ns write and 169 ps does not. It also checks that bad arguments, a missing ngspice and a garbled or missing measure each end with status 1.
