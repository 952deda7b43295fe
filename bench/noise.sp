teapix noise: @STATE@
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND BIASES
vdd vdd 0 {vdd}
ibctia vdd ib_ctia 1u
rbctia vdd ib_ctia 10meg
ibbuf vdd ib_buf 0.5u
rbbuf vdd ib_buf 10meg
ibcol vdd ib_col 1u
rbcol vdd ib_col 10meg

* REFERENCES
vvref vref_src 0 dc 0.4 ac 0
rvref vref_src vref 1k
cvref vref 0 2p
vvcl vcl_src 0 0.72
rvcl vcl_src vcl 1k
cvcl vcl 0 2p
vdetcom detcom_src 0 0.5
rdetcom detcom_src detcom 1k
cdetcom detcom 0 2p

* DARK DETECTOR
cdet in detcom 40f
rdet in detcom 10g

* DC-ONLY PATH
* IN is held at DC through a huge inductor, open from 1 Hz up, so the loop through Cint works at every
* analysed frequency while OUT sits at the dark level.
lhold in hold 1e15
vhold hold 0 dc 0.5

* HELD BIAS
* The CTIA's current source holds its gate from reset, so its operating point comes from BP through a
* DC-only path, open from 1 Hz up as the switch is while integrating.
lbias @BIAS@ 1e15

* FLOATING HOLD
* An open SH2 leaves HOLD with no DC level, so a DC-only path from Y gives it the level that the sample
* left, and HOLD floats on C2 from 1 Hz up, as it does while the column is read.
lfloat xpix.y xpix.hold 1e15

* PHASES
vrst rst_src 0 dc 0
rrst rst_src rst 1k
vfb fb_src 0 dc {vdd}
rfb fb_src fb 1k
vsh1 sh1_src 0 dc @SH1@
rsh1 sh1_src sh1 1k
vsh2 sh2_src 0 dc @SH2@
rsh2 sh2_src sh2 1k
vrsel rsel_src 0 dc {vdd}
rrsel rsel_src rsel 1k

* PIXEL AND COLUMN
xpix in vref vcl ib_ctia ib_buf rst fb sh1 sh2 rsel col vdd 0 pixel
xcol col ib_col vdd 0 column
ccol col 0 1p

.control
set num_threads=1
set filetype=ascii
let mode = @MODE@

* DARK OPERATING POINT
dc vhold 0.2 0.9 2m
meas dc coarse when v(xpix.out)=@DARK@
let low = coarse - 2m
let high = coarse + 2m
dc vhold $&low $&high 10u
meas dc fine when v(xpix.out)=@DARK@
alter vhold dc = $&fine
op
print v(xpix.out) v(xpix.x) v(xpix.y) v(xpix.hold) v(col)

* GAINS
* A 10 mV step of VCL with every switch closed gives the buffer and follower gains.
if mode = 0
  let x = v(xpix.x)
  let y = v(xpix.y)
  let hold = v(xpix.hold)
  let column = v(col)
  echo "low = $&x $&y $&hold $&column"
  alter vvcl dc = 0.73
  op
  let x = v(xpix.x)
  let y = v(xpix.y)
  let hold = v(xpix.hold)
  let column = v(col)
  echo "high = $&x $&y $&hold $&column"
end

* NOISE
if mode = 1
  noise v(@OUTPUT@) vvref dec 20 1 10g 1
  setplot previous
  write @RAW@
end
.endc
.end
