rmux4_tg I to Z delay, 10 fF
* Each instance selects one input by its select code; that input rises at 1 ns and falls at 6 ns with
* 100 ps ramps, and the other inputs stay low. Delays are from 50% of the input to 50% of Z, in ns:
*   rise  worst I rise to Z rise of the four inputs
*   fall  worst I fall to Z fall of the four inputs
* Pins: I0 I1 I2 I3 S0 S0_N S1 S1_N Z VDD VSS.

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vpulse in 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)

* select code S1 S0 = 00, 01, 10, 11
X0 in low low low low high low high z0 vdd 0 rmux4_tg
X1 low in low low high low low high z1 vdd 0 rmux4_tg
X2 low low in low low high high low z2 vdd 0 rmux4_tg
X3 low low low in high low high low z3 vdd 0 rmux4_tg
C0 z0 0 10f
C1 z1 0 10f
C2 z2 0 10f
C3 z3 0 10f

.tran 2p 11n

.meas tran rise0 trig v(in) val={vdd/2} rise=1 targ v(z0) val={vdd/2} rise=1
.meas tran rise1 trig v(in) val={vdd/2} rise=1 targ v(z1) val={vdd/2} rise=1
.meas tran rise2 trig v(in) val={vdd/2} rise=1 targ v(z2) val={vdd/2} rise=1
.meas tran rise3 trig v(in) val={vdd/2} rise=1 targ v(z3) val={vdd/2} rise=1
.meas tran fall0 trig v(in) val={vdd/2} fall=1 targ v(z0) val={vdd/2} fall=1
.meas tran fall1 trig v(in) val={vdd/2} fall=1 targ v(z1) val={vdd/2} fall=1
.meas tran fall2 trig v(in) val={vdd/2} fall=1 targ v(z2) val={vdd/2} fall=1
.meas tran fall3 trig v(in) val={vdd/2} fall=1 targ v(z3) val={vdd/2} fall=1
.meas tran rise param='max(max(rise0, rise1), max(rise2, rise3)) * 1e9'
.meas tran fall param='max(max(fall0, fall1), max(fall2, fall3)) * 1e9'

.end
