.subckt sar_io DOUT L_DOUT L_TRIM5 L_TRIM4 L_TRIM3 L_TRIM2 L_TRIM1 L_TRIM0 L_ROUND L_CAL L_DONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND CAL CAL_DONE VDD VSS

* DECISION INTO THE LOGIC
* The inverter's output is the logic's dout, so it is fed with the latch's complement.
xidout DOUT VSS VSS VDD VDD L_DOUT sky130_fd_sc_hd__inv_1

* TRIM, ROUNDING AND CAL OUT OF THE LOGIC
xbt5 L_TRIM5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
xbt4 L_TRIM4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xbt3 L_TRIM3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xbt2 L_TRIM2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xbt1 L_TRIM1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xbt0 L_TRIM0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xbround L_ROUND VSS VSS VDD VDD ROUND sky130_fd_sc_hd__buf_2
xbcal L_CAL VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbdone L_DONE VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2

.ends
