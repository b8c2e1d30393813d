cfgbit D rise against WE fall, plain deck
* Four instances hold 0 with WE high and D low. WE falls with its 50% point at tclose, and D rises
* with its 50% point shift before (x1) and after (x2) tclose - setup, and shift after (x3) and before
* (x4) tclose + hold. Q and Q_N are read settle after the last edge ends, with the step held under 2 ps.
*   x1 is to store 1 and x2 not to; x3 is to keep 0 with Q and Q_N steady and x4 not to.
.param vdd=1.2 tclose=8n ramp_we=0.1n ramp_d=0.1n setup=0.1n hold=-0.1n shift=3p settle=2n
.param tread={tclose + max(ramp_we/2, max(shift-setup, hold+shift) + ramp_d/2) + settle}

Vdd vdd 0 {vdd}
Vwe we 0 pwl(0 {vdd} {tclose-ramp_we/2} {vdd} {tclose+ramp_we/2} 0)
Vd1 d1 0 pwl(0 0 {tclose-setup-shift-ramp_d/2} 0 {tclose-setup-shift+ramp_d/2} {vdd})
Vd2 d2 0 pwl(0 0 {tclose-setup+shift-ramp_d/2} 0 {tclose-setup+shift+ramp_d/2} {vdd})
Vd3 d3 0 pwl(0 0 {tclose+hold+shift-ramp_d/2} 0 {tclose+hold+shift+ramp_d/2} {vdd})
Vd4 d4 0 pwl(0 0 {tclose+hold-shift-ramp_d/2} 0 {tclose+hold-shift+ramp_d/2} {vdd})
X1 d1 we q1 qn1 vdd 0 cfgbit
X2 d2 we q2 qn2 vdd 0 cfgbit
X3 d3 we q3 qn3 vdd 0 cfgbit
X4 d4 we q4 qn4 vdd 0 cfgbit
C1 q1 0 10f
C2 q2 0 10f
C3 q3 0 10f
C4 q4 0 10f
C5 qn1 0 10f
C6 qn2 0 10f
C7 qn3 0 10f
C8 qn4 0 10f
.ic v(x1.s)=0 v(x1.s_n)={vdd} v(x2.s)=0 v(x2.s_n)={vdd}
.ic v(x3.s)=0 v(x3.s_n)={vdd} v(x4.s)=0 v(x4.s_n)={vdd}

.tran 1p {tread + 0.1n} 0 2p

.meas tran q1 find v(q1) at={tread}
.meas tran q2 find v(q2) at={tread}
.meas tran q3 find v(q3) at={tread}
.meas tran q4 find v(q4) at={tread}
.meas tran qn1 find v(qn1) at={tread}
.meas tran qn2 find v(qn2) at={tread}
.meas tran qn3 find v(qn3) at={tread}
.meas tran qn4 find v(qn4) at={tread}
.meas tran most_q3 max v(q3) from=0 to={tread}
.meas tran most_q4 max v(q4) from=0 to={tread}
.meas tran least_qn3 min v(qn3) from=0 to={tread}
.meas tran least_qn4 min v(qn4) from=0 to={tread}
.end
