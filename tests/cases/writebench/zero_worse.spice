* A stand-in for cfgbit, for tests/test_writebench.py. Q ends 10% of VDD below VDD after a 1 is written
* and 20% of VDD above 0 after a 0, Q_N is its complement, and S and S_N are there for the bench's .ic.
.subckt cfgbit D WE Q Q_N VDD VSS
Bq Q VSS v=v(D, VSS) > 0.5 * v(VDD, VSS) ? 0.9 * v(VDD, VSS) : 0.2 * v(VDD, VSS)
Bq_n Q_N VSS v=v(VDD, VSS) - v(Q, VSS)
Rs S VSS 1k
Rs_n S_N VSS 1k
.ends
