load pixel -silent
snap internal
drc off

source [file join [file dirname [info script]] helpers.tcl]

# square vias between the upper metals, with their pads
proc via2 {x y} {
    r m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    r m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    r m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    r via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# One kit device with its origin at (x, y), drawn by the kit's generator. It replaces the shared
# place, because the pixel flips its capacitors and places them by their origin.
proc place {type x y args} {
    set orientation 0
    if {[lindex $args 0] == "flipped"} {
        set orientation h
        set args [lrange $args 1 end]
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type generated {*}$args
    select cell generated
    set cell [lindex [what -list] 2 0 1]
    delete
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

# ROWS
# The bottom row holds NMOS devices over the VSS rail, the top row PMOS devices in one n-well and
# NMOS switches beside it, under the VDD rail. Every other terminal reaches a metal1 track of its
# net in the channel between the rows by a metal2 stub.
set rail_vss {0.0 0.6}
set bottom_diff 1.3
set channel_base 6.3
set track_pitch 0.56

# name type w l nf row extra_gap source drain gate
# Fingers alternate source and drain from the left, so even stripes are sources. Devices follow each
# other along their row, with the extra gap (um) added before a device.
set devices {
    xmb0    nfet_01v8     1    2    1 b  0.5  VSS    IB_CTIA IB_CTIA
    xmb1    nfet_01v8     1    2    1 b  0    VSS    BP      IB_CTIA
    xmb2    nfet_01v8     0.5  2    1 b  0    VSS    CP      IB_CTIA
    xmnc    nfet_01v8     0.42 8    1 b  0    VSS    CN      CN
    xm1     nfet_01v8     2    0.5  4 b  0    VSS    NN      IN
    xm2     nfet_01v8     4    0.5  4 b  0    NN     OUT     CN
    xinvc   nfet_01v8     0.42 0.15 1 b  0.5  VSS    FBB     FB
    xmd     nfet_01v8     2    1    2 b  0    VSS    IB_BUF  IB_BUF
    xmt     nfet_01v8     4    1    2 b  0    VSS    TAIL    IB_BUF
    xbm1    nfet_01v8_lvt 2    0.5  4 b  0    TAIL   D1      X
    xbm2    nfet_01v8_lvt 2    0.5  4 b  0    TAIL   Y       Y
    xinvs   nfet_01v8     0.42 0.15 1 b  0    VSS    SH2B    SH2
    xbs     nfet_01v8     0.42 0.15 1 t  0    BP     BPS     RST
    xm4     pfet_01v8     4    1    4 t  1.0  VDD    NP      BPS
    xmp0    pfet_01v8     2    1    2 t  0    VDD    BP      BP
    xmp1    pfet_01v8     2    1    1 t  0    VDD    CN      BP
    xmpc    pfet_01v8     0.42 3    1 t  0    VDD    CP      CP
    xm3     pfet_01v8     4    0.5  4 t  0    NP     OUT     CP
    xfbp    pfet_01v8_lvt 2    0.35 2 t  0    OUT    P       FBB
    xinvcp  pfet_01v8     0.84 0.15 1 t  0    VDD    FBB     FB
    xbm3    pfet_01v8_lvt 2    1    1 t  0.45 VDD    D1      D1
    xbm4    pfet_01v8_lvt 2    1    1 t  0    VDD    Y       D1
    xsh2p   pfet_01v8_lvt 2    0.35 1 t  0    Y      HOLD    SH2B
    xinvsp  pfet_01v8     0.84 0.15 1 t  0    VDD    SH2B    SH2
    xsf     nfet_01v8_lvt 2.5  0.5  4 t  1.6  SFS    VDD     HOLD
    xpre    nfet_01v8     0.42 0.15 1 t  0    VREF   P       RST
    xaz     nfet_01v8     0.42 0.15 1 t  0    IN     OUT     RST
    xfbn    nfet_01v8_lvt 2    0.15 1 t  0    OUT    P       FB
    xsh1    nfet_01v8_lvt 0.42 0.15 1 t  0    VCL    X       SH1
    xsh2n   nfet_01v8_lvt 1    0.15 1 t  0    Y      HOLD    SH2
    xrsel   nfet_01v8     1    0.15 1 t  0    SFS    COL     RSEL
}

# Tracks from the bottom of the channel up. Nets on one track must not overlap. Where a top-row stub
# passes a bottom-row stub, its net's track lies above the other's. BPS, the held gate of xm4, is the
# topmost track and spans only xbs and xm4, so that no moving net runs beside it. HOLD shares the top
# track, so that its stubs from the top row stay short and no stub of X, Y or OUT runs beside them.
# IN has no track. Its two tracks are left empty so that the channel keeps its height.
set tracks {
    {BP} {CN} {COL} {} {IB_BUF} {IB_CTIA} {} {NN} {RSEL} {TAIL} {VCL} {CP} {SH2B} {Y} {SH2} {NP}
    {P} {X} {RST} {VREF} {OUT} {SH1} {FB} {FBB} {D1} {SFS} {BPS HOLD}
}
set index 0
foreach group $tracks {
    foreach net $group { set track_y($net) [expr {$channel_base + $index * $track_pitch}] }
    incr index
}
set top_diff [grid [expr {$channel_base + ($index - 1) * $track_pitch + 5.1}]]

# DEVICES
# Gate fingers are joined by a metal1 bar on their contacts, on the channel side. A diode joins its
# drain stripes to that bar. A terminal on the row's rail runs its stripe into the rail. IN, the
# integrator's virtual ground, takes no stub: each of its terminals is lifted to metal4 by a via stack.
set stubs {}
set lifted {}
array set last_stripe {b 0.0 t 0.0}
set pmos_left 1e9
set pmos_right -1e9
set nwell_bottom 1e9
foreach {name type w l nf row first source drain gate} $devices {
    set pitch [expr {$l + 0.29}]
    set first [expr {$last_stripe($row) + 1.1 + $first}]
    set origin_x [expr {$first + $nf * $pitch / 2.0}]
    set pmos [string match pfet* $type]
    if {$row == "b"} {
        set origin_y [expr {$bottom_diff + $w / 2.0 + 0.155}]
        set stripe_low $bottom_diff
        set stripe_high [expr {$bottom_diff + $w}]
        set bar_low [expr {$stripe_high + 0.16}]
        set bar_high [expr {$stripe_high + 0.39}]
        set via_y [expr {$stripe_high - 0.2}]
        place $type $origin_x $origin_y w $w l $l nf $nf topc 1 botc 0 guard 0
    } else {
        set offset [expr {$pmos ? 0.18 : 0.155}]
        set gap [expr {$pmos ? 0.205 : 0.16}]
        set origin_y [expr {$top_diff - $w / 2.0 - $offset}]
        set stripe_high $top_diff
        set stripe_low [expr {$top_diff - $w}]
        set bar_high [expr {$stripe_low - $gap}]
        set bar_low [expr {$bar_high - 0.23}]
        set via_y [expr {$stripe_low + 0.2}]
        place $type $origin_x $origin_y w $w l $l nf $nf topc 0 botc 1 guard 0
    }
    if {$pmos} {
        set pmos_left [expr {min($pmos_left, $first - 0.9)}]
        set pmos_right [expr {max($pmos_right, $first + $nf * $pitch + 0.9)}]
        set nwell_bottom [expr {min($nwell_bottom, $stripe_low - 0.5)}]
    }

    # source and drain stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        if {($row == "b" && $net == "VSS")} {
            r m1 [expr {$x - 0.115}] [lindex $rail_vss 0] [expr {$x + 0.115}] [expr {$stripe_low + 0.1}]
        } elseif {($row == "t" && $net == "VDD")} {
            r m1 [expr {$x - 0.115}] [expr {$stripe_high - 0.1}] [expr {$x + 0.115}] [expr {$top_diff + 1.3}]
        } elseif {$net == "IN"} {
            via1 $x $via_y
            lappend lifted [list $x $via_y]
        } else {
            via1 $x $via_y
            lappend stubs [list $net $x $via_y]
        }
        if {$gate == $drain && $k % 2 == 1} {
            if {$row == "b"} {
                r m1 [expr {$x - 0.115}] [expr {$stripe_high - 0.1}] [expr {$x + 0.115}] [expr {$bar_low + 0.05}]
            } else {
                r m1 [expr {$x - 0.115}] [expr {$bar_high - 0.05}] [expr {$x + 0.115}] [expr {$stripe_low + 0.1}]
            }
        }
    }

    # gate bar
    set gate_x [expr {$first - 0.56}]
    set pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    r m1 [expr {$gate_x - 0.13}] $bar_low [expr {max($first + ($nf - 0.5) * $pitch + $pad, $first + $nf * $pitch + 0.115)}] $bar_high
    if {$gate == "IN"} {
        # IN is lifted from the middle of the bar, away from the stubs at either end
        set x [expr {$first + $nf / 2 * $pitch}]
        set y [expr {($bar_low + $bar_high) / 2.0}]
        r m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        r m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend lifted [list $x [expr {($bar_low + $bar_high) / 2.0}]]
    } elseif {$gate != $drain} {
        via1 $gate_x [expr {($bar_low + $bar_high) / 2.0}]
        lappend stubs [list $gate $gate_x [expr {($bar_low + $bar_high) / 2.0}]]
    }
    set last_stripe($row) [expr {$first + $nf * $pitch}]
    if {$name == "xpre"} { set split [expr {$first - 0.9}] }
}
set width [expr {max($last_stripe(b), $last_stripe(t)) + 1.1}]

# STUB AND TRACK CHECKS
# The channel is drawn from the tables above. Two stubs that would touch, or a stub that would cross
# a via of another net, stop the script.
proc span {stub} {
    global track_y
    lassign $stub net x y
    return [list [expr {min($y, $track_y($net)) - 0.18}] [expr {max($y, $track_y($net)) + 0.18}]]
}
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set a [lindex $stubs $i]
        set b [lindex $stubs $j]
        if {[lindex $a 0] == [lindex $b 0]} { continue }
        if {abs([lindex $a 1] - [lindex $b 1]) >= 0.41} { continue }
        lassign [span $a] a_low a_high
        lassign [span $b] b_low b_high
        if {$a_low < $b_high + 0.14 && $b_low < $a_high + 0.14} {
            error "stubs of [lindex $a 0] and [lindex $b 0] touch near x = [lindex $a 1]"
        }
    }
}
foreach stub $stubs {
    lassign $stub net x y
    lappend members($net) $x
}
foreach group $tracks {
    set spans {}
    foreach net $group {
        if {![info exists members($net)]} { continue }
        set low [expr {[tcl::mathfunc::min {*}$members($net)] - 0.18}]
        set high [expr {[tcl::mathfunc::max {*}$members($net)] + 0.18}]
        foreach other $spans {
            if {$low < [lindex $other 1] + 0.3 && [lindex $other 0] < $high + 0.3} { error "nets on one track overlap: $group" }
        }
        lappend spans [list $low $high]
        set track_span($net) [list $low $high]
    }
}

