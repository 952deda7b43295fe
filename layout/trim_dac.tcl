load trim_dac -silent
snap internal
drc off

source [file join [file dirname [info script]] helpers.tcl]

# ARRAY
# Two columns of PMOS current sources face a channel of bit lines (metal2). Each device has its
# outer contact on VDD and its inner contact on its bit line, except the diodes and dummies, whose
# inner contact is tied to their own gate. The right column sits half a row higher, so that the
# drain stubs of a row never meet in the channel. Rows from the bottom: the rounding unit beside a
# dummy, 32 rows of units and one row of dummies. Above them 8 rows hold four diodes each, the
# inner two with their sources on a VDD strip in the middle.
set unit_l 16
set diode_l 4
set pitch 1.4
set half [expr {$pitch / 2.0}]
set array_base 17.7
set pmos_y 14.6

# The bit lines reach the outputs through PMOS cascode switches, so their wiring never loads the
# preamp and needs no idle twin.
set vdd_left {0.0 0.5}
set itrim_left 1.1
set outer_left 2.04

set line_order {D5 D4 D3 D2 D1 D0 DR}
set index 0
foreach net $line_order {
    set bit_x($net) [expr {$outer_left + $unit_l + 1.26 + 0.5 * $index}]
    incr index
}

set outer_right [expr {$bit_x(DR) + 1.32 + $unit_l}]
set itrim_right [expr {$outer_right + 0.68}]
set vdd_right [list [expr {$outer_right + 1.28}] [expr {$outer_right + 1.78}]]
set well_right [expr {$outer_right + 2.13}]

# Units in the 64 places of the unit rows, in pairs that mirror through the array's centre, so
# that each bit's centroid is the centre. Pair p goes to bit 5 when p is even, to bit 4 when p is
# 1 modulo 4, to bit 3 when 3 modulo 8, to bit 2 when 7 modulo 16 and to bit 1 at 15. Pair 31
# holds bit 0 and a dummy: the rounding unit sits at the bottom edge, next to the switches, so that
# its line, which hangs on OUTR only while the search runs, stays short.
for {set p 0} {$p < 32} {incr p} {
    set row [expr {$p / 2}]
    set column [expr {$p % 2}]
    if {$p % 2 == 0} {
        set nets {D5 D5}
    } elseif {$p % 4 == 1} {
        set nets {D4 D4}
    } elseif {$p % 8 == 3} {
        set nets {D3 D3}
    } elseif {$p % 16 == 7} {
        set nets {D2 D2}
    } elseif {$p == 15} {
        set nets {D1 D1}
    } else {
        set nets {D0 dummy}
    }
    set slot([expr {1 + $row}],$column) [list unit [lindex $nets 0]]
    set slot([expr {32 - $row}],[expr {1 - $column}]) [list unit [lindex $nets 1]]
}
set slot(0,0) {unit DR}
set slot(0,1) {unit dummy}
foreach column {0 1} { set slot(33,$column) {unit dummy} }

