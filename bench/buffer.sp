teapix buffer: CDS buffer loop gain with SH2 and C2, and the SH2 settling error

* SUPPLY AND BIASES
vdd vdd 0 {vdd}
ibbuf vdd ib_buf 0.5u
rbbuf vdd ib_buf 10meg
ibcol vdd ib_col 1u
rbcol vdd ib_col 10meg

* INPUT
* X is a capacitive node in the pixel, here behind 1 kOhm with C1 and Catt.
vin x_src 0 dc 0.62 ac 1 pulse(0.62 0.62 1u 2n 2n 10u 20u)
rin x_src x 1k
xc1 x 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1
xcatt x 0 sky130_fd_pr__cap_mim_m3_2 w=3.6 l=14 mf=1

* PHASES
vsh2 sh2_src 0 dc {vdd}
rsh2 sh2_src sh2 1k
vrsel rsel_src 0 dc {vdd} pwl(0 0 1u 0)
rrsel rsel_src rsel 1k

* BUFFER AND ITS PIXEL LOAD
xdut x y ib_buf vdd 0 buffer
xsh2n hold sh2 y 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh2p hold sh2b y vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn sh2b sh2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp sh2b sh2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2 hold 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1
xsf vdd hold sfs 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsel col rsel sfs 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol col ib_col vdd 0 column
ccol col 0 1p

.control
set num_threads=1
save v(vdd) v(x) v(y) v(hold)
compose level values 0.62 0.84 1.06 1.28
let supply = 0
let pm_deg = 180
let error = 0
let k = 0
let start = 0
let run = 0
let selected = 0
let dc_level = 0
let pm_level = 0
let f_mhz = 0
let sampled = 0
let settled = 0

op
let supply = v(vdd)

* LOOP GAIN
* OUT is tied to the inverting input inside the buffer, so the loop is not broken. With a
* differential pair the gain from either input is the same, and T = H / (1 - H) follows
* from the closed-loop gain H of the follower. RSEL is closed in the reset phase and open
* while SH2 samples in the frame, so both loads are run.
while selected < 2
  if selected = 0
    alter vrsel dc = 0
  else
    alter vrsel dc = $&supply
  end
  let k = 0
  while k < 4
    let dc_level = level[k]
    alter vin dc = $&dc_level
    ac dec 40 10k 10g
    let h = v(y) / v(x)
    let loop_gain = h / (1 - h)
    let loop_mag = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac f_cross when loop_mag=1 fall=1
    meas ac phase_cross find loop_phase at=f_cross
    let pm_level = 180 + phase_cross
    let f_mhz = f_cross / 1e6
    print selected dc_level pm_level f_mhz
    let pm_deg = min(pm_deg, pm_level)
    let k = k + 1
  end
  let selected = selected + 1
end
print pm_deg

* SH2 SETTLING
* C2 starts at one end of the X range while the buffer follows the new level, then SH2
* closes for the 400 ns of the frame. RSEL closes with it, as in the frame, so the buffer
* also restores the charge that the follower takes from C2. A second, 1 us sample gives the
* settled level.
alter @vrsel[pwl] = [ 0 0 2u 0 2.001u $&supply 3.5u $&supply ]
alter @vsh2[pwl] = [ 0 0 0.5u 0 0.501u $&supply 1.5u $&supply 1.501u 0 2u 0 2.001u $&supply 2.4u $&supply 2.401u 0 2.5u 0 2.501u $&supply 3.5u $&supply ]
let run = 0
while run < 8
  let k = run - 4 * floor(run / 4)
  let dc_level = level[k]
  let start = level[0]
  if run > 3
    let start = level[3]
  end
  alter @vin[pulse] = [ $&start $&dc_level 1.5u 2n 2n 10u 20u ]
  tran 1n 3.5u
  meas tran sampled find v(hold) at=2.399u
  meas tran settled find v(hold) at=3.499u
  let error = max(error, abs(sampled - settled))
  let run = run + 1
end
let sh2_settle_mv = 1e3 * error
print sh2_settle_mv
.endc
.end