# CHANNEL
# Stubs of one net that land close together on their track share one via.
foreach stub $stubs {
    lassign $stub net x y
    set ty $track_y($net)
    r m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
}
foreach net [array names members] {
    set xs [lsort -real $members($net)]
    set start [lindex $xs 0]
    set end $start
    foreach x [lrange $xs 1 end] {
        if {$x - $end < 0.5} { set end $x; continue }
        via1 $start $track_y($net)
        r via1 [expr {$start - 0.13}] [expr {$track_y($net) - 0.13}] [expr {$end + 0.13}] [expr {$track_y($net) + 0.13}]
        r m2 [expr {$start - 0.13}] [expr {$track_y($net) - 0.18}] [expr {$end + 0.13}] [expr {$track_y($net) + 0.18}]
        r m1 [expr {$start - 0.13}] [expr {$track_y($net) - 0.18}] [expr {$end + 0.13}] [expr {$track_y($net) + 0.18}]
        set start $x
        set end $x
    }
    via1 $start $track_y($net)
    r via1 [expr {$start - 0.13}] [expr {$track_y($net) - 0.13}] [expr {$end + 0.13}] [expr {$track_y($net) + 0.13}]
    r m2 [expr {$start - 0.13}] [expr {$track_y($net) - 0.18}] [expr {$end + 0.13}] [expr {$track_y($net) + 0.18}]
    r m1 [expr {$start - 0.13}] [expr {$track_y($net) - 0.18}] [expr {$end + 0.13}] [expr {$track_y($net) + 0.18}]
}
foreach net [array names track_span] {
    lassign $track_span($net) low high
    r m1 $low [expr {$track_y($net) - 0.13}] $high [expr {$track_y($net) + 0.13}]
}

