teapix model: CTIA gain, OUT's start, OUT to X coupling and the dark steps from short pixel frames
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
vvref vref_src 0 0.4
rvref vref_src vref 1k
cvref vref 0 2p
vvcl vcl_src 0 0.72
rvcl vcl_src vcl 1k
cvcl vcl 0 2p
vdetcom detcom_src 0 0.5
rdetcom detcom_src detcom 1k
cdetcom detcom 0 2p

* DETECTOR
idet in detcom dc 0
cdet in detcom 40f
rdet in detcom 10g

* PHASES
* The inl bench's frame: reset to 0.5 us, FB 5 ns later, SH1 open from 0.6 us, SH2 closed with RSEL
* from 2.2 us and falling 2.0 us after SH1.
vrst rst_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rrst rst_src rst 1k
vfb fb_src 0 pwl(0 0 0.505u 0 0.506u {vdd})
rfb fb_src fb 1k
vsh1 sh1_src 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
rsh1 sh1_src sh1 1k
vsh2 sh2_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.2u 0 2.201u {vdd} 2.6u {vdd} 2.601u 0)
rsh2 sh2_src sh2 1k
vrsel rsel_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.2u 0 2.201u {vdd})
rrsel rsel_src rsel 1k

* PIXEL AND COLUMN
xpix in vref vcl ib_ctia ib_buf rst fb sh1 sh2 rsel col vdd 0 pixel
xcol col ib_col vdd 0 column
ccol col 0 1p

.control
set num_threads=1
save v(vref) v(vcl) v(xpix.out) v(xpix.x) v(xpix.y) v(xpix.hold) v(col)

* FRAMES
* The dark frame, then three currents that are not sweep points. Each frame prints its node levels at
* SH1 opening (0.6 us), just before SH2 opens (2.599 us) and where the column is read (3.2 us).
let currents = vector(4)
let currents[0] = 0
let currents[1] = @LOW@
let currents[2] = @MIDDLE@
let currents[3] = @HIGH@
let k = 0
while k < 4
  let photo = currents[k]
  alter idet dc = $&photo
  tran 1n 3.2u
  meas tran vref_open find v(vref) at=0.6u
  meas tran vcl_open find v(vcl) at=0.6u
  meas tran out_open find v(xpix.out) at=0.6u
  meas tran x_open find v(xpix.x) at=0.6u
  meas tran out_sample find v(xpix.out) at=2.599u
  meas tran x_sample find v(xpix.x) at=2.599u
  meas tran y_sample find v(xpix.y) at=2.599u
  meas tran hold_read find v(xpix.hold) at=3.2u
  meas tran col_read find v(col) at=3.2u
  echo "frame_$&k = $&photo $&vref_open $&vcl_open $&out_open $&x_open $&out_sample $&x_sample $&y_sample $&hold_read $&col_read"
  let k = k + 1
end
.endc
.end