for {set row 0} {$row < 34} {incr row} {
    foreach column {0 1} {
        lassign $slot($row,$column) kind net
        set l [expr {$kind == "unit" ? $unit_l : $diode_l}]
        set y [expr {$array_base + $row * $pitch + $column * $half}]
        if {$column == 0} {
            set centre [expr {$outer_left + 0.26 + $l / 2.0}]
            set outer_x [expr {$centre - $l / 2.0 - 0.145}]
            set inner_x [expr {$centre + $l / 2.0 + 0.145}]
            set side -1
        } else {
            set centre [expr {$outer_right - 0.26 - $l / 2.0}]
            set outer_x [expr {$centre + $l / 2.0 + 0.145}]
            set inner_x [expr {$centre - $l / 2.0 - 0.145}]
            set side 1
        }
        place pfet_01v8 $centre $y w 0.42 l $l nf 1 topc 1 botc 0

        # outer contact to the VDD strip
        set strip [expr {$column == 0 ? [lindex $vdd_left 0] : [lindex $vdd_right 1]}]
        r m1 [expr {min($strip, $outer_x)}] [expr {$y - 0.31}] [expr {max($strip, $outer_x)}] [expr {$y - 0.05}]

        # gate to ITRIM, or to VDD for a dummy
        set itrim [expr {$column == 0 ? $itrim_left : $itrim_right}]
        set gate_end [expr {$centre - $side * ($l / 2.0 - 0.1)}]
        if {$net == "dummy"} {
            set gate_start $strip
        } else {
            set gate_start $itrim
            via1 $itrim [expr {$y + 0.35}]
        }
        r m1 [expr {min($gate_start, $gate_end)}] [expr {$y + 0.235}] [expr {max($gate_start, $gate_end)}] [expr {$y + 0.465}]

        # inner contact to its bit line, or tied to the gate
        if {$kind == "diode" || $net == "dummy"} {
            r m1 [expr {$inner_x - 0.115}] [expr {$y - 0.39}] [expr {$inner_x + 0.115}] [expr {$y + 0.465}]
            set tie [expr {$centre - $side * ($l / 2.0 - 0.2)}]
            r m1 [expr {min($inner_x, $tie)}] [expr {$y + 0.235}] [expr {max($inner_x, $tie)}] [expr {$y + 0.465}]
        } else {
            set line $bit_x($net)
            r m1 [expr {min($inner_x, $line)}] [expr {$y - 0.31}] [expr {max($inner_x, $line)}] [expr {$y - 0.05}]
            via1 $line [expr {$y - 0.18}]
            set line_top($net) [expr {$y + 0.02}]
        }
    }
}

# DIODES
set middle [expr {($bit_x(D5) + $bit_x(DR)) / 2.0}]
set diode_rows 8
for {set row 34} {$row < 34 + $diode_rows} {incr row} {
    foreach column {0 1} {
        set y [expr {$array_base + $row * $pitch + $column * $half}]
        set side [expr {$column == 0 ? -1 : 1}]
        set strip [expr {$column == 0 ? [lindex $vdd_left 0] : [lindex $vdd_right 1]}]
        set itrim [expr {$column == 0 ? $itrim_left : $itrim_right}]

        # outer diode, source on the side strip
        set outer_edge [expr {$column == 0 ? $outer_left : $outer_right}]
        set centre [expr {$outer_edge - $side * (0.26 + $diode_l / 2.0)}]
        set outer_x [expr {$centre + $side * ($diode_l / 2.0 + 0.145)}]
        set outer_tie [expr {$centre - $side * ($diode_l / 2.0 + 0.145)}]
        place pfet_01v8 $centre $y w 0.42 l $diode_l nf 1 topc 1 botc 0
        r m1 [expr {min($strip, $outer_x)}] [expr {$y - 0.31}] [expr {max($strip, $outer_x)}] [expr {$y - 0.05}]
        via1 $itrim [expr {$y + 0.35}]
        set gate_end [expr {$centre - $side * ($diode_l / 2.0 - 0.1)}]
        r m1 [expr {min($itrim, $gate_end)}] [expr {$y + 0.235}] [expr {max($itrim, $gate_end)}] [expr {$y + 0.465}]
        r m1 [expr {$outer_tie - 0.115}] [expr {$y - 0.39}] [expr {$outer_tie + 0.115}] [expr {$y + 0.465}]
        r m1 [expr {min($gate_end, $outer_tie)}] [expr {$y + 0.235}] [expr {max($gate_end, $outer_tie)}] [expr {$y + 0.465}]

        # inner diode, source on the middle strip, gate and drain joined to the outer diode's
        set centre [expr {$middle + $side * (0.55 + $diode_l / 2.0 + 0.26)}]
        set source_x [expr {$centre - $side * ($diode_l / 2.0 + 0.145)}]
        set inner_tie [expr {$centre + $side * ($diode_l / 2.0 + 0.145)}]
        place pfet_01v8 $centre $y w 0.42 l $diode_l nf 1 topc 1 botc 0
        r m1 [expr {min($middle, $source_x)}] [expr {$y - 0.31}] [expr {max($middle, $source_x)}] [expr {$y - 0.05}]
        r m1 [expr {$inner_tie - 0.115}] [expr {$y - 0.39}] [expr {$inner_tie + 0.115}] [expr {$y + 0.465}]
        set gate_near [expr {$centre + $side * ($diode_l / 2.0 - 0.1)}]
        r m1 [expr {min($outer_tie, $gate_near)}] [expr {$y + 0.235}] [expr {max($outer_tie, $gate_near)}] [expr {$y + 0.465}]
    }
}
set array_top [expr {$array_base + (33 + $diode_rows) * $pitch + $half}]
set diode_base [expr {$array_base + 34 * $pitch - 0.7}]

