pnor8_sl Z low with one input high
* SL = 0, so the PMOS load is on. Each instance holds one input high and the rest low, and Z is read at
* the end of a 2 ns run with every source constant:
*   z_low      worst Z of the eight, as a fraction of VDD (row: at most 0.1, the bound the logic check
*              reads a 0 by)
*   active_ua  largest supply current of the eight, in uA: the static current of a ratioed low
* Pins: A0 A1 A2 A3 A4 A5 A6 A7 SL Z VDD VSS.

Vhigh high 0 {vdd}
Vlow low 0 0
V0 vdd0 0 {vdd}
V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd}
V3 vdd3 0 {vdd}
V4 vdd4 0 {vdd}
V5 vdd5 0 {vdd}
V6 vdd6 0 {vdd}
V7 vdd7 0 {vdd}
X0 high low low low low low low low low z0 vdd0 0 pnor8_sl
X1 low high low low low low low low low z1 vdd1 0 pnor8_sl
X2 low low high low low low low low low z2 vdd2 0 pnor8_sl
X3 low low low high low low low low low z3 vdd3 0 pnor8_sl
X4 low low low low high low low low low z4 vdd4 0 pnor8_sl
X5 low low low low low high low low low z5 vdd5 0 pnor8_sl
X6 low low low low low low high low low z6 vdd6 0 pnor8_sl
X7 low low low low low low low high low z7 vdd7 0 pnor8_sl

.tran 10p 2n

.meas tran z0_end find v(z0) at=2n
.meas tran z1_end find v(z1) at=2n
.meas tran z2_end find v(z2) at=2n
.meas tran z3_end find v(z3) at=2n
.meas tran z4_end find v(z4) at=2n
.meas tran z5_end find v(z5) at=2n
.meas tran z6_end find v(z6) at=2n
.meas tran z7_end find v(z7) at=2n
.meas tran i0_end find i(V0) at=2n
.meas tran i1_end find i(V1) at=2n
.meas tran i2_end find i(V2) at=2n
.meas tran i3_end find i(V3) at=2n
.meas tran i4_end find i(V4) at=2n
.meas tran i5_end find i(V5) at=2n
.meas tran i6_end find i(V6) at=2n
.meas tran i7_end find i(V7) at=2n
.meas tran z_low param='max(max(max(z0_end, z1_end), max(z2_end, z3_end)), max(max(z4_end, z5_end), max(z6_end, z7_end))) / vdd'
* a source that feeds the cell carries a negative current, so the largest draw is the least value
.meas tran active_ua param='-min(min(min(i0_end, i1_end), min(i2_end, i3_end)), min(min(i4_end, i5_end), min(i6_end, i7_end))) * 1e6'

.end
