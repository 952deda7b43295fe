drc off
snap internal
load comparator_core
box 0 0 0 0

# DEVICES
# Each group is one well (pv: n-well on VDD, pc: n-well on CS, n: substrate). A device is
# name type w l left gate right, where left and right are the nets of its two diffusion strips.
# A tap is "tap NET". In the resistor group (r) a segment is name type w l bottom - top.
set groups {
    n {
        {tap VSS}
        {xib1 nfet_01v8 1 1 VSS IB IB} {xib2 nfet_01v8 1 1 IB IB VSS}
        {xnt1 nfet_01v8 1 1 VSS IB PB} {xnt2 nfet_01v8 1 1 PB IB VSS}
        {xnt3 nfet_01v8 1 1 VSS IB PB} {xnt4 nfet_01v8 1 1 PB IB VSS}
        {tap VSS}
        {xnu1 nfet_01v8 1 1 VSS IB ITRIM} {xnu2 nfet_01v8 1 1 ITRIM IB VSS}
        {xnu3 nfet_01v8 1 1 VSS IB ITRIM} {xnu4 nfet_01v8 1 1 ITRIM IB VSS}
        {xnu5 nfet_01v8 1 1 VSS IB ITRIM} {xnu6 nfet_01v8 1 1 ITRIM IB VSS}
        {tap VSS}
        {xnu7 nfet_01v8 1 1 VSS IB ITRIM} {xnu8 nfet_01v8 1 1 ITRIM IB VSS}
        {xnu9 nfet_01v8 1 1 VSS IB ITRIM} {xnu10 nfet_01v8 1 1 ITRIM IB VSS}
        {xnu11 nfet_01v8 1 1 VSS IB ITRIM} {xnu12 nfet_01v8 1 1 ITRIM IB VSS}
        {tap VSS}
        {xnu13 nfet_01v8 1 1 VSS IB ITRIM} {xnu14 nfet_01v8 1 1 ITRIM IB VSS}
        {xnu15 nfet_01v8 1 1 VSS IB ITRIM} {xnu16 nfet_01v8 1 1 ITRIM IB VSS}
        {xnu17 nfet_01v8 1 1 VSS IB ITRIM} {xnu18 nfet_01v8 1 1 ITRIM IB VSS}
        {tap VSS}
        {xicn nfet_01v8 0.42 0.15 VSS CAL CALB}
        {xscn nfet_01v8 1 0.15 COL CAL RIN} {xsrn nfet_01v8 1 0.15 RIN CALB RAMP}
        {tap VSS}
    }
    pv {
        {tap VDD}
        {xicp pfet_01v8 0.84 0.15 VDD CAL CALB}
        {xscp pfet_01v8_lvt 1 0.35 COL CALB RIN} {xsrp pfet_01v8_lvt 1 0.35 RIN CAL RAMP}
        {tap VDD}
        {xpb1 pfet_01v8 2 1 VDD PB PB} {xpb2 pfet_01v8 2 1 VDD PB PB}
        {xt1 pfet_01v8 2 1 VDD PB CS} {xt2 pfet_01v8 2 1 VDD PB CS} {xt3 pfet_01v8 2 1 VDD PB CS}
        {xt4 pfet_01v8 2 1 VDD PB CS} {xt5 pfet_01v8 2 1 VDD PB CS}
        {tap VDD}
        {xt6 pfet_01v8 2 1 VDD PB CS} {xt7 pfet_01v8 2 1 VDD PB CS} {xt8 pfet_01v8 2 1 VDD PB CS}
        {xt9 pfet_01v8 2 1 VDD PB CS} {xt10 pfet_01v8 2 1 VDD PB CS}
        {tap VDD}
        {xt11 pfet_01v8 2 1 VDD PB CS} {xt12 pfet_01v8 2 1 VDD PB CS} {xt13 pfet_01v8 2 1 VDD PB CS}
        {xt14 pfet_01v8 2 1 VDD PB CS} {xt15 pfet_01v8 2 1 VDD PB CS}
        {tap VDD}
        {xt16 pfet_01v8 2 1 VDD PB CS} {xt17 pfet_01v8 2 1 VDD PB CS} {xt18 pfet_01v8 2 1 VDD PB CS}
        {xt19 pfet_01v8 2 1 VDD PB CS} {xt20 pfet_01v8 2 1 VDD PB CS}
        {tap VDD}
        {xt21 pfet_01v8 2 1 VDD PB CS} {xt22 pfet_01v8 2 1 VDD PB CS}
        {xt23 pfet_01v8 2 1 VDD PB CS} {xt24 pfet_01v8 2 1 VDD PB CS}
        {tap VDD}
    }
    pc {
        {tap CS}
        {xdc pfet_01v8_lvt 8 1 CS CS CS}
        {xpc1 pfet_01v8_lvt 8 1 CS COL OUTC} {xpr1 pfet_01v8_lvt 8 1 OUTR RIN CS}
        {xpr2 pfet_01v8_lvt 8 1 CS RIN OUTR} {xpc2 pfet_01v8_lvt 8 1 OUTC COL CS}
        {xdr pfet_01v8_lvt 8 1 CS CS CS}
        {tap CS}
    }
    n {
        {tap VSS}
        {xlc1 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr1 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr2 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS}
        {xlc2 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc3 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr3 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR}
        {tap VSS}
        {xlr4 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS} {xlc4 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc5 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS}
        {xlr5 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr6 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS} {xlc6 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC}
        {tap VSS}
        {xlc7 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr7 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr8 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS}
        {xlc8 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc9 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr9 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR}
        {tap VSS}
        {xlr10 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS} {xlc10 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc11 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS}
        {xlr11 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr12 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS} {xlc12 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC}
        {tap VSS}
        {xlc13 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr13 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr14 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS}
        {xlc14 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc15 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr15 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR}
        {tap VSS}
        {xlr16 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS} {xlc16 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc17 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS}
        {xlr17 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr18 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS} {xlc18 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC}
        {tap VSS}
        {xlc19 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr19 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR} {xlr20 nfet_01v8_lvt 2.8 0.7 OUTR CMG VSS}
        {xlc20 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTC} {xlc21 nfet_01v8_lvt 2.8 0.7 OUTC CMG VSS} {xlr21 nfet_01v8_lvt 2.8 0.7 VSS CMG OUTR}
        {tap VSS}
    }
    r {
        {xrc1 res_high_po_0p35 0.35 15 OUTC - RC1} {xrc2 res_high_po_0p35 0.35 15 RC2 - RC1} {xrc3 res_high_po_0p35 0.35 15 RC2 - RC3}
        {xrc4 res_high_po_0p35 0.35 15 RC4 - RC3} {xrc5 res_high_po_0p35 0.35 15 RC4 - RC5} {xrc6 res_high_po_0p35 0.35 15 CMG - RC5}
        {xrr1 res_high_po_0p35 0.35 15 OUTR - RR1} {xrr2 res_high_po_0p35 0.35 15 RR2 - RR1} {xrr3 res_high_po_0p35 0.35 15 RR2 - RR3}
        {xrr4 res_high_po_0p35 0.35 15 RR4 - RR3} {xrr5 res_high_po_0p35 0.35 15 RR4 - RR5} {xrr6 res_high_po_0p35 0.35 15 CMG - RR5}
    }
    n {
        {tap VSS}
        {xbs1n nfet_01v8 0.42 1 SETB SET VSS} {xr1 nfet_01v8 0.42 0.15 SET CLK VSS}
        {xm5 nfet_01v8 2 0.5 SET CLR VSS} {xr3 nfet_01v8 0.42 0.15 PC CLK VSS}
    }
    pv {
        {tap VDD}
        {xbs1p pfet_01v8_lvt 1 0.35 SETB SET VDD} {xm3 pfet_01v8_lvt 2 1 SET CLR PC}
        {xm1 pfet_01v8_lvt 4 1 PC OUTC TS} {xtail pfet_01v8 1 1 VDD CLK TS}
        {xm2 pfet_01v8_lvt 4 1 TS OUTR PR} {xm4 pfet_01v8_lvt 2 1 PR SET CLR}
        {xbr1p pfet_01v8_lvt 1 0.35 VDD CLR CLRB}
        {tap VDD}
    }
    n {
        {xr4 nfet_01v8 0.42 0.15 VSS CLK PR} {xm6 nfet_01v8 2 0.5 VSS SET CLR}
        {xr2 nfet_01v8 0.42 0.15 VSS CLK CLR} {xbr1n nfet_01v8 0.42 1 VSS CLR CLRB}
        {tap VSS}
    }
    pv {
        {tap VDD}
        {xbs2p pfet_01v8 0.84 0.15 VDD SETB SETD} {xbr2p pfet_01v8 0.84 0.15 CLRD CLRB VDD}
        {xq1 pfet_01v8 1 0.15 VDD CLRD Q1} {xq2 pfet_01v8 1 0.15 Q1 DOUTB DOUT}
        {xq6 pfet_01v8 1 0.15 DOUTB DOUT Q2} {xq5 pfet_01v8 1 0.15 Q2 SETD VDD}
        {tap VDD}
    }
    n {
        {tap VSS}
        {xbs2n nfet_01v8 0.42 0.15 SETD SETB VSS} {xbr2n nfet_01v8 0.42 0.15 VSS CLRB CLRD}
        {xq3 nfet_01v8 0.42 0.15 DOUT CLRD VSS} {xq4 nfet_01v8 0.42 0.15 VSS DOUTB DOUT}
        {xq8 nfet_01v8 0.42 0.15 DOUTB DOUT VSS} {xq7 nfet_01v8 0.42 0.15 VSS SETD DOUTB}
        {tap VSS}
    }
}