# strips, ITRIM lines and bit lines
foreach strip [list $vdd_left $vdd_right] {
    lassign $strip x1 x2
    r m1 $x1 [expr {$pmos_y + 1.0}] $x2 [expr {$array_top + 1.5}]
    r nsd [expr {$x1 + 0.05}] [expr {$array_base - 1.0}] [expr {$x2 - 0.05}] [expr {$array_top + 0.4}]
    r li [expr {$x1 + 0.08}] [expr {$array_base - 0.95}] [expr {$x2 - 0.08}] [expr {$array_top + 0.35}]
    r nsc [expr {$x1 + 0.165}] [expr {$array_base - 0.85}] [expr {$x2 - 0.165}] [expr {$array_top + 0.25}]
    r mcon [expr {$x1 + 0.165}] [expr {$array_base - 0.8}] [expr {$x2 - 0.165}] [expr {$array_top + 0.2}]
}
r nwell -0.35 [expr {$array_base - 1.3}] $well_right [expr {$array_top + 0.8}]

# the middle strip, joined to the side strips over the top row
r m1 [expr {$middle - 0.25}] $diode_base [expr {$middle + 0.25}] [expr {$array_top + 1.5}]
r nsd [expr {$middle - 0.2}] [expr {$diode_base + 0.1}] [expr {$middle + 0.2}] [expr {$array_top + 0.4}]
r li [expr {$middle - 0.17}] [expr {$diode_base + 0.15}] [expr {$middle + 0.17}] [expr {$array_top + 0.35}]
r nsc [expr {$middle - 0.085}] [expr {$diode_base + 0.25}] [expr {$middle + 0.085}] [expr {$array_top + 0.25}]
r mcon [expr {$middle - 0.085}] [expr {$diode_base + 0.3}] [expr {$middle + 0.085}] [expr {$array_top + 0.2}]
r m1 [lindex $vdd_left 0] [expr {$array_top + 0.9}] [lindex $vdd_right 1] [expr {$array_top + 1.5}]

# The units' inner ends lie more than 15 um from the side taps, so the middle tap runs on down the
# channel in local interconnect alone, under the drain stubs, to keep every unit within latch-up
# distance of a tap.
r nsd [expr {$middle - 0.2}] [expr {$array_base - 0.5}] [expr {$middle + 0.2}] [expr {$diode_base + 0.5}]
r li [expr {$middle - 0.17}] [expr {$array_base - 0.45}] [expr {$middle + 0.17}] [expr {$diode_base + 0.5}]
r nsc [expr {$middle - 0.085}] [expr {$array_base - 0.35}] [expr {$middle + 0.085}] [expr {$diode_base + 0.5}]

# ITRIM lines, joined on metal3 over the VDD join
set itrim_y [expr {$array_top + 2.2}]
foreach x [list $itrim_left $itrim_right] {
    r m2 [expr {$x - 0.13}] [expr {$array_base - 0.2}] [expr {$x + 0.13}] [expr {$itrim_y + 0.25}]
    r m2 [expr {$x - 0.25}] [expr {$itrim_y - 0.25}] [expr {$x + 0.25}] [expr {$itrim_y + 0.25}]
    r via2 [expr {$x - 0.14}] [expr {$itrim_y - 0.14}] [expr {$x + 0.14}] [expr {$itrim_y + 0.14}]
}
r m3 [expr {$itrim_left - 0.3}] [expr {$itrim_y - 0.3}] [expr {$itrim_right + 0.3}] [expr {$itrim_y + 0.3}]

