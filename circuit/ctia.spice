.subckt ctia IN OUT VREF RST FB IB VDD VSS

* BIAS
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input diode, long for matching
xmb1 BP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the PMOS diode
xmb2 CP IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA into the cascode diode
xmp0 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of xm4, same density
xmp1 CN BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the NMOS cascode diode
xmpc CP CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, leaves about 0.2 V across xm4
xmnc CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, leaves about 0.2 V across xm1

* AMPLIFIER
xm1 NN IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input near weak inversion, gm settles OUT within a clock of FB closing
xm2 OUT CN NN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS cascode, wide for a low gate drive
xm3 OUT CP NP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS cascode, wide for a low saturation voltage
xm4 NP BPS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA source, four times xmp0, gate held from reset

* SWITCHES
xbs BPS RST BP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ samples BP onto xm4 in reset, so the bias chain is quiet at xm4 in the frame but not at the cascode gates CN and CP
xaz OUT RST IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ auto-zero, minimum size for low injection
xpre P RST VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset of the far plate
xfbn P FB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback gate, wide and short for conduction
xfbp P FBB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest LVT PMOS, twice the NMOS width
xcint IN P sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 mf=1 $ 12 fF integrating capacitor, bottom plate on the driven side

* FEEDBACK SWITCH COMPLEMENT
xinvn FBB FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, it drives only the FB PMOS gate
xinvp FBB FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for even edges

.ends