# TRACKS
# Source and drain nets run on metal 2 tracks above the row, gate nets on tracks below it, one
# track per net, counted outwards from the row. SET, CLR, PC and PR
# lie between tracks that do not reach the latch, so that their couplings stay mirror images.
# OUTC and OUTR take the tracks nearest the row, with empty slots (-) between them, because
# their capacitance sets the preamp's time constant and a coupling between them counts twice.
set upper {OUTC - - - OUTR - VSS VDD PB CS IB ITRIM COL RIN CALB Q1 PC SET CLR PR Q2 RAMP TS SETB CLRB SETD CLRD DOUT DOUTB}
set lower {OUTC - - - OUTR - COL RIN CS PB IB CAL CALB CLK SETB CLRB SETD CLRD DOUT SET CLR DOUTB CMG}
set ports {COL RAMP CLK CAL OUTC OUTR ITRIM IB DOUT DOUTB VDD VSS}
set labels {CS RIN PB CMG}
set gap 0.6
set group_gap 1.6
set pitch 0.6
set resistor_pitch 1.2

# One kit device drawn by the kit's generator, made once for each set of parameters and placed
# as often as needed.
set cells {}
proc kit_cell {type args} {
    global cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type generated {*}$args
        select cell generated
        dict set cells $key [lindex [what -list] 2 0 1]
        delete
    }
    return [dict get $cells $key]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# PLACEMENT
