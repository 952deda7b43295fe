teapix sar_io: delays of the logic interface between cal_sar and the comparator

.include "circuit/comparator.spice"
.include "circuit/comparator_core.spice"
.include "circuit/preamp.spice"
.include "circuit/latch.spice"
.include "circuit/trim_dac.spice"

.param tclk=100n tedge=1.5n tsupply=300n tlogic=0.2n

* SUPPLY AND BIAS
* The comparator's bias current comes up with the supply, as an on-chip bias would.
vsup vsupply 0 pwl(0 0 {tsupply} {vdd})
rsup vsupply vdd 2
cdec vdd 0 20p
icmp vdd ib pwl(0 0 {tsupply} 1u)
rcmp vdd ib 10meg

* CLOCK
vclk clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 500

* COLUMN AND RAMP
* The ramp sits 60 mV above the column and then below it, a new level 2 ns before each rising
* edge from clock 6 on, so that the latch's complement DOUTB toggles after each falling edge
* whatever the trim code.
vcol col_s 0 pwl(0 0 {tsupply} 0.3)
rcol col_s col 1k
ccol col 0 1p
vramp ramp_s 0 pwl(0 0 {tsupply} 0.36 598n 0.36 599n 0.24 698n 0.24 699n 0.36 798n 0.36 799n 0.24
+ 898n 0.24 899n 0.36 998n 0.36 999n 0.24)
rramp ramp_s ramp 1k
cramp ramp 0 1p

* LOGIC OUTPUTS
* cal_sar's flops drive the interface through kit buffers, 2 ns after each rising edge. The trim
* bits and the rounding unit rise together at clock 7 and fall together at clock 9, the worst
* case for the supply. CAL rises at clock 11 and falls at clock 13, when CAL_DONE rises.
.param tup={7*tclk+2n} tdown={9*tclk+2n} tcal={11*tclk+2n} tend={13*tclk+2n}
vlt lt_s 0 pwl(0 0 {tsupply} 0 {tup} 0 {tup+tlogic} {vdd} {tdown} {vdd} {tdown+tlogic} 0)
vlc lc_s 0 pwl(0 0 {tcal} 0 {tcal+tlogic} {vdd} {tend} {vdd} {tend+tlogic} 0)
vld ld_s 0 pwl(0 0 {tend} 0 {tend+tlogic} {vdd})
xft5 lt_s 0 0 vdd vdd l_trim5 sky130_fd_sc_hd__buf_1
xft4 lt_s 0 0 vdd vdd l_trim4 sky130_fd_sc_hd__buf_1
xft3 lt_s 0 0 vdd vdd l_trim3 sky130_fd_sc_hd__buf_1
xft2 lt_s 0 0 vdd vdd l_trim2 sky130_fd_sc_hd__buf_1
xft1 lt_s 0 0 vdd vdd l_trim1 sky130_fd_sc_hd__buf_1
xft0 lt_s 0 0 vdd vdd l_trim0 sky130_fd_sc_hd__buf_1
xftr lt_s 0 0 vdd vdd l_round sky130_fd_sc_hd__buf_1
xfc lc_s 0 0 vdd vdd l_cal sky130_fd_sc_hd__buf_1
xfd ld_s 0 0 vdd vdd l_done sky130_fd_sc_hd__buf_1

* INTERFACE BETWEEN THE COMPARATOR AND THE LOGIC
* The comparator is its schematic here. The channel and offset benches load the interface with
* the drawn comparator.
xcomparator col ramp clk cal trim5 trim4 trim3 trim2 trim1 trim0 round ib dout doutb vdd 0 comparator
xdut doutb l_dout l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_round l_cal l_done
+ trim5 trim4 trim3 trim2 trim1 trim0 round cal cal_done vdd 0 sar_io
xldout l_dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__buf_1
xldone cal_done 0 0 vdd vdd done_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) v(doutb) v(l_dout) v(l_trim5) v(l_trim4) v(l_trim3) v(l_trim2) v(l_trim1) v(l_trim0) v(l_round)
+ v(l_cal) v(l_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(round) v(cal) v(cal_done)
tran 0.2n 1.4u
meas tran vdd_end find v(vdd) at=0.55u
let half = vdd_end/2

* Each path's delay from its input's mid-supply crossing to its output's, on both edges.
let delay_ns = 0
foreach net trim5 trim4 trim3 trim2 trim1 trim0 round cal
  meas tran rise_$net trig v(l_$net) val=$&half rise=1 targ v($net) val=$&half rise=1
  meas tran fall_$net trig v(l_$net) val=$&half fall=1 targ v($net) val=$&half fall=1
  let delay_ns = max(delay_ns, 1e9*max(rise_$net, fall_$net))
end
meas tran rise_done trig v(l_done) val=$&half rise=1 targ v(cal_done) val=$&half rise=1
let delay_ns = max(delay_ns, 1e9*rise_done)

* The inverter's output falls as DOUTB rises.
meas tran rise_dout trig v(doutb) val=$&half rise=1 td=0.6u targ v(l_dout) val=$&half fall=1 td=0.6u
meas tran fall_dout trig v(doutb) val=$&half fall=1 td=0.6u targ v(l_dout) val=$&half rise=1 td=0.6u
let delay_ns = max(delay_ns, 1e9*max(rise_dout, fall_dout))
let dout_ns = 1e9*max(rise_dout, fall_dout)
let trim5_ns = 1e9*max(rise_trim5, fall_trim5)
let cal_ns = 1e9*max(rise_cal, fall_cal)
print dout_ns trim5_ns cal_ns delay_ns
.endc

.end
