.subckt column COL IB VDD VSS

* MIRROR
* The diode sits between the two output units, and a dummy closes each end of the row.
xmd IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA diode, weak inversion for a low saturation voltage
xms1 COL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units give 2 uA, 12 % less at a column of 0.10 V than at 0.65 V
xms2 COL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit, repeated for matching
xdl VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy at the left end
xdr VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy at the right end
.ends
