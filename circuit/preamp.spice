.subckt preamp COL RAMP CAL OUTC OUTR CS RIN PB ITRIM IB VDD VSS

* BIAS
* IB is pushed in from VDD and terminated here. Every NMOS current is a count of one 1 um x 1 um
* unit, so the ratios hold at every corner, and the small gate area lets IB charge the node within
* the supply ramp. The tail diode is fed twice IB, so that its gate follows the supply ramp down
* instead of coupling up with it, and the trim array's diodes nine times IB, so that their 3.7 pF
* of gate settles before the search starts.
xib1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference, two units
xib2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice IB into the tail diode
xnt2 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt3 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt4 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu1 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nine times IB out of the trim diodes, which settle within 0.55 us
xnu2 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu5 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu6 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu7 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu8 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu9 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu10 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu11 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu12 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu13 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu14 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu15 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu16 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu17 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu18 ITRIM IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two tail units, diode
xpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* Twenty-four units give twelve times the diode current, about 24 uA, so that the pair's gm sets a
* short time constant against the outputs. Their saturation voltage stays near 0.2 V, the headroom
* left with the column at 0.65 V.
xt1 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt11 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt12 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt13 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt14 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt15 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt16 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt17 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt18 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt19 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt20 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt21 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt22 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt23 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt24 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The wells sit on the common source, so the pair has no body effect over the column range.
* A ramp step moves CS by half the step, and the column-side gate couples it into the column,
* which recovers only through the pixel's follower within the decision's 50 ns. A larger pair
* would gain matching but leave that kick in the settling test.
xpc OUTC COL CS CS sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for about 4 mV pre-trim sigma
xpr OUTR RIN CS CS sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for about 4 mV pre-trim sigma
xdc CS CS CS CS sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy, off, the size of a drawn pair finger
xdr CS CS CS CS sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy, off, the size of a drawn pair finger

* LOADS
* Each output has eleven diode units and ten units of a cross-coupled pair, all alike and at the
* same gate voltage, so the diode carries 52 % of its branch and gm_x/gm_d is 10/11 at every
* corner. The differential load is gm_d - gm_x plus the output conductances, for a gain near 5.
* The units' gates set the outputs' time constant against the pair's gm, so each unit is short
* and small (0.49 um2), and W/L is 4 to keep the output common mode low enough for the pair's
* margin at the fast_hot reset column.
xlc1 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ diode unit
xlc2 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc3 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc4 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc5 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc6 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc7 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc8 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc9 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc10 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlc11 OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc1 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ cross unit
xxc2 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc3 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc4 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc5 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc6 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc7 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc8 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc9 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxc10 OUTC OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr1 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ diode unit
xlr2 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr3 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr4 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr5 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr6 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr7 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr8 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr9 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr10 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlr11 OUTR OUTR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr1 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ cross unit
xxr2 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr3 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr4 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr5 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr6 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr7 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr8 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr9 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxr10 OUTR OUTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38

* CAL SWITCH
* The column levels lie below 0.7 V, where the NMOS side of each gate conducts.
xicn CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xicp CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xscn COL CAL RIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ column to the ramp input
xscp COL CALB RIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ column to the ramp input
xsrn RAMP CALB RIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp in normal operation
xsrp RAMP CAL RIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp in normal operation

.ends
