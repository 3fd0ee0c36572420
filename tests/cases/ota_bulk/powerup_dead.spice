* ota_bulk stand-in that never starts: no path from VDD but 1 Gohm, and every node held near ground
.subckt ota_bulk VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS
RDD VDD VSS 1g
RBP VBP VSS 1g
RBN VBN VSS 1g
ROP VOUTP VSS 1g
RON VOUTN VSS 1g
RCM CMFB_OUT VSS 1g
RB IBIAS VSS 1meg
.ends
