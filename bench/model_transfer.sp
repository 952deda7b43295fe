teapix model: DC transfers of the buffer (X to Y) and the follower (HOLD to COL)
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
vvcl vcl_src 0 0.72
rvcl vcl_src vcl 1k
vdetcom detcom_src 0 0.5
rdetcom detcom_src detcom 1k

* DETECTOR
cdet in detcom 40f
rdet in detcom 10g

* PHASES
* The reset state with every switch closed: X follows VCL through SH1, HOLD follows Y through SH2,
* and the row is selected, so sweeping VCL gives both transfers.
vrst rst 0 {vdd}
vfb fb 0 0
vsh1 sh1 0 {vdd}
vsh2 sh2 0 {vdd}
vrsel rsel 0 {vdd}

* PIXEL AND COLUMN
xpix in vref vcl ib_ctia ib_buf rst fb sh1 sh2 rsel col vdd 0 pixel
xcol col ib_col vdd 0 column
ccol col 0 1p

.control
set num_threads=1
op
echo "op_x = $&v(xpix.x)"
dc vvcl @START@ @STOP@ @STEP@
set wr_singlescale
set wr_vecnames
wrdata transfer.data v(xpix.x) v(xpix.y) v(xpix.hold) v(col)
.endc
.end