# SWITCHES AND INVERTERS
# The inverters' NMOS devices over the VSS rail, their PMOS devices and the PMOS switches under the
# VDD rail, and a channel of metal1 tracks between them, reached by metal2 stubs. The bit lines
# come down the middle to their tracks, so no device sits under them.
set nmos_y 1.75
set track_base 2.9
set track_pitch 0.56
# Empty slots keep OUTC and OUTR apart and clear of the bit lines and of the rounding line.
set tracks {TRIM TRIMB {} OUTC {} OUTR {} D0 D1 D2 D3 D4 D5 {} DR}
set index 0
foreach net $tracks {
    if {$net != ""} { set track_y($net) [expr {$track_base + $index * $track_pitch}] }
    incr index
}

# kind name left gate right, one group per bit
set groups {}
foreach bit {5 4 3 2 1 0} {
    lappend groups [list \
        [list inverter xitrim${bit}n VSS TRIM$bit TRIM${bit}B] \
        [list switch xs${bit}c OUTC TRIM${bit}B D$bit] \
        [list switch xs${bit}r D$bit TRIM$bit OUTR]]
}
lappend groups [list \
    [list inverter xiroundn VSS ROUND ROUNDB] \
    [list switch xsrr DR ROUNDB OUTR] \
    [list switch xsrd VSS ROUND DR]]

# The track that a net uses: the shared slots hold each group's own gate nets.
proc track_of {net} {
    if {[regexp {^TRIM[0-5]$} $net] || $net == "ROUND"} { return TRIM }
    if {[regexp {^TRIM[0-5]B$} $net] || $net == "ROUNDB"} { return TRIMB }
    return $net
}

set stubs {}
set x -8.4
set left_end $x
foreach group $groups {
    set group_end [expr {$x + ([llength $group] - 1) * 1.7}]
    set band_end [expr {$bit_x(DR) + 1.2}]
    if {$group_end > $bit_x(D5) - 0.7 && $x < $band_end} { set x $band_end }
    foreach device $group {
        lassign $device kind name left gate right
        if {$kind == "inverter"} {
            place nfet_01v8 $x $nmos_y w 0.42 l 0.15 nf 1 topc 1 botc 0
            r m1 [expr {$x - 0.335}] 0.6 [expr {$x - 0.105}] [expr {$nmos_y + 0.055}]
            via1 [expr {$x + 0.22}] [expr {$nmos_y - 0.155}]
            lappend stubs [list $right [expr {$x + 0.22}] [expr {$nmos_y - 0.155}]]
            r m1 [expr {$x - 0.78}] [expr {$nmos_y + 0.215}] [expr {$x + 0.145}] [expr {$nmos_y + 0.445}]
            via1 [expr {$x - 0.65}] [expr {$nmos_y + 0.4}]
            lappend stubs [list $gate [expr {$x - 0.65}] [expr {$nmos_y + 0.4}]]

            # its PMOS device stands over the NMOS device
            place pfet_01v8 $x $pmos_y w 0.84 l 0.15 nf 1 topc 0 botc 1
            r m1 [expr {$x - 0.335}] [expr {$pmos_y + 0.5}] [expr {$x - 0.105}] [expr {$pmos_y + 1.0}]
            via1 [expr {$x + 0.22}] [expr {$pmos_y + 0.18}]
            lappend stubs [list $right [expr {$x + 0.22}] [expr {$pmos_y + 0.18}]]
            r m1 [expr {$x - 0.78}] [expr {$pmos_y - 0.675}] [expr {$x + 0.145}] [expr {$pmos_y - 0.445}]
            via1 [expr {$x - 0.65}] [expr {$pmos_y - 0.6}]
            lappend stubs [list $gate [expr {$x - 0.65}] [expr {$pmos_y - 0.6}]]
        } else {
            # A switch's gate via sits further out than an inverter's, clear of its longer channel.
            place pfet_01v8 $x $pmos_y w 0.84 l 0.35 nf 1 topc 0 botc 1
            foreach net [list $left $right] dx {-0.32 0.32} {
                via1 [expr {$x + $dx}] [expr {$pmos_y + 0.18}]
                if {$net == "VSS"} {
                    r m2 [expr {$x + $dx - 0.13}] 0.3 [expr {$x + $dx + 0.13}] [expr {$pmos_y + 0.18}]
                    via1 [expr {$x + $dx}] 0.3
                } else {
                    lappend stubs [list $net [expr {$x + $dx}] [expr {$pmos_y + 0.18}]]
                }
            }
            r m1 [expr {$x - 1.03}] [expr {$pmos_y - 0.675}] [expr {$x + 0.145}] [expr {$pmos_y - 0.445}]
            via1 [expr {$x - 0.9}] [expr {$pmos_y - 0.6}]
            lappend stubs [list $gate [expr {$x - 0.9}] [expr {$pmos_y - 0.6}]]
        }
        set x [expr {$x + 1.7}]
    }
    set x [expr {$x + 0.4}]
}
set right_end $x