# A device's origin is its gate centre. Its diffusion spans dbot to dtop, and its two metal 1
# strips lie l/2 + 0.145 um either side of the origin.
set origin {}
set terminals {}
set x 0.0
set ytop 0.0
set ybot 0.0
set joins {}
foreach {well members} $groups {
    set x [expr {$x + $group_gap}]
    set left [expr {$x - $gap}]
    set lo 0.0
    set hi 0.0
    foreach member $members {
        if {$well eq "r"} {
            lassign $member name type w l net_bottom - net_top
            set cell [kit_cell $type w $w l $l nx 1 guard 0]
            set x [expr {$x + $resistor_pitch / 2.0}]
            box ${x}um 0 ${x}um 0
            getcell $cell child 0 0
            identify $name
            dict set origin $name $x
            set end [expr {$l / 2.0 + 1.0}]
            foreach net [list $net_bottom $net_top] y [list -$end $end] {
                if {$net in $lower} {
                    lappend terminals [list $net lower $x [expr {$y - 0.9}]]
                } else {
                    dict lappend joins $net [list $x $y]
                }
            }
            set x [expr {$x + $resistor_pitch / 2.0}]
            continue
        }
        if {[lindex $member 0] eq "tap"} {
            set x [expr {$x + 0.085}]
            set type [expr {$well eq "n" ? "psc" : "nsc"}]
            set diff [expr {$well eq "n" ? "psd" : "nsd"}]
            rect $type [expr {$x - 0.085}] -0.5 [expr {$x + 0.085}] 0.5
            rect li [expr {$x - 0.085}] -0.58 [expr {$x + 0.085}] 0.58
            rect $diff [expr {$x - 0.085}] -0.62 [expr {$x + 0.085}] 0.62
            rect mcon [expr {$x - 0.085}] -0.5 [expr {$x + 0.085}] 0.5
            rect metal1 [expr {$x - 0.13}] -0.56 [expr {$x + 0.13}] 0.56
            lappend terminals [list [lindex $member 1] upper $x 0.56]
            set lo [expr {min($lo, -0.8)}]
            set hi [expr {max($hi, 0.8)}]
            set x [expr {$x + 0.085 + $gap}]
            continue
        }
        lassign $member name type w l net_left net_gate net_right
        set p [string match p* $type]
        set half [expr {$l / 2.0 + ($p ? 0.47 : 0.415)}]
        set x [expr {$x + $half}]
        set cell [kit_cell $type w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        box ${x}um 0 ${x}um 0
        getcell $cell child 0 0
        identify $name
        dict set origin $name $x
        set delta [expr {$p ? 0.18 : 0.155}]
        set dbot [expr {-($w / 2.0 - $delta)}]
        set dtop [expr {$w / 2.0 + $delta}]
        set pad [expr {$dbot - ($p ? 0.435 : 0.39)}]
        set strip [expr {$l / 2.0 + 0.145}]
        lappend terminals [list $net_left upper [expr {$x - $strip}] $dtop]
        lappend terminals [list $net_right upper [expr {$x + $strip}] $dtop]
        lappend terminals [list $net_gate lower $x $pad]
        set lo [expr {min($lo, $dbot - 0.5)}]
        set hi [expr {max($hi, $dtop + 0.31)}]
        set ytop [expr {max($ytop, $dtop)}]
        set ybot [expr {min($ybot, $pad)}]
        set x [expr {$x + $half + $gap}]
    }
    if {$well in {pv pc}} {
        rect nwell $left $lo [expr {$x - $gap + 0.3}] $hi
    }
}

# SEGMENT JOINS
# Neighbouring resistor segments join at their heads on metal 1, so each chain is one serpentine.
foreach {net points} $joins {
    if {[llength $points] != 2} {
        error "resistor net $net has [llength $points] heads"
    }
    lassign [lindex $points 0] x1 y1
    lassign [lindex $points 1] x2 y2
    rect metal1 [expr {$x1 - 0.125}] [expr {$y1 - 0.3}] [expr {$x2 + 0.125}] [expr {$y1 + 0.3}]
}

# STUBS
# Each terminal runs straight up or down on metal 1 to its net's track and drops a via there.
set upper_base [expr {$ytop + 0.7}]
set lower_base [expr {$ybot - 0.7}]
set extent {}
foreach terminal $terminals {
    lassign $terminal net side tx ty
    set index [lsearch -exact [set $side] $net]
    if {$index < 0} {
        error "net $net has no $side track"
    }
    if {$side eq "upper"} {
        set y [expr {$upper_base + $pitch * $index}]
        rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.2}] [expr {$tx + 0.13}] [expr {$y + 0.2}]
    } else {
        set y [expr {$lower_base - $pitch * $index}]
        rect metal1 [expr {$tx - 0.13}] [expr {min($y - 0.2, $ty + 0.1)}] [expr {$tx + 0.13}] [expr {max($y + 0.2, $ty + 0.1)}]
    }
    rect via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
    dict lappend extent $side/$net $tx
}

