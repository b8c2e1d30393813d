kit equivalents of rmux4_lr and pnor8_sl, 0.06 ns input slew, 10 fF
* The kit's schematics carry no parasitics. A straight ramp spends 60% of its time between 20% and 80%,
* so a 0.06 ns slew is a 0.1 ns ramp. The input rises at 1 ns and falls at 4 ns. A measure that
* catches the other edge of the input comes out past 3 ns, which the study refuses.

.param ramp={0.06n/0.6}

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vpulse in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* MUX4
* One instance for each data input, selected by S1 S0, with the other inputs low
Xmux0 x0 in low low low low low vdd 0 sg13g2_mux4_1
Xmux1 x1 low in low low high low vdd 0 sg13g2_mux4_1
Xmux2 x2 low low in low low high vdd 0 sg13g2_mux4_1
Xmux3 x3 low low low in high high vdd 0 sg13g2_mux4_1
C0 x0 0 10f
C1 x1 0 10f
C2 x2 0 10f
C3 x3 0 10f

* NOR8 CHAIN
* Z = !(A0 | .. | A7 | SL) with A0 on the input next to the supply in the first nor4 stack
Xnor_a0_a3 nor_a0_a3 in low low low vdd 0 sg13g2_nor4_1
Xnor_a4_a7 nor_a4_a7 low low low low vdd 0 sg13g2_nor4_1
Xand and_out nor_a0_a3 nor_a4_a7 vdd 0 sg13g2_and2_1
Xnor_sl z low and_out vdd 0 sg13g2_nor2b_1
Cz z 0 10f

* A 5 ps step moves no delay by more than 0.2 ps against a 2 ps step
.tran 5p 7n

* MEASURES
.meas tran time_mux0_rise trig v(in) val={vdd/2} rise=1 targ v(x0) val={vdd/2} rise=1
.meas tran time_mux1_rise trig v(in) val={vdd/2} rise=1 targ v(x1) val={vdd/2} rise=1
.meas tran time_mux2_rise trig v(in) val={vdd/2} rise=1 targ v(x2) val={vdd/2} rise=1
.meas tran time_mux3_rise trig v(in) val={vdd/2} rise=1 targ v(x3) val={vdd/2} rise=1
.meas tran time_mux0_fall trig v(in) val={vdd/2} fall=1 targ v(x0) val={vdd/2} fall=1
.meas tran time_mux1_fall trig v(in) val={vdd/2} fall=1 targ v(x1) val={vdd/2} fall=1
.meas tran time_mux2_fall trig v(in) val={vdd/2} fall=1 targ v(x2) val={vdd/2} fall=1
.meas tran time_mux3_fall trig v(in) val={vdd/2} fall=1 targ v(x3) val={vdd/2} fall=1
.meas tran time_chain_rise trig v(in) val={vdd/2} fall=1 targ v(z) val={vdd/2} rise=1
.meas tran time_chain_fall trig v(in) val={vdd/2} rise=1 targ v(z) val={vdd/2} fall=1

* FIGURES IN NS
.meas tran mux_a0_rise param='time_mux0_rise * 1e9'
.meas tran mux_a1_rise param='time_mux1_rise * 1e9'
.meas tran mux_a2_rise param='time_mux2_rise * 1e9'
.meas tran mux_a3_rise param='time_mux3_rise * 1e9'
.meas tran mux_a0_fall param='time_mux0_fall * 1e9'
.meas tran mux_a1_fall param='time_mux1_fall * 1e9'
.meas tran mux_a2_fall param='time_mux2_fall * 1e9'
.meas tran mux_a3_fall param='time_mux3_fall * 1e9'
.meas tran chain_rise param='time_chain_rise * 1e9'
.meas tran chain_fall param='time_chain_fall * 1e9'

.end
