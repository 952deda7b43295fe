teapix trim: the trim array alone, code steps into two held loads and the bias at power-up

* SUPPLY
vsup vdd 0 pwl(0 0 300n {vdd})

* TRIM BIAS
* The preamp's sink: nine times IB from eighteen 1 um x 1 um NMOS units, mirrored from two. IB
* rises with the supply, as an on-chip bias does.
bib vdd ib i = 1u * v(vdd) / {vdd}
xib1 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu1 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu2 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu3 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu4 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu5 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu6 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu7 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu8 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu9 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu10 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu11 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu12 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu13 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu14 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu15 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu16 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu17 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu18 itrim ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOADS
* Both load nodes are held at the preamp's output level through 1 kOhm. Each source reads the
* current that the array pushes into its node.
bload load 0 v = 0.45 * v(vdd) / {vdd}
voutc load loadc 0
voutr load loadr 0
rloadc loadc outc 1k
rloadr loadr outr 1k
coutc outc 0 20f
coutr outr 0 20f

* CODE
* After the power-up at code 0 the code counts from 0 to 63, one code each 200 ns, and then
* the rounding unit turns on at code 0. Each bit follows the supply through 1 kOhm with 1 ns edges.
.param tstart=3u tcode=200n tedge=1n
vb0 c0 0 pulse(0 1 {tstart+tcode} {tedge} {tedge} {tcode-tedge} {2*tcode})
vb1 c1 0 pulse(0 1 {tstart+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vb2 c2 0 pulse(0 1 {tstart+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vb3 c3 0 pulse(0 1 {tstart+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vb4 c4 0 pulse(0 1 {tstart+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vb5 c5 0 pulse(0 1 {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vbr cr 0 pwl(0 0 {tstart+64*tcode} 0 {tstart+64*tcode+tedge} 1)
bt5 t5 0 v = v(vdd) * v(c5)
bt4 t4 0 v = v(vdd) * v(c4)
bt3 t3 0 v = v(vdd) * v(c3)
bt2 t2 0 v = v(vdd) * v(c2)
bt1 t1 0 v = v(vdd) * v(c1)
bt0 t0 0 v = v(vdd) * v(c0)
btr tr 0 v = v(vdd) * v(cr)
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rtr tr round 1k

xtrim outc outr itrim trim5 trim4 trim3 trim2 trim1 trim0 round vdd 0 trim_dac

* Gear integration: with the trapezoidal rule the load sources' currents rang for hundreds of
* nanoseconds after each code step and read as a step error of 0.1 LSB.
.option method=gear
.control
set num_threads=1
save i(voutc) i(voutr) v(itrim)
tran 1n 16u 0 5n

* POWER-UP
* The settling time is taken when the current into OUTR, all 63 units at code 0, last leaves
* 1 % of its final value.
let code0 = -i(voutr)
meas tran final find code0 at=2.99u
let error = abs(code0 / final - 1)
meas tran settle when error=0.01 fall=last to=2.99u
let settle_ns = 1e9 * settle

* CODE STEPS
* diff is the current into OUTC less the current into OUTR, taken at the end of each code.
* A source's current flows from its node into the bench, so each sign is turned.
let current = i(voutr) - i(voutc)
let diff = vector(64)
let code = 0
while code < 64
  let sample_time = 3u + (code + 0.95) * 200n
  meas tran sampled find current at=$&sample_time
  let diff[code] = sampled
  let code = code + 1
end
meas tran diff_round find current at=15.99u
* the transfer by code, for the datasheet's plot
echo $&diff > trim_transfer.txt

let lsb = (diff[63] - diff[0]) / 63
let steps = diff[1,63] - diff[0,62]
let dnl = steps / lsb - 1
let lsb_na = 1e9 * lsb
let unit_na = 0.5 * lsb_na
let dnl_lsb = vecmax(abs(dnl))
let dnl_mid_lsb = dnl[31]
let round_lsb = (diff_round - diff[0]) / lsb
print lsb_na unit_na dnl_lsb dnl_mid_lsb round_lsb settle_ns
.endc
.end
