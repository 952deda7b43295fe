teapix vref: CDS output against a CTIA reference shift of -20 mV and +20 mV
.include "circuit/pixel.spice"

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
* A mid-scale 2.0 nA keeps OUT, X and the column clear of their window edges at every
* reference and corner, so the figure shows the reference alone. The settling left from the
* preset, the largest term, does not depend on the photocurrent.
idet in detcom dc 2n
cdet in detcom 40f
rdet in detcom 10g

* PHASES
* The first 0.5 us is also the column reset phase, with RST, SH1, SH2 and RSEL all high.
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
save v(col)

compose reference values 0.40 0.38 0.42
let cds = vector(3)
let k = 0
while k < 3
  let level = reference[k]
  alter vvref dc = $&level
  * A 1 ns step leaves errors of up to 1.2 mV in the difference on the drawn pixel, against
  * 0.27 mV converged at 0.25 ns and 0.1 ns.
  tran 0.25n 3.2u
  meas tran col_reset find v(col) at=0.49u
  meas tran col_frame find v(col) at=3.2u
  let cds[k] = col_frame - col_reset
  let k = k + 1
end

let cds_nominal = cds[0]
let cds_low = cds[1]
let cds_high = cds[2]
let shift_mv = 1e3 * max(abs(cds_low - cds_nominal), abs(cds_high - cds_nominal))
print cds_nominal cds_low cds_high shift_mv
.endc
.end
