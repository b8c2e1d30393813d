cfgbit write trial on the schematic
.lib cornerMOSlv.lib mos_tt
.include cfgbit.spice
.temp 25
.param vsupply=1.2
.param load=20f
.param width=300p
.param edge=40p

* WRITE INSTANCE
* Starts holding 0. D rises at 0.5 ns, WE writes 1 at 2 ns and 0 at 10 ns, and D toggles while WE = 0
* at 6.5, 7.5, 8.5, 14.5 and 15.5 ns. The writes are read at 6 and 14 ns, at least 2 ns after WE falls
* for pulses up to 2 ns.
Vwrite vdd_write 0 {vsupply}
Vdata d 0 pwl(0 0 0.5n 0 {0.5n+edge} {vsupply} 6.5n {vsupply} {6.5n+edge} 0 7.5n 0 {7.5n+edge} {vsupply}
+ 8.5n {vsupply} {8.5n+edge} 0 14.5n 0 {14.5n+edge} {vsupply} 15.5n {vsupply} {15.5n+edge} 0)
Venable we 0 pwl(0 0 {2n-edge/2} 0 {2n+edge/2} {vsupply} {2n+width-edge/2} {vsupply} {2n+width+edge/2} 0
+ {10n-edge/2} 0 {10n+edge/2} {vsupply} {10n+width-edge/2} {vsupply} {10n+width+edge/2} 0)
Xwrite d we q q_n vdd_write 0 cfgbit
Cq q 0 {load}
Cq_n q_n 0 {load}
.ic v(xwrite.S)=0 v(xwrite.S_N)={vsupply}

* STANDBY INSTANCES
* Each stored value is forced with .ic, because an operating point without it can settle with S and S_N
* both near mid-rail. Each held state has its own supply so that its current reads alone.
Vlow low 0 0
Vhigh high 0 {vsupply}
Vhold00 vdd00 0 {vsupply}
Vhold01 vdd01 0 {vsupply}
Vhold10 vdd10 0 {vsupply}
Vhold11 vdd11 0 {vsupply}
Xhold00 low low q00 q_n00 vdd00 0 cfgbit
Xhold01 low low q01 q_n01 vdd01 0 cfgbit
Xhold10 high low q10 q_n10 vdd10 0 cfgbit
Xhold11 high low q11 q_n11 vdd11 0 cfgbit
C00 q00 0 {load}
C01 q01 0 {load}
C10 q10 0 {load}
C11 q11 0 {load}
.ic v(xhold00.S)=0 v(xhold00.S_N)={vsupply}
.ic v(xhold01.S)={vsupply} v(xhold01.S_N)=0
.ic v(xhold10.S)=0 v(xhold10.S_N)={vsupply}
.ic v(xhold11.S)={vsupply} v(xhold11.S_N)=0

.tran 10p 17n

* WRITE 1 AND WRITE 0
.meas tran s_write1 find v(xwrite.S) at=6n
.meas tran s_n_write1 find v(xwrite.S_N) at=6n
.meas tran q_write1 find v(q) at=6n
.meas tran q_n_write1 find v(q_n) at=6n
.meas tran s_write0 find v(xwrite.S) at=14n
.meas tran s_n_write0 find v(xwrite.S_N) at=14n
.meas tran q_write0 find v(q) at=14n
.meas tran q_n_write0 find v(q_n) at=14n
.meas tran error_write1 param='max(max(vsupply-s_write1, s_n_write1), max(vsupply-q_write1, q_n_write1))/vsupply'
.meas tran error_write0 param='max(max(s_write0, vsupply-s_n_write0), max(q_write0, vsupply-q_n_write0))/vsupply'

* WE TO Q AND Q_N
.meas tran delay_q_rise trig v(we) val={vsupply/2} rise=1 targ v(q) val={vsupply/2} rise=1
.meas tran delay_q_n_fall trig v(we) val={vsupply/2} rise=1 targ v(q_n) val={vsupply/2} fall=1
.meas tran delay_q_fall trig v(we) val={vsupply/2} rise=2 targ v(q) val={vsupply/2} fall=1
.meas tran delay_q_n_rise trig v(we) val={vsupply/2} rise=2 targ v(q_n) val={vsupply/2} rise=1

* D TOGGLES WHILE WE = 0
.meas tran s_peak_hold0 max v(xwrite.S) from=0.2n to=1.9n
.meas tran s_n_dip_hold0 min v(xwrite.S_N) from=0.2n to=1.9n
.meas tran s_dip_hold1 min v(xwrite.S) from=6n to=9.9n
.meas tran s_n_peak_hold1 max v(xwrite.S_N) from=6n to=9.9n
.meas tran s_peak_hold0_end max v(xwrite.S) from=14n to=17n
.meas tran s_n_dip_hold0_end min v(xwrite.S_N) from=14n to=17n
.meas tran disturb param='max(max(max(s_peak_hold0, vsupply-s_n_dip_hold0), max(vsupply-s_dip_hold1, s_n_peak_hold1)), max(s_peak_hold0_end, vsupply-s_n_dip_hold0_end))/vsupply'

* HELD STATES
.meas tran q00 find v(q00) at=17n
.meas tran q01 find v(q01) at=17n
.meas tran q10 find v(q10) at=17n
.meas tran q11 find v(q11) at=17n
.meas tran leak00 avg i(Vhold00) from=16n to=17n
.meas tran leak01 avg i(Vhold01) from=16n to=17n
.meas tran leak10 avg i(Vhold10) from=16n to=17n
.meas tran leak11 avg i(Vhold11) from=16n to=17n

.control
set num_threads=1
.endc
.end
