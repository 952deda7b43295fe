.subckt pixel IN VREF VCL IB_CTIA IB_BUF RST FB SH1 SH2 RSEL COL VDD VSS

* INTEGRATOR
xctia IN OUT VREF RST FB IB_CTIA VDD VSS ctia
xcl OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1 $ 100 fF, sets the CTIA noise bandwidth

* TIME-DELAYED CDS
xc1 X OUT sky130_fd_pr__cap_mim_m3_2 w=3.6 l=13.3 mf=1 $ 100 fF series capacitor on the upper MIM, stacked over CL on OUT
xcatt X VSS sky130_fd_pr__cap_mim_m3_2 w=3.6 l=14 mf=1 $ 106 fF on the upper MIM, so that the drawn pixel's low-C full scale fits the column window at 1.7 V
xsh1 X SH1 VCL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum size for low injection, LVT for overdrive above VCL at 1.7 V and -40 C
xbuf X Y IB_BUF VDD VSS buffer
xsh2n HOLD SH2 Y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sample gate, LVT pair conducts across 0.62 to 1.28 V
xsh2p HOLD SH2B Y VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest LVT PMOS, twice the NMOS width
xc2 VSS HOLD sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1 $ 100 fF hold capacitor, top plate on VSS under Catt

* SAMPLE GATE COMPLEMENT
xinvn SH2B SH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, it drives only the SH2 PMOS gate
xinvp SH2B SH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for even edges

* FOLLOWER AND ROW SWITCH
xsf VDD HOLD SFS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT and weak inversion put the dark column near 0.15 V at slow_cold
xrsel COL RSEL SFS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row switch, a few mV drop at 2 uA

.ends