# bit lines down to their tracks
# Each line ends at its highest unit. A code change kicks the lines through the switch gates, and
# the short lines of the small bits recover through their small currents within the clock.
foreach net $line_order {
    r m2 [expr {$bit_x($net) - 0.13}] $track_y($net) [expr {$bit_x($net) + 0.13}] $line_top($net)
    lappend stubs [list $net $bit_x($net) $track_y($net)]
}

# stubs and tracks
foreach stub $stubs {
    lassign $stub net x y
    set ty $track_y([track_of $net])
    r m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via1 $x $ty
    lappend members($net) $x
}
foreach net [array names members] {
    set low [expr {[tcl::mathfunc::min {*}$members($net)] - 0.18}]
    set high [expr {[tcl::mathfunc::max {*}$members($net)] + 0.18}]
    set ty $track_y([track_of $net])
    r m1 $low [expr {$ty - 0.13}] $high [expr {$ty + 0.13}]
    set track_span($net) [list $low $high]
}

# RAILS AND TAPS
# One substrate tap under the VSS rail. The VDD rail over the inverters joins the two strips of
# the array and taps the inverters' n-well.
set left_edge [expr {$left_end - 1.2}]
set right_edge [expr {max($right_end, $well_right + 0.35)}]
r m1 $left_edge 0 $right_edge 0.6
r psd [expr {$left_edge + 0.3}] 0.1 [expr {$right_edge - 0.3}] 0.5
r li [expr {$left_edge + 0.4}] 0.13 [expr {$right_edge - 0.4}] 0.47
r psc [expr {$left_edge + 0.5}] 0.215 [expr {$right_edge - 0.5}] 0.385
r mcon [expr {$left_edge + 0.6}] 0.215 [expr {$right_edge - 0.6}] 0.385

set vdd_low [expr {$pmos_y + 1.0}]
r m1 $left_edge $vdd_low $right_edge [expr {$vdd_low + 0.6}]
r nwell $left_edge [expr {$pmos_y - 1.0}] $right_edge [expr {$vdd_low + 0.9}]
r nsd [expr {$left_edge + 0.4}] [expr {$vdd_low + 0.1}] [expr {$right_edge - 0.4}] [expr {$vdd_low + 0.5}]
r li [expr {$left_edge + 0.5}] [expr {$vdd_low + 0.13}] [expr {$right_edge - 0.5}] [expr {$vdd_low + 0.47}]
r nsc [expr {$left_edge + 0.6}] [expr {$vdd_low + 0.215}] [expr {$right_edge - 0.6}] [expr {$vdd_low + 0.385}]
r mcon [expr {$left_edge + 0.7}] [expr {$vdd_low + 0.215}] [expr {$right_edge - 0.7}] [expr {$vdd_low + 0.385}]
puts "TRIM_DAC width [expr {$right_edge - $left_edge}] height [expr {$itrim_y + 0.3}]"

# PORTS
foreach net {OUTC OUTR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND} {
    set x [lindex $track_span($net) 0]
    set ty $track_y([track_of $net])
    pin $net metal1 [expr {$x + 0.02}] [expr {$ty - 0.1}] [expr {$x + 0.22}] [expr {$ty + 0.1}]
}
pin ITRIM metal3 [expr {$itrim_left + 0.5}] [expr {$itrim_y - 0.1}] [expr {$itrim_left + 0.7}] [expr {$itrim_y + 0.1}]
pin VDD metal1 [expr {$left_edge + 0.1}] [expr {$vdd_low + 0.2}] [expr {$left_edge + 0.5}] [expr {$vdd_low + 0.4}]
pin VSS metal1 [expr {$left_edge + 0.1}] 0.2 [expr {$left_edge + 0.5}] 0.4

select top cell
gds write trim_dac
quit -noprompt