# RAILS AND TAPS
# One substrate tap row under the VSS rail, one n-well tap row under the VDD rail.
r m1 -0.9 [lindex $rail_vss 0] $width [lindex $rail_vss 1]
r psd 0.3 0.1 [expr {$width - 0.3}] 0.5
r li 0.4 0.13 [expr {$width - 0.4}] 0.47
r psc 0.5 0.215 [expr {$width - 0.5}] 0.385
r mcon 0.6 0.215 [expr {$width - 0.6}] 0.385

# The top switches take their substrate tap from a VSS strip beside the VDD rail, strapped down the
# right edge to the VSS rail.
set vdd_low [expr {$top_diff + 0.7}]
r m1 0 $vdd_low [expr {$split - 0.3}] [expr {$vdd_low + 0.6}]
r m1 [expr {$split + 0.3}] $vdd_low $width [expr {$vdd_low + 0.6}]
r m1 [expr {$width - 0.6}] 0 $width [expr {$vdd_low + 0.6}]
r psd [expr {$split + 0.6}] [expr {$vdd_low + 0.1}] [expr {$width - 0.9}] [expr {$vdd_low + 0.5}]
r li [expr {$split + 0.7}] [expr {$vdd_low + 0.13}] [expr {$width - 1.0}] [expr {$vdd_low + 0.47}]
r psc [expr {$split + 0.8}] [expr {$vdd_low + 0.215}] [expr {$width - 1.1}] [expr {$vdd_low + 0.385}]
r mcon [expr {$split + 0.9}] [expr {$vdd_low + 0.215}] [expr {$width - 1.2}] [expr {$vdd_low + 0.385}]

