.include "circuit/pixel.spice"
.include "circuit/comparator.spice"

.subckt channel IN VREF VCL IB_CTIA IB_BUF IB_COL IB_CMP CLK RST FB SH1 SH2 RSEL RAMP COL DOUT CAL_DONE
+ L_DOUT L_TRIM5 L_TRIM4 L_TRIM3 L_TRIM2 L_TRIM1 L_TRIM0 L_ROUND L_CAL L_DONE VDD VSS

* PIXEL AND COLUMN
xpixel IN VREF VCL IB_CTIA IB_BUF RST FB SH1 SH2 RSEL COL VDD VSS pixel
xcolumn COL IB_COL VDD VSS column

* COMPARATOR
xcomparator COL RAMP CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND IB_CMP DOUT DOUTB VDD VSS comparator

* LOGIC INTERFACE
* sar_io inverts its decision input, so it takes DOUTB and hands the logic DOUT.
xsario DOUTB L_DOUT L_TRIM5 L_TRIM4 L_TRIM3 L_TRIM2 L_TRIM1 L_TRIM0 L_ROUND L_CAL L_DONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND CAL CAL_DONE VDD VSS sar_io

* estimated wire loads to the logic
cwdoutb DOUTB VSS 3f
cwdone CAL_DONE VSS 3f
.ends
