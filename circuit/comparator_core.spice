.subckt comparator_core COL RAMP CLK CAL OUTC OUTR ITRIM IB DOUT DOUTB VDD VSS

* PREAMPLIFIER AND CAL SWITCH
* CS, RIN and PB are nets of this cell, so that a bench reads the pair's operating point by the
* same names on the schematic and on the extracted layout.
xpre COL RAMP CAL OUTC OUTR CS RIN PB ITRIM IB VDD VSS preamp

* LATCH
xlatch OUTC OUTR CLK DOUT DOUTB VDD VSS latch
.ends
