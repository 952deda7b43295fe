.subckt comparator_core COL RAMP CLK CAL OUTC OUTR ITRIM IB DOUT DOUTB VDD VSS

* PREAMPLIFIER AND CAL SWITCH
* CS, RIN, PB and CMG are nets of this cell, so that a bench reads the preamp's operating point by the
* same names on the schematic and on the extracted layout.
xpre COL RAMP CAL OUTC OUTR CS RIN PB CMG ITRIM IB VDD VSS preamp

* LATCH
xlatch OUTC OUTR CLK DOUT DOUTB VDD VSS latch
.ends
