.subckt preamp COL RAMP CAL OUTC OUTR CS RIN PB CMG ITRIM IB VDD VSS

* BIAS
* IB is pushed in from VDD and terminated here. Every NMOS current is a count of one 1 um x 1 um
* unit, so the ratios hold at every corner, and the small gate area lets IB charge the node within
* the supply ramp. The tail diode is fed twice IB, so that its gate follows the supply ramp down
* instead of coupling up with it, and the trim array's diodes nine times IB, so that their 3.6 pF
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
* Each output has 21 units whose gates sit on CMG, the midpoint of two equal poly resistors from
* OUTC and OUTR. For the common mode each load is a diode through its resistor, so the outputs sit
* at the loads' VGS and every unit carries its branch's whole current. For a differential signal
* CMG does not move, so each output sees its resistor beside the output resistances, and the gain
* is gm times that, with no positive feedback for mismatch to upset. The units are 2.8 um x 0.7 um,
* the W/L of a low output common mode and twice the output resistance of a 0.35 um unit. Their
* gates load CMG, not the outputs.
xlc1 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ load unit
xlc2 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc3 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc4 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc5 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc6 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc7 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc8 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc9 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc10 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc11 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc12 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc13 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc14 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc15 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc16 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc17 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc18 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc19 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc20 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlc21 OUTC CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr1 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ load unit
xlr2 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr3 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr4 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr5 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr6 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr7 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr8 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr9 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr10 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr11 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr12 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr13 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr14 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr15 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr16 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr17 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr18 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr19 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr20 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xlr21 OUTR CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18
* Six segments of high_po a side, about 104 kOhm at tt, for a gain of 5 at fast_hot's reset level.
* high_po keeps its temperature coefficient in ngspice, where xhigh_po loses it.
xrc1 OUTC RC1 VSS sky130_fd_pr__res_high_po_0p35 l=15 $ 15 um segment
xrc2 RC1 RC2 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrc3 RC2 RC3 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrc4 RC3 RC4 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrc5 RC4 RC5 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrc6 RC5 CMG VSS sky130_fd_pr__res_high_po_0p35 l=15
xrr1 OUTR RR1 VSS sky130_fd_pr__res_high_po_0p35 l=15 $ 15 um segment
xrr2 RR1 RR2 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrr3 RR2 RR3 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrr4 RR3 RR4 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrr5 RR4 RR5 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrr6 RR5 CMG VSS sky130_fd_pr__res_high_po_0p35 l=15

* The loads, outputs and resistors close a common-mode loop through CMG with a loop gain near 36.
* 30 fF across each chain puts a zero near its crossover, for about 80 degrees of phase margin
* instead of 48 at fast_hot. The top plate is on the output.
xcc OUTC CMG sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 $ 30 fF
xcr OUTR CMG sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 $ 30 fF

* CAL SWITCH
* The column levels lie below 0.7 V, where the NMOS side of each gate conducts.
xicn CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xicp CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xscn COL CAL RIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ column to the ramp input
xscp COL CALB RIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ column to the ramp input
xsrn RAMP CALB RIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp in normal operation
xsrp RAMP CAL RIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp in normal operation

.ends
