teapix ctia: CTIA loop gain while integrating and in reset, and the feedback switch resistance

* SUPPLY AND BIASES
vdd vdd 0 {vdd}
ibctia vdd ib_ctia 1u
rbctia vdd ib_ctia 10meg
ibbuf vdd ib_buf 0.5u
rbbuf vdd ib_buf 10meg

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
* Static levels, integrating by default. The control block changes them.
vrst rst_src 0 dc 0
rrst rst_src rst 1k
vfb fb_src 0 dc {vdd}
rfb fb_src fb 1k
vsh1 sh1_src 0 dc 0
rsh1 sh1_src sh1 1k

* CTIA AND ITS PIXEL LOAD
xdut in out vref rst fb ib_ctia vdd 0 ctia
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1
xc1 x out sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1
xcatt x 0 sky130_fd_pr__cap_mim_m3_2 w=3.6 l=14 mf=1
xsh1 x sh1 vcl 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf x y ib_buf vdd 0 buffer
xc2 y 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=13.3 mf=1

* HELD BIAS
* With RST low the current source's gate holds its sample. A DC-only path from BP keeps the operating
* point of the held gate and is open at the loop frequencies.
lbias xdut.bp xdut.bps 1e15

* DC-ONLY FEEDBACK
* OUT sits at IN plus vhold at DC and the inductor is open at the loop frequencies.
lhold out hold 1g
vhold hold in dc 0

* TEST CURRENTS
* Unit currents into IN and into OUT, one at a time, give the two-port matrix of the closed loop.
itest_in 0 in dc 0 ac 0
itest_out 0 out dc 0 ac 0

* FEEDBACK SWITCH RESISTANCE
* A second CTIA in reset with FB closed. OUT is forced, VREF sits 10 mV above it, and the
* current through PRE and FB with the drop across FB gives the resistance of FB.
ibsw vdd ib_sw 1u
rbsw vdd ib_sw 10meg
vforce force 0 dc 0.4
rforce force out_sw 100
vdrop vref_sw force dc 10m
vrst_sw rst_sw_src 0 dc {vdd}
rrst_sw rst_sw_src rst_sw 1k
vfb_sw fb_sw_src 0 dc {vdd}
rfb_sw fb_sw_src fb_sw 1k
xsw in_sw out_sw vref_sw rst_sw fb_sw ib_sw vdd 0 ctia

.control
set num_threads=1
save v(vdd) v(in) v(out) v(xsw.p) v(out_sw) i(vdrop)
compose target values 0.45 0.85 1.3
let supply = 0
let trip = 0
let offset = 0
let z11 = 0
let z21 = 0
let z12 = 0
let z22 = 0
let pm_deg = 180
let pm_reset = 0
let fb_kohm_max = 0
let state = 0
let count = 0
let k = 0

op
let supply = v(vdd)
let trip = v(in)

* LOOP GAIN
* The feedback is internal to the CTIA, so the loop is not broken. The return ratio of the
* amplifier's forward transadmittance comes from the closed-loop two-port at IN and OUT:
* the non-reciprocal part of Y is the amplifier, the reciprocal rest is the network around it.
let state = 0
while state < 3
  let count = 3
  if state = 2
    let count = 1
  end
  let k = 0
  while k < count
    if state = 2
      alter vrst dc = $&supply
      alter vfb dc = 0
      alter vsh1 dc = $&supply
      alter vhold dc = 0
      set tag = reset
    else
      alter vrst dc = 0
      alter vfb dc = $&supply
      let offset = target[k] - trip
      alter vhold dc = $&offset
      set level = "045"
      if k = 1
        set level = "085"
      end
      if k = 2
        set level = "130"
      end
      if state = 0
        alter vsh1 dc = 0
        set switch = _open
      else
        alter vsh1 dc = $&supply
        set switch = _closed
      end
      set tag = "$level$switch"
    end
    op
    let op_in_{$tag} = v(in)
    let op_out_{$tag} = v(out)
    print op_in_{$tag} op_out_{$tag}
    alter itest_in ac = 1
    alter itest_out ac = 0
    ac dec 40 10k 10g
    let z11 = v(in)
    let z21 = v(out)
    alter itest_in ac = 0
    alter itest_out ac = 1
    ac dec 40 10k 10g
    let z12 = v(in)
    let z22 = v(out)
    let det = z11 * z22 - z12 * z21
    let y11 = z22 / det
    let y12 = -z12 / det
    let y21 = -z21 / det
    let y22 = z11 / det
    let forward = y21 - y12
    let zp12 = -y12 / (y11 * y22 - y12 * y12)
    let loop_gain = forward * zp12
    let loop_mag = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac f_cross when loop_mag=1 fall=1
    meas ac phase_cross find loop_phase at=f_cross
    let pm_{$tag} = 180 + phase_cross
    let f_mhz_{$tag} = f_cross / 1e6
    print pm_{$tag} f_mhz_{$tag}
    if state = 2
      let pm_reset = 180 + phase_cross
    else
      let pm_deg = min(pm_deg, 180 + phase_cross)
    end
    let k = k + 1
  end
  let state = state + 1
end
print pm_deg pm_reset

* FEEDBACK SWITCH
dc vforce 0.4 1.4 0.02
let fb_ohm = (v(xsw.p) - v(out_sw)) / abs(i(vdrop))
meas dc fb_max max fb_ohm
let fb_kohm_max = fb_max / 1e3
print fb_kohm_max
.endc
.end
