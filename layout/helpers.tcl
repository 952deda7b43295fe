# HELPERS
# Coordinates are in um and snap to the 5 nm grid.
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via1 with its metal pads stretched along y, where the stripes and stubs run
proc via1 {x y} {
    r m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One kit device centred at (x, y), drawn by the kit's generator. Each size is generated once.
proc place {type x y args} {
    global generated
    set key "$type $args"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type generated {*}$args guard 0
        select cell generated
        set generated($key) [lindex [what -list] 2 0 1]
        delete
    }
    getcell $generated($key) child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {net layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make
}