# BYPASS CAPACITORS
# Each output's 30 fF to CMG lies under its own resistor chain, below the deepest gate track. The
# bottom plate rises on metal 3 to the CMG track, and the top plate on metal 4 to the output's track.
set deepest [expr {$lower_base - $pitch * ([llength $lower] - 1)}]
set yc [expr {$deepest - 2.9}]
set ycmg [expr {$lower_base - $pitch * [lsearch -exact $lower CMG]}]
foreach {name net first second} {xcc OUTC xrc3 xrc4 xcr OUTR xrr3 xrr4} {
    set xc [expr {([dict get $origin $first] + [dict get $origin $second]) / 2.0}]
    set cell [kit_cell cap_mim_m3_1 w 3.7 l 3.7]
    box ${xc}um ${yc}um ${xc}um ${yc}um
    getcell $cell child 0 0
    identify $name

    set xb [expr {$xc + 1.5}]
    rect metal3 [expr {$xb - 0.3}] [expr {$yc + 1.5}] [expr {$xb + 0.3}] [expr {$ycmg + 0.3}]
    rect metal2 [expr {$xb - 0.14}] [expr {$ycmg - 0.19}] [expr {$xb + 0.14}] [expr {$ycmg + 0.19}]
    rect via2 [expr {$xb - 0.14}] [expr {$ycmg - 0.14}] [expr {$xb + 0.14}] [expr {$ycmg + 0.14}]
    dict lappend extent lower/CMG $xb

    set xt [expr {$xc - 0.7}]
    set yout [expr {$lower_base - $pitch * [lsearch -exact $lower $net]}]
    rect metal4 [expr {$xt - 0.3}] $yc [expr {$xt + 0.3}] [expr {$yout + 0.3}]
    rect metal3 [expr {$xt - 0.3}] [expr {$yout - 0.3}] [expr {$xt + 0.3}] [expr {$yout + 0.3}]
    rect via3 [expr {$xt - 0.16}] [expr {$yout - 0.16}] [expr {$xt + 0.16}] [expr {$yout + 0.16}]
    rect metal2 [expr {$xt - 0.14}] [expr {$yout - 0.19}] [expr {$xt + 0.14}] [expr {$yout + 0.19}]
    rect via2 [expr {$xt - 0.14}] [expr {$yout - 0.14}] [expr {$xt + 0.14}] [expr {$yout + 0.14}]
    dict lappend extent lower/$net $xt
}

