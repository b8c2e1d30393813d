* Ideal switches make Z and the internal node N follow A, over a fixed and a switched static load
.subckt idealbuf A Z VDD VSS
SZH Z VDD A VSS high
SZL Z VSS VDD A low
SNH N VDD A VSS high
SNL N VSS VDD A low
CN N VSS 10f
RS VDD VSS 1.2meg
RN N VSS 600k
* The low switches turn on below 0.3 V and off above 0.5 V, the high ones on above 0.7 V and off
* below 0.5 V, so each pair breaks before it makes and no current flows straight through.
.model high sw vt=0.6 vh=0.1 ron=100 roff=1e12
.model low sw vt=0.8 vh=0.1 ron=100 roff=1e12
.ends