# xbs, alone at the left end of the top row, takes its tap from a strap down the left edge.
r m1 -0.9 0 -0.3 [expr {$vdd_low + 0.6}]
r psd -0.85 [expr {$top_diff - 0.9}] -0.35 [expr {$top_diff - 0.1}]
r li -0.82 [expr {$top_diff - 0.87}] -0.38 [expr {$top_diff - 0.13}]
r psc -0.75 [expr {$top_diff - 0.8}] -0.45 [expr {$top_diff - 0.2}]
r mcon -0.75 [expr {$top_diff - 0.8}] -0.45 [expr {$top_diff - 0.2}]
r nwell $pmos_left $nwell_bottom $pmos_right [expr {$vdd_low + 0.9}]
r nsd [expr {$pmos_left + 0.4}] [expr {$vdd_low + 0.1}] [expr {$pmos_right - 0.4}] [expr {$vdd_low + 0.5}]
r li [expr {$pmos_left + 0.5}] [expr {$vdd_low + 0.13}] [expr {$pmos_right - 0.5}] [expr {$vdd_low + 0.47}]
r nsc [expr {$pmos_left + 0.6}] [expr {$vdd_low + 0.215}] [expr {$pmos_right - 0.6}] [expr {$vdd_low + 0.385}]
r mcon [expr {$pmos_left + 0.7}] [expr {$vdd_low + 0.215}] [expr {$pmos_right - 0.7}] [expr {$vdd_low + 0.385}]
puts "PIXEL width $width height [expr {$vdd_low + 0.9}]"

# CAPACITORS
# CL under C1 and C2 under Catt share metal4, the top plate of the lower MIM and the bottom plate of
# the upper one, so each pair is stacked on a net they share (OUT, VSS). The upper capacitor is
# mirrored to keep its plate contact on the far side from the lower one's, and the lower one's plate
# contact is moved out to 1.6 um so that it clears the upper MIM by 1.34 um. Plates reach their tracks
# by via stacks outside the MIM areas, each in a gap of the channel's stubs.
proc drop {net x} {
    global track_y track_span
    set y $track_y($net)
    via1 $x $y
    via2 $x $y
    lassign $track_span($net) low high
    r m1 [expr {min($x - 0.13, $low)}] [expr {$y - 0.13}] [expr {max($x + 0.13, $high)}] [expr {$y + 0.13}]
}
proc drop_vss {x} {
    via1 $x 0.3
    via2 $x 0.3
}

# C2 and Catt
set x2 18.0
set y2 12.5
place cap_mim_m3_1 $x2 $y2 w 3.6 l 13.3 end_spacing 1.6
place cap_mim_m3_2 [expr {$x2 - 2.275}] $y2 flipped w 3.6 l 14
r m4 12.4 0.0 13.1 [expr {$y2 - 7.0}]
via3 12.75 0.3
drop_vss 12.75
# HOLD rises from the plate to the top track in the gap between the stubs of xmp1 and xmpc, beside
# the narrowed join of X. VSS metal4 covers the plate's margin, where it would see Catt's top plate.
r m3 18.1 [expr {$y2 + 6.5}] 18.7 [expr {$track_y(HOLD) + 0.3}]
drop HOLD 18.4
r m4 19.0 [expr {$y2 - 6.65}] 20.03 [expr {$y2 + 7.8}]

# A VSS wall of metal3 and metal4 between the plate and the riser of X, hung from that cover
r m4 19.0 [expr {$y2 + 7.2}] 21.95 [expr {$y2 + 7.8}]
r m4 21.35 [expr {$y2 + 1.0}] 21.95 [expr {$y2 + 7.8}]
r m3 21.35 [expr {$y2 + 1.0}] 21.95 [expr {$y2 + 6.4}]
via3 21.65 [expr {$y2 + 1.5}]
via3 21.65 [expr {$y2 + 5.9}]

