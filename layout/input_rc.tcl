# Input network

drc off
snap internal
set cell sapt_input_rc
cellname create $cell
load $cell

# draw in um on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.19
    square metal2 $x $y 0.19
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.23
    square metal3 $x $y 0.35
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.35
    square metal4 $x $y 0.35
    square via3 $x $y 0.16
}

proc label_at {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# place a generated device with its centre at x, y
proc device {x y gencell args} {
    set made [magic::gencell_makecell sky130::$gencell {*}$args]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $made child 0 0
}

# The MIM generator draws the top plate's metal4 from -11.685 to 10.225 um about the centre and the bottom plate's
# metal4 strip from 11.58 to 12.06 um, for a 22.3 um plate. The resistor's met1 ends span 0.055 um inside to
# 2.05 um outside its body's ends.
set plate 22.3
set resistor_length 6.3
set top_left -11.685
set top_right 10.225
set strip_left 11.58
set strip_right 12.06
set strip_half 11.29
set top_half 10.955
set end_inner [expr {$resistor_length / 2 - 0.055}]
set end_outer [expr {$resistor_length / 2 + 2.05}]

# Place the capacitors side by side. XCA's bottom strip (outn) faces XCB's top plate (outn) across the gap.
set pitch [expr {2 * $strip_right + 2.4}]
device 0 0 sky130_fd_pr__cap_mim_m3_1 w $plate l $plate
device $pitch 0 sky130_fd_pr__cap_mim_m3_1 w $plate l $plate
rect metal4 $strip_left -5.0 [expr {$pitch + $top_left + 0.5}] 5.0

# Take XCB's bottom strip (outp) under both plates to XCA's top plate.
set line_low -15.0
set line_high -14.0
rect metal4 [expr {$pitch + $strip_left}] $line_low [expr {$pitch + $strip_right}] [expr {-$strip_half + 0.2}]
rect metal4 -6.0 $line_low [expr {$pitch + $strip_right}] $line_high
rect metal4 -6.0 $line_low -4.0 [expr {-$top_half + 0.5}]

# Set the resistors upright to the left, each series resistor of its own side
set xrp -16.5
set xrn -20.0
foreach x [list $xrp $xrn] {
    device $x 0 sky130_fd_pr__res_high_po_1p41 w 1.41 l $resistor_length guard 0
}
# Keep vias on the 10 nm grid. Magic writes no via2 cut for a contact drawn at an odd 5 nm step.
set end_middle [expr {round(($end_inner + $end_outer) * 50) / 100.0}]

# join XRP's upper end to XCA's top plate
via1 $xrp $end_middle
via2 $xrp $end_middle
via3 $xrp $end_middle
rect metal4 $xrp [expr {$end_middle - 0.5}] [expr {$top_left + 0.5}] [expr {$end_middle + 0.5}]

# Join XRN's upper end over the top of XCA to the bridge. The line stays clear of the plates' metal3.
set over_y [expr {$plate / 2 + 3.0}]
via1 $xrn $end_middle
via2 $xrn $end_middle
via3 $xrn $end_middle
rect metal4 [expr {$xrn - 0.5}] $end_middle [expr {$xrn + 0.5}] [expr {$over_y + 0.5}]
rect metal4 [expr {$xrn - 0.5}] [expr {$over_y - 0.5}] [expr {$strip_right + 1.5}] [expr {$over_y + 0.5}]
rect metal4 [expr {$strip_right + 0.5}] 4.0 [expr {$strip_right + 1.5}] [expr {$over_y + 0.5}]

# bring the lower ends down to the input ports
set port_y [expr {$line_low - 1.0}]
foreach {x net} [list $xrp inp $xrn inn] {
    rect metal1 [expr {$x - 0.3}] $port_y [expr {$x + 0.3}] [expr {-$end_inner}]
    label_at $net metal1 $x [expr {$port_y + 0.3}]
}

# tap the substrate under the resistors
set tap_x [expr {$xrn - 3.0}]
rect psubdiff [expr {$tap_x - 0.35}] -5.0 [expr {$tap_x + 0.35}] 5.0
rect psc [expr {$tap_x - 0.085}] -4.8 [expr {$tap_x + 0.085}] 4.8
rect locali [expr {$tap_x - 0.15}] -4.9 [expr {$tap_x + 0.15}] 4.9
rect mcon [expr {$tap_x - 0.085}] -4.8 [expr {$tap_x + 0.085}] 4.8
rect metal1 [expr {$tap_x - 0.2}] $port_y [expr {$tap_x + 0.2}] 4.9
label_at vss metal1 $tap_x [expr {$port_y + 0.3}]

# label the outputs on their plates
square metal4 -5.0 0.0 0.5
label_at outp metal4 -5.0 0.0
label_at outn metal4 [expr {$strip_right + 1.0}] 0.0

# write the cell
select top cell
lassign [box size] width height
puts [format "input_rc: %s is %.2f x %.2f um" $cell [expr {$width * 0.005}] [expr {$height * 0.005}]]
gds write $cell
quit -noprompt
