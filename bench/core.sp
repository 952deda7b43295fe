teapix comparator core: decisions 3 mV either side of the column at two levels

.include "circuit/trim_dac.spice"

.param tclk=100n tedge=1.5n tsupply=300n

* SUPPLY AND BIAS
* The bias current comes up with the supply, as an on-chip bias would.
vsup vsupply 0 pwl(0 0 {tsupply} {vdd})
rsup vsupply vdd 2
cdec vdd 0 20p
icmp vdd ib pwl(0 0 {tsupply} 1u)
rcmp vdd ib 10meg

* CLOCK
* The clock stays high from 1.9 us, with the latch in reset, for the common-mode step below.
vclk clk_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
bclk clk_s 0 v = time < 1.9u ? v(clk_p) : v(vsupply)
rclk clk_s clk 500

* COLUMN AND RAMP
* The column steps from 0.25 V to 0.55 V at clock 14, whose decision is not judged. The ramp
* sits 3 mV below or above it from clock 10 on, a new level 2 ns before each rising edge.
vcol col_s 0 pwl(0 0 {tsupply} 0.25 1398n 0.25 1399n 0.55)
rcol col_s col 1k
ccol col 0 1p
vramp ramp_s 0 pwl(0 0 {tsupply} 0.2 998n 0.2 999n 0.247 1098n 0.247 1099n 0.253 1198n 0.253 1199n 0.247 1298n 0.247 1299n 0.253 1398n 0.253 1399n 0.547 1498n 0.547 1499n 0.547 1598n 0.547 1599n 0.553 1698n 0.553 1699n 0.547 1798n 0.547 1799n 0.553 1898n 0.553)
rramp ramp_s ramp 1k
cramp ramp 0 1p

* TRIM AT MID-CODE WITH THE ROUNDING UNIT, CAL OPEN
vcal cal 0 0
vt5 trim5 0 pwl(0 0 {tsupply} {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vround round 0 pwl(0 0 {tsupply} {vdd})

* CORE AND ITS LOADS
xdut col ramp clk cal outc outr itrim ib dout doutb vdd 0 comparator_core
xtrim outc outr itrim trim5 trim4 trim3 trim2 trim1 trim0 round vdd 0 trim_dac
xldout dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2
xldoutb doutb 0 0 vdd vdd doutb_load sky130_fd_sc_hd__inv_1

* COMMON-MODE STEP
* 0.5 uA leaves each output at 2 us. The loads, the outputs and the resistors to CMG form a
* feedback loop. The common mode dips and recovers, and its rebound past the final level, as a
* share of the dip, shows the loop's phase margin (about 14 % for 53 degrees).
icmc outc 0 pwl(0 0 2u 0 2.002u 0.5u)
icmr outr 0 pwl(0 0 2u 0 2.002u 0.5u)

.control
set num_threads=1
save v(dout) v(vdd) v(outc) v(outr)
tran 1n 2.4u
meas tran vdd_end find v(vdd) at=1.85u
let vhalf = vdd_end/2
meas tran dout10 find v(dout) at=1095n
meas tran dout11 find v(dout) at=1195n
meas tran dout12 find v(dout) at=1295n
meas tran dout13 find v(dout) at=1395n
meas tran dout15 find v(dout) at=1595n
meas tran dout16 find v(dout) at=1695n
meas tran dout17 find v(dout) at=1795n
meas tran dout18 find v(dout) at=1895n
let wrong = (dout10 lt vhalf) + (dout11 gt vhalf) + (dout12 lt vhalf) + (dout13 gt vhalf) + (dout15 lt vhalf) + (dout16 gt vhalf) + (dout17 lt vhalf) + (dout18 gt vhalf)
print wrong
let vcm = (v(outc) + v(outr))/2
meas tran cm_final find vcm at=2.4u
meas tran cm_lowest min vcm from=2u to=2.4u
meas tran t_lowest min_at vcm from=2u to=2.4u
meas tran cm_highest max vcm from=$&t_lowest to=2.4u
let cm_rebound_pct = 100*(cm_highest - cm_final)/(cm_final - cm_lowest)
print cm_rebound_pct
.endc

.end