# CL and C1
set x1 30.0
set y1 13.5
place cap_mim_m3_1 $x1 $y1 w 3.6 l 13.3 end_spacing 1.6
place cap_mim_m3_2 [expr {$x1 - 2.275}] $y1 flipped w 3.6 l 13.3
via3 24.4 $track_y(OUT)
drop OUT 24.4
r m3 31.6 0.0 32.4 [expr {$y1 - 6.5}]
drop_vss 32.0

# X joins the two upper plates above the stacks, clear of the held bias at the left
r m5 15.35 19.0 16.95 26.2
r m5 27.35 19.0 30.79 26.2
r m5 15.35 24.6 30.79 26.2
via4 22.7 25.4
via3 22.7 25.4
r m3 22.4 $track_y(X) 23.0 25.7
drop X 22.7

# Cint
# Mirrored, so that its top plate faces the IN riser and its bottom plate P drops to its track at the
# far side.
set x3 39.5
set y3 15.5
place cap_mim_m3_1 $x3 $y3 flipped w 2.3 l 2.3
drop P 37.2

# IN ROUTE AND SHIELD
# IN runs on metal4 from the lifted gate of xm1 along the VSS rail, and up beside Cint to the lifted
# source of xaz, over a VSS floor of metal3 and between VSS walls of metal4, so that no channel net,
# HOLD least of all, sees IN. 1 fF from HOLD to IN carries about 3 % of a frame into the next.
foreach point $lifted {
    lassign $point x y
    via2 $x $y
    via3 $x $y
}
lassign [lindex [lsort -real -index 0 $lifted] 0] gate_x gate_y
lassign [lindex [lsort -real -index 0 $lifted] end] riser_x riser_y
set route_y 1.2
r m4 [expr {$gate_x - 0.3}] [expr {$route_y - 0.3}] [expr {$gate_x + 0.3}] [expr {$gate_y + 0.3}]
r m4 [expr {$gate_x - 0.3}] [expr {$route_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$route_y + 0.3}]
r m4 [expr {$riser_x - 0.3}] [expr {$route_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$riser_y + 0.3}]
r m4 [expr {$x3 + 1.0}] [expr {$y3 - 0.3}] $riser_x [expr {$y3 + 0.3}]

# floor
set wall_top [expr {$riser_y - 1.0}]
r m3 [expr {$gate_x - 1.0}] 0.0 [expr {$riser_x + 1.8}] [expr {$gate_y - 0.6}]
r m3 [expr {$gate_x + 0.6}] 0.0 [expr {$riser_x + 1.8}] [expr {$route_y + 1.8}]
r m3 [expr {$riser_x - 1.6}] 0.0 [expr {$riser_x + 1.8}] [expr {$riser_y - 0.7}]
drop_vss [expr {$riser_x + 1.2}]

# walls, each tied to the floor at both ends
set wall_low [expr {$route_y + 0.6}]
r m4 [expr {$gate_x + 0.6}] $wall_low [expr {$riser_x - 0.6}] [expr {$wall_low + 0.6}]
via3 [expr {$gate_x + 0.9}] [expr {$wall_low + 0.3}]
r m4 [expr {$riser_x - 1.2}] $wall_low [expr {$riser_x - 0.6}] [expr {$y3 - 0.9}]
r m4 [expr {$riser_x - 1.2}] [expr {$y3 + 0.9}] [expr {$riser_x - 0.6}] $wall_top
r m4 [expr {$riser_x + 0.6}] 0.0 [expr {$riser_x + 1.2}] $wall_top
foreach x [list [expr {$riser_x - 0.9}] [expr {$riser_x + 0.9}]] {
    foreach y [list [expr {$wall_low + 0.3}] [expr {$y3 - 1.2}] [expr {$y3 + 1.2}] [expr {$wall_top - 0.3}]] {
        via3 $x $y
    }
}

# PORTS
pin IN metal4 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
foreach net {VREF VCL IB_CTIA IB_BUF RST FB SH1 SH2 RSEL COL} {
    set x [lindex $track_span($net) 0]
    pin $net metal1 [expr {$x + 0.05}] [expr {$track_y($net) - 0.1}] [expr {$x + 0.25}] [expr {$track_y($net) + 0.1}]
}
pin VDD metal1 0.1 [expr {$vdd_low + 0.2}] 0.5 [expr {$vdd_low + 0.4}]
pin VSS metal1 0.1 0.2 0.5 0.4

select top cell
gds write pixel
quit -noprompt
