Studies
=======

Pseudo-NMOS low level of pnor8_sl
---------------------------------

pnor8_sl pulls Z low through any of eight NMOS pull-downs (sg13_lv_nmos, w = 0.42 um, l = 0.13 um) against a PMOS load (sg13_lv_pmos, w = 0.30 um, l = 0.40 um) whose gate is SL. While SL = 0 the low level is ratioed, and Lecture 7, "Ratioed logic (pseudo-NMOS, DCVSL), dynamic precharge-evaluate logic and domino cascades", section 2.12 ②, gives it in closed form. We wanted to know how close that expression comes to ngspice on the extracted cell, with the expression's parameters taken from the kit's own device models.

``study/pseudo_nmos_vol.py`` does this at the six corners of the project (tt, ss, ss_cold, sf, fs, ff_hot, each at its own supply and temperature). It reads the sizes from the schematic, sweeps one pull-down and the load alone in ngspice, extracts V_T, k and V_DSAT of each, evaluates the expression, and simulates the extracted netlist with SL = 0, once with A0 high and once with all eight inputs high.

The prediction is not a pass mark. The study fails only when a run fails or a figure is missing, garbled or not physical, never on the comparison. The bound on the low level belongs to the bench ``benches/pnor8_sl_low.sp`` that signoff runs. The lecture's ratio figures for a 2.5 V process are context only, and we compare with none of them.

Expression
~~~~~~~~~~

With the input at VDD, the pull-down works in its linear region at V_DS = V_OL and the load, with its gate at 0 V, in saturation at \|V_DS| = VDD - V_OL. The lecture takes the load as velocity-saturated and sets the two currents equal::

    k_n [(VDD - V_Tn) V_OL - V_OL^2 / 2] = k_p |V_DSATp| (VDD - |V_Tp| - |V_DSATp| / 2)

It then drops V_OL^2 / 2 to get::

    V_OL = k_p |V_DSATp| (VDD - |V_Tp| - |V_DSATp| / 2) / (k_n (VDD - V_Tn))

We give both this approximate form and the lesser root of the full quadratic. With all eight inputs high, the eight pull-downs act as one device of 8 k_n. That is the expression's own assumption, and it holds here because the eight are drawn alike and share Z and VSS.

Extraction
~~~~~~~~~~

Each device is swept alone with its source and body at 0 V, in 5 mV steps. A PMOS takes negative voltages, so that its body sits at its source as the load's does at VDD. Neither device in the cell has a source away from its body, so body effect plays no part.

- V_T is the maximum-gm linear extrapolation of I_D against \|V_GS| at \|V_DS| = 50 mV. V_T = V_GS at the peak of gm, less I_D / gm there, less V_DS / 2.
- k comes from the same sweep at \|V_GS| = VDD, as k = I_D / ((VDD - V_T) V_DS - V_DS^2 / 2). The expression uses both devices at full gate drive, so k is taken there. Mobility degradation at that drive is therefore inside k.
- V_DSAT comes from the current I_Dsat at \|V_GS| = \|V_DS| = VDD through the unified model, I_Dsat = k V_DSAT (VDD - V_T - V_DSAT / 2), so V_DSAT = V_GT - sqrt(V_GT^2 - 2 I_Dsat / k) with V_GT = VDD - V_T.

Where I_Dsat reaches the unified model's ceiling k V_GT^2 / 2, the quadratic for V_DSAT has no real root. The saturated current still rises with V_DS, and the pull-down at ss_cold lies 0.16% above the ceiling. In that case the study takes V_DSAT = V_GT, the lecture's long-channel case, and marks the figure. The prediction uses only the load's V_DSAT, which had a real root at every corner.

These choices make the prediction close to a tautology, and we say so plainly.

- The load's side of the expression, k_p \|V_DSATp| (VDD - \|V_Tp| - \|V_DSATp| / 2), returns the load's swept I_Dsat exactly, because V_DSATp is solved from it. How V_Tp, k_p and V_DSATp split that current does not move the prediction.
- The pull-down's side is fitted at V_DS = 50 mV, close to the single-input V_OL of 36 to 57 mV. The full form returns the pull-down's swept current exactly at 50 mV, whatever V_Tn is.

So the full prediction is close to the crossing of two measured curves. It tests how well the load's current at \|V_DS| = VDD and the pull-down's quadratic through its 50 mV point stand in for the cell at its real operating point. It does not test the lecture's device physics.

Results
~~~~~~~

We ran ``.venv/bin/python study/pseudo_nmos_vol.py --netlist build/extracted/pnor8_sl.spice --jobs 2`` on commit 4d09f2b, with the netlist from ``signoff extract signoff/glueswitch.toml`` on the same tree. The run exited 0, and a first run on the work tree before that commit printed the same tables.

Device parameters. Voltages are in V, k in uA/V2 and I_Dsat in uA at \|V_GS| = \|V_DS| = VDD.

