teapix noise: OUT's level and the column's conversion gain in a dark frame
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
save v(xpix.out) v(col)
let dark_cds = 0

* DARK FRAME
tran 1n 3.2u
meas tran dark_out find v(xpix.out) at=2.59u
meas tran reset find v(col) at=0.49u
meas tran frame find v(col) at=3.2u
let dark_cds = frame - reset
echo "dark_out = $&dark_out"

* A SMALL SIGNAL
* 0.1 nA over the 2.0 us between the samples, about 1250 electrons, gives the slope at the dark end.
alter idet dc = 0.1n
tran 1n 3.2u
meas tran reset find v(col) at=0.49u
meas tran frame find v(col) at=3.2u
let signal_cds = frame - reset
let volts_per_electron = (signal_cds - dark_cds) / (0.1e-9 * 2.0e-6 / 1.602176634e-19)
echo "volts_per_electron = $&volts_per_electron"
.endc
.end
