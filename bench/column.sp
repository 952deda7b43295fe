teapix column: the column source's sink current at the bottom and top of the column window

.param tsupply=300n tedge=1.5n

* SUPPLY AND BIAS
* The bias current comes up with the supply, as an on-chip bias would.
vsup vsupply 0 pwl(0 0 {tsupply} {vdd})
rsup vsupply vdd 2
cdec vdd 0 20p
icol vdd ib pwl(0 0 {tsupply} 1u)
rcol vdd ib 10meg

* COLUMN
* The column is held at the window's top, 0.65 V, and then at its bottom, 0.10 V, through 1 kOhm
* with its 1 pF. vsense reads the current that the block sinks. The 2 mV across the resistor
* leaves the column just under each level, which errs on the safe side at the bottom.
vcol col_s 0 pwl(0 0 {tsupply} 0.65 1.5u 0.65 {1.5u+tedge} 0.10)
rcol_s col_s col 1k
ccol col 0 1p
vsense col col_dut 0

xdut col_dut ib vdd 0 column

.control
set num_threads=1
save v(col) v(ib) i(vsense)
tran 1n 3u
meas tran top_a avg i(vsense) from=1.3u to=1.5u
meas tran bottom_a avg i(vsense) from=2.8u to=3u
meas tran col_top_v avg v(col) from=1.3u to=1.5u
meas tran col_bottom_v avg v(col) from=2.8u to=3u
meas tran ib_v avg v(ib) from=2.8u to=3u
let sink_top_ua = top_a*1e6
let sink_bottom_ua = bottom_a*1e6
let droop_pct = 100*(1 - bottom_a/top_a)
print col_top_v col_bottom_v ib_v sink_top_ua sink_bottom_ua droop_pct
.endc

.end
