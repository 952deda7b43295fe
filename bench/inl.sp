teapix inl: CDS transfer of the pixel and column over the photocurrent sweep
.include "circuit/pixel.spice"
.include "circuit/column.spice"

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
* The first 0.5 us is also the column reset phase, with RST, SH1, SH2 and RSEL all high. SH2 samples
* for four clocks, from RSEL closing to 2.0 us after SH1 opens, as in the frame.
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
save v(col) v(vdd) v(xpix.out) v(xpix.x) v(xpix.y)

let out_low = 1e3
let out_high = -1e3
let x_low = 1e3
let x_high = -1e3
let y_low = 1e3
let y_high = -1e3
let col_low = 1e3
let col_high = -1e3
let out_start_v = 0

let k = 0
while k < 10
  let photo = k * 0.5e-9
  alter idet dc = $&photo
  tran 1n 3.2u
  meas tran col_reset find v(col) at=0.49u
  meas tran col_frame find v(col) at=3.2u
  meas tran supply find v(vdd) at=0.1u
  if k = 0
    meas tran out_start find v(xpix.out) at=0.55u
    let out_start_v = out_start
  end
  meas tran out_min min v(xpix.out) from=0.52u to=2.6u
  meas tran out_max max v(xpix.out) from=0.52u to=2.6u
  meas tran x_min min v(xpix.x) from=0.61u to=2.6u
  meas tran x_max max v(xpix.x) from=0.61u to=2.6u
  meas tran y_min min v(xpix.y) from=0.61u to=2.6u
  meas tran y_max max v(xpix.y) from=0.61u to=2.6u
  let cds = col_frame - col_reset
  echo "cds_$&k = $&cds"
  let out_low = min(out_low, out_min)
  let out_high = max(out_high, out_max)
  let x_low = min(x_low, x_min)
  let x_high = max(x_high, x_max)
  let y_low = min(y_low, y_min)
  let y_high = max(y_high, y_max)
  let col_low = min(col_low, min(col_reset, col_frame))
  let col_high = max(col_high, col_frame)
  let k = k + 1
end

* WINDOWS
* Bottoms are the 1.7 V, -40 C edges; tops follow the supply from there.
let margin_out_mv = 1e3 * min(out_low - 0.25, supply - 0.20 - out_high)
let margin_x_mv = 1e3 * min(x_low - 0.62, supply - 0.42 - x_high)
let margin_y_mv = 1e3 * min(y_low - 0.62, supply - 0.42 - y_high)
let margin_col_mv = 1e3 * min(col_low - 0.10, supply - 1.05 - col_high)
* OUT 45 ns after FB closes in the dark frame, against VREF
let out_start_mv = 1e3 * (out_start_v - 0.4)
print out_low out_high x_low x_high y_low y_high col_low col_high out_start_mv
print margin_out_mv margin_x_mv margin_y_mv margin_col_mv
.endc
.end
