.subckt column COL IB VDD VSS

* MIRROR
xmd IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA diode, weak inversion for a low saturation voltage
xms1 COL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units give 2 uA, saturated from a column of 0.10 V
xms2 COL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit, repeated for matching

* ESTIMATED WIRE LOADS
cwib IB VSS 2f
.ends
