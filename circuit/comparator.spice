.subckt comparator COL RAMP CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND IB DOUT DOUTB VDD VSS

* PREAMPLIFIER AND CAL SWITCH
xpre COL RAMP CAL OUTC OUTR ITRIM IB VDD VSS preamp

* OFFSET TRIM
xtrim OUTC OUTR ITRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND VDD VSS trim_dac

* LATCH
xlatch OUTC OUTR CLK DOUT DOUTB VDD VSS latch
.ends
