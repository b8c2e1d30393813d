rmux4_tg tree node while passing a high and a low
* Eight instances, two for each select code. In the first four the selected input rises at 1 ns and the
* three others stay low; in the last four it falls at 1 ns and the others stay high, so every off gate
* of the tree leaks against the passed level. Read 4 ns after the edge, as fractions of VDD:
*   high_drop  worst shortfall of the tree node below VDD while passing a high (row: at most 0.1)
*   low_rise   worst tree node above VSS while passing a low (row: at most 0.1)
* Pins: I0 I1 I2 I3 S0 S0_N S1 S1_N Z VDD VSS.

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vrise rise 0 pwl(0 0 1n 0 1.1n {vdd})
Vfall fall 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* passing a high, select code S1 S0 = 00, 01, 10, 11
X0 rise low low low low high low high z0 vdd 0 rmux4_tg
X1 low rise low low high low low high z1 vdd 0 rmux4_tg
X2 low low rise low low high high low z2 vdd 0 rmux4_tg
X3 low low low rise high low high low z3 vdd 0 rmux4_tg

* passing a low, the same codes
X4 fall high high high low high low high z4 vdd 0 rmux4_tg
X5 high fall high high high low low high z5 vdd 0 rmux4_tg
X6 high high fall high low high high low z6 vdd 0 rmux4_tg
X7 high high high fall high low high low z7 vdd 0 rmux4_tg
C0 z0 0 10f
C1 z1 0 10f
C2 z2 0 10f
C3 z3 0 10f
C4 z4 0 10f
C5 z5 0 10f
C6 z6 0 10f
C7 z7 0 10f

.tran 10p 5n

.meas tran tree0 find v(x0.TREE) at=5n
.meas tran tree1 find v(x1.TREE) at=5n
.meas tran tree2 find v(x2.TREE) at=5n
.meas tran tree3 find v(x3.TREE) at=5n
.meas tran tree4 find v(x4.TREE) at=5n
.meas tran tree5 find v(x5.TREE) at=5n
.meas tran tree6 find v(x6.TREE) at=5n
.meas tran tree7 find v(x7.TREE) at=5n
.meas tran high_drop param='(vdd - min(min(tree0, tree1), min(tree2, tree3))) / vdd'
.meas tran low_rise param='max(max(tree4, tree5), max(tree6, tree7)) / vdd'

.end
