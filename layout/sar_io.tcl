load sar_io -silent
snap internal
drc off
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

source [file join [file dirname [info script]] helpers.tcl]

# A cell pin on local interconnect, lifted to metal2 through a contact and a via1.
proc lift {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# ROW
# One row of kit cells with a tap cell at each end and one in the middle. The comparator's nets
# leave at the top edge and the logic's at the bottom, each on a metal2 stub over the rails.
set row_y 1.0
set height 2.72
set bottom 0.0
set top [expr {$row_y + $height + 1.0}]

# cell width, then its input and output pins: name, x and y in the cell, and the edge it leaves by
set kinds {
    tapvpwrvgnd_1 {0.46 {}}
    inv_1 {1.38 {A 0.485 1.195 top Y 0.885 0.62 bottom}}
    buf_2 {1.84 {A 0.265 1.17 bottom X 1.19 2.0 top}}
}
# cell, input net, output net
set row {
    tapvpwrvgnd_1 - -
    inv_1 DOUT L_DOUT
    buf_2 L_TRIM5 TRIM5
    buf_2 L_TRIM4 TRIM4
    buf_2 L_TRIM3 TRIM3
    buf_2 L_TRIM2 TRIM2
    tapvpwrvgnd_1 - -
    buf_2 L_TRIM1 TRIM1
    buf_2 L_TRIM0 TRIM0
    buf_2 L_ROUND ROUND
    buf_2 L_CAL CAL
    buf_2 L_DONE CAL_DONE
    tapvpwrvgnd_1 - -
}

set x 0.0
set index 0
foreach {kind input output} $row {
    lassign [dict get $kinds $kind] width pins
    box [grid $x]um [grid $row_y]um [grid $x]um [grid $row_y]um
    getcell sky130_fd_sc_hd__$kind child 0 0
    identify x$index
    if {$pins == ""} {
        set x [expr {$x + $width}]
        incr index
        continue
    }
    foreach {terminal px py edge} $pins net [list $input $output] {
        set px [expr {$x + $px}]
        set py [expr {$row_y + $py}]
        lift $px $py
        if {$edge == "top"} {
            r m2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $top
            pin $net metal2 [expr {$px - 0.13}] [expr {$top - 0.3}] [expr {$px + 0.13}] $top
        } else {
            r m2 [expr {$px - 0.13}] $bottom [expr {$px + 0.13}] $py
            pin $net metal2 [expr {$px - 0.13}] $bottom [expr {$px + 0.13}] [expr {$bottom + 0.3}]
        }
    }
    set x [expr {$x + $width}]
    incr index
}

# RAILS
# The cells' rails, repeated in the top cell to carry the supply pins.
r m1 0 [expr {$row_y - 0.24}] $x [expr {$row_y + 0.24}]
r m1 0 [expr {$row_y + $height - 0.24}] $x [expr {$row_y + $height + 0.24}]
pin VSS metal1 0.05 [expr {$row_y - 0.1}] 0.35 [expr {$row_y + 0.1}]
pin VDD metal1 0.05 [expr {$row_y + $height - 0.1}] 0.35 [expr {$row_y + $height + 0.1}]
puts "SAR_IO width $x height $top"

select top cell
gds write sar_io
quit -noprompt