=======  =======  ====  =====  =====  =====  ====  =====  ============  =======  =======  =======
corner   process  VDD   T (C)  V_Tn   V_Tp   k_n   k_p    V_DSATn       V_DSATp  I_Dsatn  I_Dsatp
=======  =======  ====  =====  =====  =====  ====  =====  ============  =======  =======  =======
tt       tt       1.20  25     0.561  0.399  880   79.1   0.431         0.580    160.5    23.45
ss       ss       1.08  125    0.553  0.384  672   60.3   0.373         0.473    85.4     13.11
ss_cold  ss       1.08  -40    0.669  0.484  1062  102.9  0.411 (V_GT)  0.441    89.9     17.02
sf       sf       1.08  125    0.520  0.300  667   62.7   0.408         0.523    97.1     17.02
fs       fs       1.08  125    0.449  0.357  647   61.0   0.503         0.489    123.6    14.29
ff_hot   ff       1.32  125    0.412  0.269  587   59.0   0.665         0.729    224.7    29.54
=======  =======  ====  =====  =====  =====  ====  =====  ============  =======  =======  =======

The ss_cold pull-down is the long-channel case above, and the study marks it with an asterisk.

V_OL in mV with SL = 0, predicted and simulated on the extracted netlist at the corner's temperature:

=======  ===========  ======  =====  =========  ==========  ========
corner   inputs high  approx  full   simulated  approx/sim  full/sim
=======  ===========  ======  =====  =========  ==========  ========
tt       1            41.72   43.18  42.98      0.971       1.005
tt       8            5.21    5.24   5.18       1.006       1.010
ss       1            37.03   38.44  38.13      0.971       1.008
ss       8            4.63    4.65   4.57       1.012       1.017
ss_cold  1            38.98   41.02  40.66      0.959       1.009
ss_cold  8            4.87    4.90   4.78       1.018       1.024
sf       1            45.52   47.53  47.34      0.962       1.004
sf       8            5.69    5.72   5.64       1.009       1.014
fs       1            35.00   36.03  35.82      0.977       1.006
fs       8            4.37    4.39   4.35       1.005       1.008
ff_hot   1            55.41   57.21  57.04      0.971       1.003
ff_hot   8            6.93    6.95   6.95       0.997       1.000
=======  ===========  ======  =====  =========  ==========  ========

Load current in uA. The first column is the expression's, the second the load's own sweep read at \|V_DS| = VDD less the simulated V_OL, and the third the cell's supply current:

=======  ===========  ==========  =============  ===========
corner   inputs high  expression  sweep at V_OL  cell supply
=======  ===========  ==========  =============  ===========
tt       1            23.45       23.40          23.40
tt       8            23.45       23.44          23.44
ss       1            13.11       13.09          13.09
ss       8            13.11       13.11          13.11
ss_cold  1            17.02       16.99          16.99
ss_cold  8            17.02       17.01          17.01
sf       1            17.02       16.98          16.98
sf       8            17.02       17.02          17.02
fs       1            14.29       14.27          14.27
fs       8            14.29       14.29          14.29
ff_hot   1            29.54       29.44          29.44
ff_hot   8            29.54       29.53          29.53
=======  ===========  ==========  =============  ===========

Prediction against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full form lands within 1% of the simulated level with one input high, and within 2.4% with eight. The approximate form is 2.3% to 4.1% low with one input high. That is the dropped V_OL^2 / 2, which is worth V_OL / (2 (VDD - V_Tn)) of the pull-down's current, 2.8% to 4.9% at these levels. With eight inputs high the level is about 5 mV and the term is worth under 1%.

The residue of the full form has two parts.

- The load runs at \|V_DS| = VDD - V_OL, not VDD, and its saturated current still rises with V_DS. Its current at the cell's operating point is 0.1% to 0.3% below I_Dsatp with one input high, which is part of the 0.3% to 0.9% excess.
- The pull-down's quadratic is fitted at 50 mV. With eight inputs high each pull-down works at about 5 mV, a tenth of that. The load accounts for at most 0.1% there, so the rest of the 0.0% to 2.4% excess lies in how far the unified model's linear form carries over that span.

The second column of the last table matches the cell's supply current to the printed digit at every corner, so the load in the extracted cell behaves as the swept device at the same bias. Magic's extraction adds coupling capacitors and no resistance, so no other element enters the DC level.

By this extraction the load's V_DSATp is 0.67 to 0.74 of VDD - \|V_Tp|. At L = 0.40 um the load is far from fully velocity-saturated, but that does not move the prediction, because V_DSATp is solved from the load's own current. The agreement says that the lecture's form, with its parameters taken at the bias it uses, reproduces a load line of two measured curves. It does not say that the lecture's square-law or velocity-saturation physics describes these devices. We did not try parameters taken at other biases.

Charge sharing in dor8_k
------------------------

The charge-sharing study against dor8_k is not built yet, as the cell dor8_k does not exist yet.
