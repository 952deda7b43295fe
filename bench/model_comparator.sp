teapix model: the comparator's input-referred offset, trim weights and rounding unit at rest
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuit/comparator.spice"

* SUPPLY AND BIAS
* IB_CMP is fed as the offset bench feeds it, 1 uA with 10 megohms from the bias supply.
vdd vdd 0 {vdd}
icmp vdd ib_cmp 1u
rcmp vdd ib_cmp 10meg

* INPUTS
* The column and the ramp come from the bench through 1 kOhm. CLK is held high, so the latch rests
* in reset and the preamp's outputs OUTC and OUTR carry the decision.
vcol col_s 0 0.2
rcol col_s col 1k
vramp ramp_s 0 0.2
rramp ramp_s ramp 1k
vclk clk 0 {vdd}
vcal cal 0 0

* FORCED CODE
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vround round 0 0

* COMPARATOR
xcmp col ramp clk cal trim5 trim4 trim3 trim2 trim1 trim0 round ib_cmp dout doutb vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CASES@
.endc
.end
