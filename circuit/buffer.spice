.subckt buffer INP OUT IB VDD VSS

* TAIL
xmd IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA diode, weak inversion like the tail
xmt TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA tail, low saturation voltage under the pair

* PAIR AND MIRROR
xm1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ deep weak inversion keeps the tail saturated at 0.62 V
xm2 OUT OUT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting side, tied to the output
xm3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT mirror keeps the input side saturated up to 1.28 V
xm4 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm3

.ends