# JOINS
# A net with tracks on both sides joins on metal 3 at its first gate, and SET and CLR at the
# gates of their own inverters, so that the latch stays a mirror image about its tail.
set join_at {SET xbs1n CLR xbr1n}
foreach net $lower {
    if {[dict exists $extent upper/$net] && [dict exists $extent lower/$net]} {
        if {[dict exists $join_at $net]} {
            set xj [dict get $origin [dict get $join_at $net]]
        } else {
            set xj [lindex [dict get $extent lower/$net] 0]
        }
        set y1 [expr {$lower_base - $pitch * [lsearch -exact $lower $net]}]
        set y2 [expr {$upper_base + $pitch * [lsearch -exact $upper $net]}]
        rect metal3 [expr {$xj - 0.2}] [expr {$y1 - 0.2}] [expr {$xj + 0.2}] [expr {$y2 + 0.2}]
        rect via2 [expr {$xj - 0.14}] [expr {$y1 - 0.14}] [expr {$xj + 0.14}] [expr {$y1 + 0.14}]
        rect via2 [expr {$xj - 0.14}] [expr {$y2 - 0.14}] [expr {$xj + 0.14}] [expr {$y2 + 0.14}]
        dict lappend extent upper/$net $xj
    }
}

# TRACKS AND LABELS
foreach side {upper lower} {
    set index 0
    foreach net [set $side] {
        if {$net eq "-"} {
            incr index
            continue
        }
        if {![dict exists $extent $side/$net]} {
            error "the $side track of $net has no terminal"
        }
        set xs [dict get $extent $side/$net]
        set y [expr {$side eq "upper" ? $upper_base + $pitch * $index : $lower_base - $pitch * $index}]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.3, [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        if {$net in $ports || $net in $labels} {
            box ${x1}um [expr {$y - 0.16}]um [expr {$x1 + 0.3}]um [expr {$y + 0.16}]um
            label $net c metal2
            if {$net in $ports} {
                port make
            }
            set ports [lsearch -all -inline -not -exact $ports $net]
            set labels [lsearch -all -inline -not -exact $labels $net]
        }
        incr index
    }
}

select top cell
puts "comparator_core: [box width] x [box height] internal units"
gds write comparator_core.gds
quit -noprompt
