load column -silent
snap internal
drc off

source [file join [file dirname [info script]] helpers.tcl]

# p+ tap on VSS with its metal1 strap, and its contacts over the inner box
proc tap {x1 y1 x2 y2 cx1 cy1 cx2 cy2} {
    r psd $x1 $y1 $x2 $y2
    r li [expr {$x1 + 0.1}] [expr {$y1 + 0.03}] [expr {$x2 - 0.1}] [expr {$y2 - 0.03}]
    r m1 [expr {$x1 + 0.07}] $y1 [expr {$x2 - 0.07}] $y2
    r psc $cx1 $cy1 $cx2 $cy2
    r mcon $cx1 $cy1 $cx2 $cy2
}

# ROW
# The diode sits between the two output units, so that their centroid is the diode's centre,
# and a dummy closes each end, so that every active unit has a neighbour of its own size on both
# sides. Every unit has its source on the left and the same orientation, so that the current
# runs one way in all of them.
set w 8
set l 2
set pitch 3.0
set base 1.3
set units {
    xdl VSS VSS
    xms1 COL IB
    xmd IB IB
    xms2 COL IB
    xdr VSS VSS
}

set origin_y [expr {$base + $w / 2.0 + 0.155}]
set top [expr {$base + $w}]
set bar_low [expr {$top + 0.16}]
set bar_high [expr {$top + 0.39}]
set col_y [expr {$bar_high + 0.6}]
set vdd_low [expr {$col_y + 0.6}]
set stripe [expr {$l / 2.0 + 0.145}]

set x 2.0
set drains {}
foreach {name drain gate} $units {
    place nfet_01v8 $x $origin_y w $w l $l nf 1 topc 1 botc 0
    set source_x [expr {$x - $stripe}]
    set drain_x [expr {$x + $stripe}]

    # source into the VSS rail
    r m1 [expr {$source_x - 0.115}] 0 [expr {$source_x + 0.115}] [expr {$base + 0.1}]

    if {$gate == "VSS"} {
        # dummy: drain into the rail, gate to its source stripe
        r m1 [expr {$drain_x - 0.115}] 0 [expr {$drain_x + 0.115}] [expr {$base + 0.1}]
        r m1 [expr {$source_x - 0.115}] [expr {$top - 0.1}] [expr {$source_x + 0.115}] $bar_high
        r m1 [expr {$source_x - 0.115}] $bar_low [expr {$x + 0.98}] $bar_high
    } elseif {$drain == "IB"} {
        # diode: drain up into the gate bar
        r m1 [expr {$drain_x - 0.115}] [expr {$top - 0.1}] [expr {$drain_x + 0.115}] $bar_high
    } else {
        via1 $drain_x [expr {$top - 0.2}]
        r m2 [expr {$drain_x - 0.13}] [expr {$top - 0.2}] [expr {$drain_x + 0.13}] $col_y
        lappend drains $drain_x
    }
    set x [expr {$x + $pitch}]
}
set right [expr {$x - $pitch + 2.0}]

# IB gate bar over the three active units
r m1 [expr {2.0 + $pitch - 0.98}] $bar_low [expr {2.0 + 3 * $pitch + 0.98}] $bar_high

# COL track on metal2 above the gate bar
set col_left [expr {[lindex $drains 0] - 0.13}]
set col_right [expr {[lindex $drains end] + 0.13}]
r m2 $col_left [expr {$col_y - 0.18}] $col_right [expr {$col_y + 0.18}]

# RAILS AND TAPS
# One substrate tap under the VSS rail and one at each end of the row. The VDD rail only
# passes the supply over the block.
r m1 0 0 $right 0.6
tap 0 0.05 $right 0.55 0.6 0.215 [expr {$right - 0.6}] 0.385
tap 0 0.05 0.4 [expr {$top + 0.2}] 0.115 0.9 0.285 $top
tap [expr {$right - 0.4}] 0.05 $right [expr {$top + 0.2}] [expr {$right - 0.285}] 0.9 [expr {$right - 0.115}] $top
r m1 0 $vdd_low $right [expr {$vdd_low + 0.6}]
puts "COLUMN width $right height [expr {$vdd_low + 0.6}]"

# PORTS
pin COL metal2 [expr {$col_left + 0.05}] [expr {$col_y - 0.1}] [expr {$col_left + 0.25}] [expr {$col_y + 0.1}]
pin IB metal1 [expr {2.0 + $pitch - 0.9}] [expr {$bar_low + 0.03}] [expr {2.0 + $pitch - 0.7}] [expr {$bar_high - 0.03}]
pin VDD metal1 0.1 [expr {$vdd_low + 0.2}] 0.5 [expr {$vdd_low + 0.4}]
pin VSS metal1 0.1 0.2 0.5 0.4

select top cell
gds write column
quit -noprompt
