teapix offset: power-up calibration with cal_sar, then trip-point searches in the same transient

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuit/comparator.spice"
.include "@ROOT@/bench/cal_sar.inc"

.param tclk=100n tedge=1.5n tsupply=300n
.param iph=4.5n

* SUPPLY
vsup vsupply 0 pwl(0 0 {tsupply} {vdd})
rsup vsupply vdd 2
cdec vdd 0 20p

* BIAS CURRENTS
* Each bias current comes up with the supply, as an on-chip bias would, and reaches its level only
* when VDD does.
vbias vbias 0 pwl(0 0 {tsupply} {vdd})
ictia vbias ib_ctia pwl(0 0 {tsupply} 1u)
rctia vbias ib_ctia 10meg
ibuf vbias ib_buf pwl(0 0 {tsupply} 0.5u)
rbuf vbias ib_buf 10meg
icol vbias ib_col pwl(0 0 {tsupply} 1u)
rcol vbias ib_col 10meg
icmp vbias ib_cmp pwl(0 0 {tsupply} 1u)
rcmp vbias ib_cmp 10meg

* DETECTOR
* The full-scale photocurrent flows throughout. The reset holds the pixel until the frame.
idet in detcom {iph}
cdet in detcom 40f
rdet in detcom 10g
vdetcom detcom 0 pwl(0 0 {tsupply} 0.45)

* REFERENCES
* They rise with the supply too.
vvref vref_s 0 pwl(0 0 {tsupply} 0.40)
rvref vref_s vref 1k
vvcl vcl_s 0 pwl(0 0 {tsupply} 0.72)
rvcl vcl_s vcl 1k

* CLOCK AND LOGIC RESET
* VDD passes 90 % at 270 ns, so rst_n is released 2 ns after the clock edge at 300 ns.
* The search holds CLK high (latch in reset) through the full-scale frame, which only sets the
* column level, because the latch's edges set most of the time steps.
vclk clk_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkon clkon 0 1
bclk clk_s 0 v = v(clkon)*v(clk_p) + (1-v(clkon))*v(vdd)
rclk clk_s clk 500
vrstn rst_n_s 0 pwl(0 0 {3*tclk+2n} 0 {3*tclk+2n+tedge} {vdd})
rrstn rst_n_s rst_n 1k

* PIXEL PHASES
* The search sets each phase as a level of 0 or 1 between clocks. The level follows the supply
* ramp, and 1 kOhm with 1 pF gives it a 1 ns edge.
vrstc rstc 0 1
brst rst_s 0 v = v(vdd)*v(rstc)
rrst rst_s rst 1k
crst rst 0 1p
vfbc fbc 0 0
bfb fb_s 0 v = v(vdd)*v(fbc)
rfb fb_s fb 1k
cfb fb 0 1p
vsh1c sh1c 0 1
bsh1 sh1_s 0 v = v(vdd)*v(sh1c)
rsh1 sh1_s sh1 1k
csh1 sh1 0 1p
vsh2c sh2c 0 1
bsh2 sh2_s 0 v = v(vdd)*v(sh2c)
rsh2 sh2_s sh2 1k
csh2 sh2 0 1p
vrselc rselc 0 1
brsel rsel_s 0 v = v(vdd)*v(rselc)
rrsel rsel_s rsel 1k
crsel rsel 0 1p

* RAMP
* A level that the search sets between clocks, with a 1 ns edge.
vramp ramp_s 0 0.2
rramp ramp_s ramp 1k
cramp ramp 0 1p

* COLUMN FROM THE BENCH
* Open until the last step, which holds the column at the ends of its range with the row off.
vcolb colb_s 0 0
rcolb colb_s col 1e12

* TRIM OVERRIDE
* On the logic side of the kit buffers, a forced code replaces the one that cal_sar holds.
vsel sel 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vcr cr 0 0
vcc cc 0 0
bm5 m5 0 v = v(sel)*v(c5)*v(vdd) + (1-v(sel))*v(l_trim5)
bm4 m4 0 v = v(sel)*v(c4)*v(vdd) + (1-v(sel))*v(l_trim4)
bm3 m3 0 v = v(sel)*v(c3)*v(vdd) + (1-v(sel))*v(l_trim3)
bm2 m2 0 v = v(sel)*v(c2)*v(vdd) + (1-v(sel))*v(l_trim2)
bm1 m1 0 v = v(sel)*v(c1)*v(vdd) + (1-v(sel))*v(l_trim1)
bm0 m0 0 v = v(sel)*v(c0)*v(vdd) + (1-v(sel))*v(l_trim0)
bmr mr 0 v = v(sel)*v(cr)*v(vdd) + (1-v(sel))*v(l_round)
bmc mc 0 v = v(sel)*v(cc)*v(vdd) + (1-v(sel))*v(l_cal)

* CHANNEL SLICE
xpixel in vref vcl ib_ctia ib_buf rst fb sh1 sh2 rsel col vdd 0 pixel
xcolumn col ib_col vdd 0 column
ccol col 0 1p
xcmp col ramp clk cal trim5 trim4 trim3 trim2 trim1 trim0 round ib_cmp dout doutb vdd 0 comparator
xsario doutb l_dout m5 m4 m3 m2 m1 m0 mr mc l_done trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_done vdd 0 sar_io
xldout dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(clk) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(round) v(cal)
+ v(col) v(dout) v(doutb) v(xcmp.outc) v(xcmp.outr) v(xcmp.itrim) v(ib_cmp)
+ v(xcmp.xcore.cs) v(xcmp.xcore.rin) v(xcmp.xcore.pb) v(xcmp.xtrim.d0)
.endc

.end
