drc off
snap internal
load comparator_core
box 0 0 0 0

# DEVICES
# Each group is one well (pv: n-well on VDD, pc: n-well on CS, n: substrate). A device is
# name type w l left gate right, where left and right are the nets of its two diffusion strips.
# A tap is "tap NET".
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
        {xlc1 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xxc1 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS} {xxr1 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS}
        {xlr1 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xlr2 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xxr2 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS}
        {tap VSS}
        {xxc2 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS} {xlc2 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xlc3 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS}
        {xxc3 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS} {xxr3 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xlr3 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS}
        {tap VSS}
        {xlr4 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xxr4 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xxc4 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS}
        {xlc4 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xlc5 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xxc5 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS}
        {tap VSS}
        {xxr5 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xlr5 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xlc6 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS}
        {xlr6 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xlr7 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xxr6 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS}
        {tap VSS}
        {xxc6 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS} {xlc7 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xlc8 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS}
        {xxc7 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS} {xxr7 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xlr8 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS}
        {tap VSS}
        {xlr9 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xxr8 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xxc8 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS}
        {xlc9 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xlc10 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS} {xxc9 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS}
        {tap VSS}
        {xxr9 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xlr10 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS} {xlr11 nfet_01v8_lvt 1.4 0.35 OUTR OUTR VSS}
        {xxr10 nfet_01v8_lvt 1.4 0.35 OUTR OUTC VSS} {xxc10 nfet_01v8_lvt 1.4 0.35 OUTC OUTR VSS} {xlc11 nfet_01v8_lvt 1.4 0.35 OUTC OUTC VSS}
        {tap VSS}
    }
    n {
        {tap VSS}
        {xbs1n nfet_01v8 0.42 1 SETB SET VSS} {xr1 nfet_01v8 0.42 0.15 SET CLK VSS}
        {xm5 nfet_01v8 2 0.5 SET CLR VSS} {xr3 nfet_01v8 0.42 0.15 PC CLK VSS}
    }
    pv {
        {tap VDD}
        {xbs1p pfet_01v8_lvt 1 0.35 SETB SET VDD} {xm3 pfet_01v8_lvt 2 1 SET CLR PC}
        {xm1 pfet_01v8_lvt 4 1 PC OUTC TS} {xtail pfet_01v8 4 0.15 VDD CLK TS}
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
set lower {OUTC - - - OUTR - COL RIN CS PB IB CAL CALB CLK SETB CLRB SETD CLRD DOUT SET CLR DOUTB}
set ports {COL RAMP CLK CAL OUTC OUTR ITRIM IB DOUT DOUTB VDD VSS}
set labels {CS RIN PB}
set gap 0.6
set group_gap 1.6
set pitch 0.6

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# PLACEMENT
# A device's origin is its gate centre. Its diffusion spans dbot to dtop, and its two metal 1
# strips lie l/2 + 0.145 um either side of the origin.
set cells {}
set origin {}
set terminals {}
set x 0.0
set ytop 0.0
set ybot 0.0
foreach {well members} $groups {
    set x [expr {$x + $group_gap}]
    set left [expr {$x - $gap}]
    set lo 0.0
    set hi 0.0
    foreach member $members {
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
        set key $type/$w/$l
        if {![dict exists $cells $key]} {
            box 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__$type generated w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
            select cell generated
            dict set cells $key [lindex [lindex [lindex [what -list] 2] 0] 1]
            delete
        }
        box ${x}um 0 ${x}um 0
        getcell [dict get $cells $key] child 0 0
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
    if {$well ne "n"} {
        rect nwell $left $lo [expr {$x - $gap + 0.3}] $hi
    }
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
        rect metal1 [expr {$tx - 0.13}] [expr {$y - 0.2}] [expr {$tx + 0.13}] [expr {$ty + 0.1}]
    }
    rect via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
    dict lappend extent $side/$net $tx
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
