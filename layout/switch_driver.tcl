# Trim bit line driver

set cell $::env(CELL)
if {$cell ne "sapt_switch_driver"} {
    puts stderr "switch_driver.tcl: unknown cell $cell"
    quit -noprompt
}

drc off
snap internal
cellname create $cell
load $cell

# Draw in um on the 5 nm grid
proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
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

proc tag {name layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Place a generated MOSFET by its channel centre
# With nf = 1 the generator puts the channel 0.155 um (nfet) or 0.18 um (pfet) away from its origin, on the side
# opposite the gate contact.
set generated [dict create]
proc mos {model x y w l gate} {
    global generated
    set offset [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set y0 [expr {$y + $offset}]
    } else {
        set contacts {topc 0 botc 1}
        set y0 [expr {$y - $offset}]
    }
    set key "$model $w $l $gate"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 {*}$contacts]
    }
    box [grid $x] [grid $y0] [grid $x] [grid $y0]
    getcell [dict get $generated $key] child 0 0
}

# Draw a tap strip under a rail across the cell
# An n tap stays 0.2 um inside the edges, so that its well encloses it in a lone copy.
proc tap {kind y1 y2 width} {
    set contact [expr {$kind eq "psubdiff" ? "psc" : "nsc"}]
    set inset [expr {$kind eq "psubdiff" ? 0 : 0.2}]
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $kind $inset $y1 [expr {$width - $inset}] $y2
    rect locali [expr {$inset + 0.1}] [expr {$middle - 0.15}] [expr {$width - $inset - 0.1}] [expr {$middle + 0.15}]
    rect $contact [expr {$inset + 0.2}] [expr {$middle - 0.085}] [expr {$width - $inset - 0.2}] [expr {$middle + 0.085}]
    rect mcon [expr {$inset + 0.2}] [expr {$middle - 0.085}] [expr {$width - $inset - 0.2}] [expr {$middle + 0.085}]
    rect metal1 0 [expr {$middle - 0.3}] $width [expr {$middle + 0.3}]
}

# Set out the two columns and the bands
# The cell is the pitch of the five drivers. Rails, taps and wells run from edge to edge, so copies abut.
set width 4.2
set inverter_x 1.0
set driver_x 3.1
set vss_y 0.45
set nfet_bottom 1.2
set vdd_well {2.6 5.3}
set vdd_y 4.75
set vp_well {6.6 12.3}
set vp_y 11.75
set height 12.3

# Draw the rails over their taps
tap psubdiff [expr {$vss_y - 0.35}] [expr {$vss_y + 0.35}] $width
tap nsubdiff [expr {$vdd_y - 0.35}] [expr {$vdd_y + 0.35}] $width
tap nsubdiff [expr {$vp_y - 0.35}] [expr {$vp_y + 0.35}] $width
rect nwell 0 [lindex $vdd_well 0] $width [lindex $vdd_well 1]
rect nwell 0 [lindex $vp_well 0] $width [lindex $vp_well 1]

# Place the pin inverter
set x $inverter_x
mos sky130_fd_pr__nfet_01v8 $x [expr {$nfet_bottom + 0.25}] 0.5 0.15 top
mos sky130_fd_pr__pfet_01v8 $x 3.6 1 0.15 bottom
rect metal1 [expr {$x - 0.335}] $vss_y [expr {$x - 0.105}] 1.7
rect metal1 [expr {$x - 0.335}] 3.1 [expr {$x - 0.105}] $vdd_y

# Join the inverter gates and bring the pin up from the bottom edge
rect metal1 [expr {$x - 0.145}] 1.86 [expr {$x + 0.145}] 2.895
via1 $x 2.38
rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 2.38

# Join the inverter drains into pinb
set pinb_x 2.05
rect metal1 [expr {$x + 0.105}] 1.2 [expr {$pinb_x + 0.15}] 1.5
rect metal1 [expr {$x + 0.105}] 3.8 [expr {$pinb_x + 0.15}] 4.1
rect metal1 [expr {$pinb_x - 0.15}] 1.2 [expr {$pinb_x + 0.15}] 4.1

# Place the bit line driver
# The pull-up sits in its own well on vp, 1.3 um from the vdd well.
set x $driver_x
mos sky130_fd_pr__nfet_01v8 $x [expr {$nfet_bottom + 0.5}] 1 0.15 top
mos sky130_fd_pr__pfet_01v8_lvt $x 9.1 4 0.35 bottom
rect metal1 [expr {$x - 0.335}] $vss_y [expr {$x - 0.105}] 2.2
rect metal1 [expr {$x - 0.435}] 7.1 [expr {$x - 0.205}] $vp_y

# Take pinb to both driver gates
rect metal1 [expr {$pinb_x - 0.15}] 2.36 [expr {$x + 0.145}] 2.59
via1 $pinb_x 3.45
rect metal2 [expr {$pinb_x - 0.15}] 3.45 [expr {$pinb_x + 0.15}] 6.78
via1 $pinb_x 6.78
rect metal1 [expr {$pinb_x - 0.15}] 6.665 [expr {$x + 0.155}] 6.895

# Join the driver drains and run the bit line to the top edge
set bit_x [expr {$x + 0.32}]
via1 $bit_x 1.7
via1 $bit_x 9.1
rect metal2 [expr {$bit_x - 0.15}] 1.7 [expr {$bit_x + 0.15}] $height

# Label the ports
tag vss metal1 0.1 [expr {$vss_y - 0.2}] 0.5 [expr {$vss_y + 0.2}]
tag vdd metal1 0.1 [expr {$vdd_y - 0.2}] 0.5 [expr {$vdd_y + 0.2}]
tag vp metal1 0.1 [expr {$vp_y - 0.2}] 0.5 [expr {$vp_y + 0.2}]
tag pin metal2 [expr {$inverter_x - 0.15}] 0 [expr {$inverter_x + 0.15}] 0.3
tag bit metal2 [expr {$bit_x - 0.15}] [expr {$height - 0.3}] [expr {$bit_x + 0.15}] $height

# Write the cell
select top cell
puts "switch_driver: $cell is [box size]"
gds write $cell
quit -noprompt
