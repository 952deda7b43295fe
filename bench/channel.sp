teapix channel: power-up calibration with cal_sar, one 3.0 nA frame and the single-slope ramp

.include "circuit/channel.spice"
.include "bench/cal_sar.inc"

.param tclk=100n tedge=1.5n tsupply=300n
.param tframe=1.5u
.param tramp={tframe+32*tclk}
.param ramp_low=0.05 ramp_high=0.75 ramp_step=5m
.param tramp_end={tramp+(ramp_high-ramp_low)/ramp_step*tclk}
.param tstop={tramp_end+2*tclk}
.param iph=3n
.csparam clock_s={tclk}
.csparam frame_s={tframe}
.csparam ramp_s={tramp}
.csparam ramp_end_s={tramp_end}
.csparam stop_s={tstop}
.csparam step_v={ramp_step}
.csparam iph_a={iph}

* SUPPLY
vsup vsupply 0 pwl(0 0 {tsupply} {vdd})
rsup vsupply vdd 2
cdec vdd 0 20p

* BIAS CURRENTS
* The bias supply is a source of its own, so that vsup carries the channel's current alone. It ramps
* with the supply, and each bias current comes up with it, as an on-chip bias would.
vbias vbias 0 pwl(0 0 {tsupply} {vdd})
ictia vbias nctia pwl(0 0 {tsupply} 1u)
rctia vbias nctia 10meg
vmctia nctia ib_ctia 0
ibuf vbias nbuf pwl(0 0 {tsupply} 0.5u)
rbuf vbias nbuf 10meg
vmbuf nbuf ib_buf 0
icol vbias ncol pwl(0 0 {tsupply} 1u)
rcol vbias ncol 10meg
vmcol ncol ib_col 0
icmp vbias ncmp pwl(0 0 {tsupply} 1u)
rcmp vbias ncmp 10meg
vmcmp ncmp ib_cmp 0

* DETECTOR
* The light comes up with the supply, so that IN is not driven below VSS before the reset holds it.
idet in detcom pwl(0 0 {tsupply} {iph})
cdet in detcom 40f
rdet in detcom 10g

* REFERENCES
* They rise with the supply too.
vvref vref_s 0 pwl(0 0 {tsupply} 0.40)
rvref vref_s vref 1k
cvref vref 0 2p
vvcl vcl_s 0 pwl(0 0 {tsupply} 0.72)
rvcl vcl_s vcl 1k
cvcl vcl 0 2p
vdetcom detcom_s 0 pwl(0 0 {tsupply} 0.5)
rdetcom detcom_s detcom 1k
cdetcom detcom 0 2p

* CLOCK AND LOGIC RESET
* rst_n is released 2 ns after the first rising clock edge past 90 % of VDD, as from a flop on that edge.
vclk clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 500
vrstn rst_n_s 0 pwl(0 0 {3*tclk+2n} 0 {3*tclk+2n+tedge} {vdd})
rrstn rst_n_s rst_n 1k

* PIXEL PHASES
* Calibration holds RST, SH1, SH2 and RSEL high, and the frame starts at tframe. The next frame's
* reset starts at clock 28, after SH2 has fallen, so that OUT does not rail during the ramp.
vrst rst_s 0 pwl(0 0 {tsupply} {vdd} {tframe+5*tclk} {vdd} {tframe+5*tclk+tedge} 0
+ {tframe+28*tclk+5n} 0 {tframe+28*tclk+5n+tedge} {vdd})
rrst rst_s rst 1k
vfb fb_s 0 pwl(0 0 {tframe+5*tclk+5n} 0 {tframe+5*tclk+5n+tedge} {vdd} {tframe+28*tclk} {vdd} {tframe+28*tclk+tedge} 0)
rfb fb_s fb 1k
vsh1 sh1_s 0 pwl(0 0 {tsupply} {vdd} {tframe+6*tclk} {vdd} {tframe+6*tclk+tedge} 0
+ {tframe+28*tclk+5n} 0 {tframe+28*tclk+5n+tedge} {vdd})
rsh1 sh1_s sh1 1k
vsh2 sh2_s 0 pwl(0 0 {tsupply} {vdd} {tframe} {vdd} {tframe+tedge} 0
+ {tframe+22*tclk} 0 {tframe+22*tclk+tedge} {vdd} {tframe+26*tclk} {vdd} {tframe+26*tclk+tedge} 0)
rsh2 sh2_s sh2 1k
vrsel rsel_s 0 pwl(0 0 {tsupply} {vdd} {tframe} {vdd} {tframe+tedge} 0
+ {tframe+22*tclk} 0 {tframe+22*tclk+tedge} {vdd})
rrsel rsel_s rsel 1k

