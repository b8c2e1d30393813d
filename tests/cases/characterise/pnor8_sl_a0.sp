* pnor8_sl A0 to Z at tt, one instance, slew 0.2 ns, load 10 fF
VDD vdd 0 1.2
VA0 a0 0 pwl(0 0 1n 0 1.333333n 1.2 11n 1.2 11.333333n 0)
VA1 a1 0 0
VA2 a2 0 0
VA3 a3 0 0
VA4 a4 0 0
VA5 a5 0 0
VA6 a6 0 0
VA7 a7 0 0
VSL sl 0 0
X1 a0 a1 a2 a3 a4 a5 a6 a7 sl z vdd 0 pnor8_sl
CL z 0 10f
.options trtol=1 chgtol=1e-16
.tran 1n 21n

* DELAYS
.meas tran fall_delay trig v(a0) val=0.6 rise=1 targ v(z) val=0.6 fall=1
.meas tran rise_delay trig v(a0) val=0.6 fall=1 targ v(z) val=0.6 rise=1
.end
