* ota_bulk stand-in with a latch on VOUTP that powers up in the other state: the operating point finds it low,
* and the supply ramp kicks it high through CQ. Every other node follows VDD at once, and the cell draws 5 uA.
.subckt ota_bulk VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS
RDD VDD VSS 240k
EBP VBP VSS VDD VSS 0.75
EBN VBN VSS VDD VSS 0.3
EON VOUTN VSS VDD VSS 0.5

* The stable levels sit within 1e-8 V of 0 V and VDD. The threshold is put at 0.6 VDD rather than the middle,
* because ngspice's first Newton step from all-zero lands VOUTP on VDD / 2, which would be an equilibrium.
RQ VOUTP VSS 100k
BQ VSS VOUTP I = v(VDD, VSS) / 100k * (1 + tanh(20 * (v(VOUTP, VSS) - 0.6 * v(VDD, VSS)))) / 2
CQ VDD VOUTP 20p

RCM CMFB_OUT VSS 1meg
RB IBIAS VSS 1meg
.ends
