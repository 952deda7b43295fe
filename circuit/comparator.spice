.subckt comparator COL RAMP CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND IB DOUT DOUTB VDD VSS

* PREAMPLIFIER, CAL SWITCH AND LATCH
xcore COL RAMP CLK CAL OUTC OUTR ITRIM IB DOUT DOUTB VDD VSS comparator_core

* OFFSET TRIM
xtrim OUTC OUTR ITRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND VDD VSS trim_dac
.ends
