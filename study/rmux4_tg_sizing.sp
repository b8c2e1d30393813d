rmux4_tg against sg13g2_mux4_1, 0.06 ns input slew, 10 fF
* Schematics of both cells, no parasitics. A straight ramp spends 60% of its time between 20% and 80%,
* so a 0.06 ns slew is a 0.1 ns ramp. Each input rises at 1 ns and falls at 4 ns. A measure that
* catches the other edge of the input comes out past 3 ns, which the study refuses.
* Every instance has its own input source, so that the charge of one source is that of one input.

.param ramp={0.06n/0.6}
.options trtol=1 chgtol=1e-16

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* RMUX4_TG
* One instance for each data input, selected by S1 S0, with the other inputs low
Vtg0 in_tg0 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Vtg1 in_tg1 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Vtg2 in_tg2 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Vtg3 in_tg3 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Xtg0 in_tg0 low low low low high low high z_tg0 vdd 0 rmux4_tg
Xtg1 low in_tg1 low low high low low high z_tg1 vdd 0 rmux4_tg
Xtg2 low low in_tg2 low low high high low z_tg2 vdd 0 rmux4_tg
Xtg3 low low low in_tg3 high low high low z_tg3 vdd 0 rmux4_tg
Ctg0 z_tg0 0 10f
Ctg1 z_tg1 0 10f
Ctg2 z_tg2 0 10f
Ctg3 z_tg3 0 10f

* SG13G2_MUX4_1
Vkit0 in_kit0 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Vkit1 in_kit1 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Vkit2 in_kit2 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Vkit3 in_kit3 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
Xkit0 x_kit0 in_kit0 low low low low low vdd 0 sg13g2_mux4_1
Xkit1 x_kit1 low in_kit1 low low high low vdd 0 sg13g2_mux4_1
Xkit2 x_kit2 low low in_kit2 low low high vdd 0 sg13g2_mux4_1
Xkit3 x_kit3 low low low in_kit3 high high vdd 0 sg13g2_mux4_1
Ckit0 x_kit0 0 10f
Ckit1 x_kit1 0 10f
Ckit2 x_kit2 0 10f
Ckit3 x_kit3 0 10f

* With these options a 5 ps step moves no delay by more than 0.05 ps and no charge by more than 0.2%
* against a 1 ps step, at tt and at ss_cold for the drawn sizes.
.tran 5p 7n

* DELAYS
.meas tran time_tg_i0_rise trig v(in_tg0) val={vdd/2} rise=1 targ v(z_tg0) val={vdd/2} rise=1
.meas tran time_tg_i1_rise trig v(in_tg1) val={vdd/2} rise=1 targ v(z_tg1) val={vdd/2} rise=1
.meas tran time_tg_i2_rise trig v(in_tg2) val={vdd/2} rise=1 targ v(z_tg2) val={vdd/2} rise=1
.meas tran time_tg_i3_rise trig v(in_tg3) val={vdd/2} rise=1 targ v(z_tg3) val={vdd/2} rise=1
.meas tran time_tg_i0_fall trig v(in_tg0) val={vdd/2} fall=1 targ v(z_tg0) val={vdd/2} fall=1
.meas tran time_tg_i1_fall trig v(in_tg1) val={vdd/2} fall=1 targ v(z_tg1) val={vdd/2} fall=1
.meas tran time_tg_i2_fall trig v(in_tg2) val={vdd/2} fall=1 targ v(z_tg2) val={vdd/2} fall=1
.meas tran time_tg_i3_fall trig v(in_tg3) val={vdd/2} fall=1 targ v(z_tg3) val={vdd/2} fall=1
.meas tran time_kit_a0_rise trig v(in_kit0) val={vdd/2} rise=1 targ v(x_kit0) val={vdd/2} rise=1
.meas tran time_kit_a1_rise trig v(in_kit1) val={vdd/2} rise=1 targ v(x_kit1) val={vdd/2} rise=1
.meas tran time_kit_a2_rise trig v(in_kit2) val={vdd/2} rise=1 targ v(x_kit2) val={vdd/2} rise=1
.meas tran time_kit_a3_rise trig v(in_kit3) val={vdd/2} rise=1 targ v(x_kit3) val={vdd/2} rise=1
.meas tran time_kit_a0_fall trig v(in_kit0) val={vdd/2} fall=1 targ v(x_kit0) val={vdd/2} fall=1
.meas tran time_kit_a1_fall trig v(in_kit1) val={vdd/2} fall=1 targ v(x_kit1) val={vdd/2} fall=1
.meas tran time_kit_a2_fall trig v(in_kit2) val={vdd/2} fall=1 targ v(x_kit2) val={vdd/2} fall=1
.meas tran time_kit_a3_fall trig v(in_kit3) val={vdd/2} fall=1 targ v(x_kit3) val={vdd/2} fall=1

* DELAYS IN NS
.meas tran tg_i0_rise param='time_tg_i0_rise * 1e9'
.meas tran tg_i1_rise param='time_tg_i1_rise * 1e9'
.meas tran tg_i2_rise param='time_tg_i2_rise * 1e9'
.meas tran tg_i3_rise param='time_tg_i3_rise * 1e9'
.meas tran tg_i0_fall param='time_tg_i0_fall * 1e9'
.meas tran tg_i1_fall param='time_tg_i1_fall * 1e9'
.meas tran tg_i2_fall param='time_tg_i2_fall * 1e9'
.meas tran tg_i3_fall param='time_tg_i3_fall * 1e9'
.meas tran kit_a0_rise param='time_kit_a0_rise * 1e9'
.meas tran kit_a1_rise param='time_kit_a1_rise * 1e9'
.meas tran kit_a2_rise param='time_kit_a2_rise * 1e9'
.meas tran kit_a3_rise param='time_kit_a3_rise * 1e9'
.meas tran kit_a0_fall param='time_kit_a0_fall * 1e9'
.meas tran kit_a1_fall param='time_kit_a1_fall * 1e9'
.meas tran kit_a2_fall param='time_kit_a2_fall * 1e9'
.meas tran kit_a3_fall param='time_kit_a3_fall * 1e9'

* INPUT CHARGE
* integ i(V) is the charge into the source's positive terminal, so a source that delivers charge
* reads negative. Each window runs from the start of its ramp to the start of the next, 3 ns, and
* its last nanosecond is measured alone so that the study can check that the edge had ended.
.meas tran charge_tg_rise integ i(Vtg0) from=1n to=4n
.meas tran charge_tg_fall integ i(Vtg0) from=4n to=7n
.meas tran charge_kit_rise integ i(Vkit0) from=1n to=4n
.meas tran charge_kit_fall integ i(Vkit0) from=4n to=7n
.meas tran tail_tg_rise integ i(Vtg0) from=3n to=4n
.meas tran tail_tg_fall integ i(Vtg0) from=6n to=7n
.meas tran tail_kit_rise integ i(Vkit0) from=3n to=4n
.meas tran tail_kit_fall integ i(Vkit0) from=6n to=7n

.end