* RAMP
vramp ramp_s 0 pwl(0 {ramp_low} {tramp} {ramp_low} {tramp_end} {ramp_high})
rramp ramp_s ramp 1k

* CHANNEL AND LOADS
xdut in vref vcl ib_ctia ib_buf ib_col ib_cmp clk rst fb sh1 sh2 rsel ramp col dout cal_done
+ l_dout l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_round l_cal l_done vdd 0 channel
ccol col 0 1p
xldout dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2
xldone cal_done 0 0 vdd vdd done_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) v(rst_n) v(cal_done) v(l_trim5) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0)
+ v(rst) v(fb) v(sh1) v(sh2) v(rsel) v(xdut.xpixel.out) v(xdut.xpixel.x) v(ramp) v(col) v(dout)
+ i(vsup) i(vmctia) i(vmbuf) i(vmcol) i(vmcmp)
tran 2n $&stop_s

* POWER AFTER CALIBRATION
* The logic runs in d_cosim, whose own power is not simulated, so power_uw holds the analog blocks,
* the kit cells of sar_io and the bench bias currents.
meas tran vdd_avg avg v(vdd) from=$&frame_s to=$&ramp_end_s
meas tran supply_a avg i(vsup) from=$&frame_s to=$&ramp_end_s
meas tran ctia_a avg i(vmctia) from=$&frame_s to=$&ramp_end_s
meas tran buf_a avg i(vmbuf) from=$&frame_s to=$&ramp_end_s
meas tran col_a avg i(vmcol) from=$&frame_s to=$&ramp_end_s
meas tran cmp_a avg i(vmcmp) from=$&frame_s to=$&ramp_end_s
let supply_ua = -supply_a*1e6
let bias_ua = (ctia_a+buf_a+col_a+cmp_a)*1e6
let power_uw = vdd_avg*(supply_ua+bias_ua)
print supply_ua bias_ua power_uw

* HELD COLUMN AT THE NEXT RESET
* The column at clock 27, a clock before the next frame's reset, and at clock 32, where the ramp starts
let held_s = frame_s + 27 * clock_s
let next_s = frame_s + 32 * clock_s
meas tran col_held find v(col) at=$&held_s
meas tran col_next find v(col) at=$&next_s
let held_move_mv = 1e3 * (col_next - col_held)
print held_move_mv

* FRAME CONSTANTS FOR THE POST SCRIPT
let clock_ns = clock_s*1e9
let frame_start_us = frame_s*1e6
let ramp_start_us = ramp_s*1e6
let ramp_stop_us = ramp_end_s*1e6
let ramp_step_mv = step_v*1e3
let cds_ideal_v = iph_a*2e-6/12e-15
print clock_ns frame_start_us ramp_start_us ramp_stop_us ramp_step_mv cds_ideal_v

set wr_singlescale
set wr_vecnames
wrdata channel.data v(vdd) v(rst_n) v(cal_done) v(l_trim5) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0)
+ v(rst) v(fb) v(sh1) v(sh2) v(rsel) v(xdut.xpixel.out) v(xdut.xpixel.x) v(ramp) v(col) v(dout)
.endc

.end
