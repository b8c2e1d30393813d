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
ngspice options             ``trtol=1 chgtol=1e-16``, one thread a run
=========================== ==================================================================

Neighbouring grid points differ by a factor of 3 or 3.33, below the factor of four that lets signoff's arcs check hold between points. The grid stops at 2 ns and 0.1 pF, which covers the fabric's own wiring, where the kit's tables run to 2.5 ns and 0.3 pF.

A table is one deck of 25 parallel instances of the cell, each with its own supply source, input sources and load. The input rises at 1 ns and falls half a period later, so one deck gives both edges of the output. Each output must start and end every half period within 10% of its rail; where it does not, or where a measure finds no crossing, the deck runs again with the next half period, and after the third the characteriser stops and names the cell, arc and corner. Before the tables, each arc with several side states runs one deck with an instance per state at the middle of the grid (0.2 ns, 10 fF). The slowest state for each output edge is the one whose table is written, and an arc whose rising and falling edges are slowest in different states gets a table deck for each.

ngspice's default charge tolerance (10 fC) is larger than the charge of most nodes in these cells, so the step grows through an edge. In trial decks of the extracted rmux4_lr (I0 rising to Z at tt, 0.18 ns and 9 fF, not committed), a 1 ps step gave 0.706 ns, the default tolerances with a 200 ps largest step 0.632 ns, and ``trtol=1 chgtol=1e-16`` with a 1 ns largest step 0.704 ns in a deck of 25 instances (4.4 s) or 0.701 ns alone.

Charges are read off integrators in the deck (a current-controlled current source into 1 pF per measured source), not with ngspice's ``integ`` measure. On pnor8_sl A0 at the 0.02 ns slew that measure gave an input charge of 8.8 fC on the falling edge, where the integrator and a trapezoid sum over the written waveform both gave 1.2 fC.

- Pin capacitance is the charge that the pin's source gives over an edge divided by VDD, at the middle slew (0.2 ns), the largest over side states and loads, separately for rise and fall. A pass-tree input that falls against rmux4_lr's restorer draws charge for as long as its ramp lasts, so its fall charge grows with the slew (9.2 fF at 0.02 ns, 19.9 fF at 2 ns, tt).
- Internal energy is the supply's charge times VDD over the edge's half period, less the static current of the state before the edge up to the input's 50% point and of the state after it from there on, less the load's charge on a rising output (C times VDD times the output's swing, which for pnor8_sl starts at its low level). It does not grow with the half period, although pnor8_sl with SL = 0 and an input high draws about 64 uA at tt. A cell with two outputs (cfgbit) has the whole energy on its first output, Q.
- Leakage is written for every state of the description (standby and, for pnor8_sl, the active state), as the power of all sources, signal pins included, 100 ns after the start. Each output must then be at its rail. ``cell_leakage_power`` is the mean of the states.

The Verilog model of each cell (``glueswitch verilog``) takes its function from the description and its specify delays from the typical Liberty, each the table entry at 0.06 ns and 0.01 pF.

What is checked, and by whom
----------------------------

signoff's logic, liberty and arcs checks judge the Liberty and Verilog at each corner with a Liberty. Its arcs check simulates again one grid point of each table, the slowest side state, pin capacitance, three leakage states and each input's rise plus fall energy. Our own tests (``tests/test_characterise.py``, ``tests/test_verilog.py``) cover what signoff does not: the grid's factor limit, the choice of the slowest side state, failed, missing and garbled ngspice output, one delay against a deck of one instance written by hand, the internal energy of an ideal cell against its hand value (14.4 fJ), and which table entry each specify delay is.

cfgbit's setup and hold of D against WE, and its least WE pulse width, are not characterised yet. Until they are, the Liberty of cfgbit lacks them and the liberty check fails its completeness item (``signoff/pending``).
