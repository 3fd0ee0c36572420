* ota_bulk stand-in that starts through known RCs: each bias and output node follows its fraction of VDD
* with a time constant of its own, and the cell draws 1.2 V / 240 kohm = 5 uA from VDD
.subckt ota_bulk VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS
RDD VDD VSS 240k

* VBP at 0.75 VDD, 5 us
EBP TBP VSS VDD VSS 0.75
RBP TBP VBP 1meg
CBP VBP VSS 5p

* VBN at 0.3 VDD, 8 us
EBN TBN VSS VDD VSS 0.3
RBN TBN VBN 1meg
CBN VBN VSS 8p

* Outputs at 0.5 VDD, 6 us and 10 us. The bench's 2 pF load on each output makes up the rest of C.
EOP TOP VSS VDD VSS 0.5
ROP TOP VOUTP 1meg
COP VOUTP VSS 4p
EON TON VSS VDD VSS 0.5
RON TON VOUTN 1meg
CON VOUTN VSS 8p

* The inputs carry no load, because the feedback network would draw it from the outputs.
RCM CMFB_OUT VSS 1meg
RB IBIAS VSS 1meg
.ends
