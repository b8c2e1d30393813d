rmux4_lr tree node low while passing a 0, against the restorer
* Each instance selects one input by its select code. That input starts high, so the tree node starts
* restored to VDD with the restorer on; at 1 ns it falls, and the tree must pull the node below the sense
* threshold against the restorer. The unselected inputs stay high. Read 4 ns after the edge:
*   tree_low  worst tree node of the four, as a fraction of VDD (row: below 0.4)
*   z_low     worst Z of the four, as a fraction of VDD (row: at most 0.1); Z must fall after a stored
*             high, since a node that sticks just under 40% of VDD could still hold Z high
* Pins: I0 I1 I2 I3 S0 S0_N S1 S1_N Z VDD VSS.

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vfall fall 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* select code S1 S0 = 00, 01, 10, 11
X0 fall high high high low high low high z0 vdd 0 rmux4_lr
X1 high fall high high high low low high z1 vdd 0 rmux4_lr
X2 high high fall high low high high low z2 vdd 0 rmux4_lr
X3 high high high fall high low high low z3 vdd 0 rmux4_lr
C0 z0 0 10f
C1 z1 0 10f
C2 z2 0 10f
C3 z3 0 10f

.tran 10p 5n

.meas tran tree0 find v(x0.TREE) at=5n
.meas tran tree1 find v(x1.TREE) at=5n
.meas tran tree2 find v(x2.TREE) at=5n
.meas tran tree3 find v(x3.TREE) at=5n
.meas tran z0_end find v(z0) at=5n
.meas tran z1_end find v(z1) at=5n
.meas tran z2_end find v(z2) at=5n
.meas tran z3_end find v(z3) at=5n
.meas tran tree_low param='max(max(tree0, tree1), max(tree2, tree3)) / vdd'
.meas tran z_low param='max(max(z0_end, z1_end), max(z2_end, z3_end)) / vdd'

.end
