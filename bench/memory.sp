teapix memory: the column after a frame that follows a different frame, against the same frame after a like one
.include "circuit/pixel.spice"
.include "circuit/column.spice"

.param tclk=100n tedge=1n
.param period={28*tclk}
.param iph_full=4.5n
.csparam full_a={iph_full}
.csparam change_s={period+10n}
.csparam stop_s={period+32*tclk}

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
* The control block sets each pair's two photocurrents. The light changes just after the second
* frame's reset has begun.
idet in detcom pwl(0 0 {period+10n} 0 {period+10n+tedge} 0)
cdet in detcom 40f
rdet in detcom 10g

* PHASES
* The first frame starts from the column reset phase, as in the inl bench. The second frame's reset
* starts at clock 28 of the first, as in the channel, and so does the reset after it. In each frame
* RSEL and SH2 close at clock 22, and SH2 opens at clock 26, 20 clocks after SH1, so C2 keeps the
* first frame until the second frame's sample. The column is read at clock 32 of the second frame.
vrst rst_src 0 pwl(0 {vdd} {5*tclk} {vdd} {5*tclk+tedge} 0
+ {period+5n} 0 {period+5n+tedge} {vdd} {period+5*tclk} {vdd} {period+5*tclk+tedge} 0
+ {2*period+5n} 0 {2*period+5n+tedge} {vdd})
rrst rst_src rst 1k
vfb fb_src 0 pwl(0 0 {5*tclk+5n} 0 {5*tclk+5n+tedge} {vdd} {period} {vdd} {period+tedge} 0
+ {period+5*tclk+5n} 0 {period+5*tclk+5n+tedge} {vdd} {2*period} {vdd} {2*period+tedge} 0)
rfb fb_src fb 1k
vsh1 sh1_src 0 pwl(0 {vdd} {6*tclk} {vdd} {6*tclk+tedge} 0
+ {period+5n} 0 {period+5n+tedge} {vdd} {period+6*tclk} {vdd} {period+6*tclk+tedge} 0
+ {2*period+5n} 0 {2*period+5n+tedge} {vdd})
rsh1 sh1_src sh1 1k
vsh2 sh2_src 0 pwl(0 {vdd} {5*tclk} {vdd} {5*tclk+tedge} 0 {22*tclk} 0 {22*tclk+tedge} {vdd} {26*tclk} {vdd} {26*tclk+tedge} 0
+ {period+22*tclk} 0 {period+22*tclk+tedge} {vdd} {period+26*tclk} {vdd} {period+26*tclk+tedge} 0)
rsh2 sh2_src sh2 1k
vrsel rsel_src 0 pwl(0 {vdd} {5*tclk} {vdd} {5*tclk+tedge} 0 {22*tclk} 0 {22*tclk+tedge} {vdd}
+ {period} {vdd} {period+tedge} 0 {period+22*tclk} 0 {period+22*tclk+tedge} {vdd})
rrsel rsel_src rsel 1k

* PIXEL AND COLUMN
xpix in vref vcl ib_ctia ib_buf rst fb sh1 sh2 rsel col vdd 0 pixel
xcol col ib_col vdd 0 column
ccol col 0 1p

.control
set num_threads=1
save v(col)

* PAIRS
* Photocurrents of the first and second frame: dark after full scale, dark after dark, full scale
* after dark, full scale after full scale.
let full = full_a
let first = vector(4) * 0
let second = vector(4) * 0
let first[0] = full
let second[2] = full
let first[3] = full
let second[3] = full
let cds = vector(4) * 0
let change = change_s
let ramp = change_s + 1e-9

let k = 0
while k < 4
  let before = first[k]
  let after = second[k]
  alter @idet[pwl] = [ 0 $&before $&change $&before $&ramp $&after ]
  tran 0.25n $&stop_s
  meas tran col_reset find v(col) at=0.49u
  meas tran col_frame find v(col) at=$&stop_s
  let cds[k] = col_frame - col_reset
  let cds_mv = 1e3 * cds[k]
  echo "cds_$&k = $&cds_mv mV"
  let k = k + 1
end

let memory_dark_mv = 1e3 * (cds[0] - cds[1])
let memory_full_mv = 1e3 * (cds[2] - cds[3])
let memory_mv = max(abs(memory_dark_mv), abs(memory_full_mv))
print memory_dark_mv memory_full_mv memory_mv
.endc
.end
