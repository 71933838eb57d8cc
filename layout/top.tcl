# Macro top cell

drc off
snap internal
set cell saptrimlowpass

# read the drawn cells as they are
gds readonly true
set leaves {sapt_biquad_a sapt_biquad_b sapt_input_rc sapt_bias sapt_comp_bias sapt_vcm_ref sapt_switch_driver}
foreach leaf $leaves {
    gds read $leaf.gds
}
cellname create $cell
load $cell
puts "top: cells read"

# Draw in um on the 10 nm grid. Magic writes no via2 cut for a contact drawn at an odd 5 nm step.
proc grid {value} {
    return [expr {2 * round($value * 100.0)}]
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
    square metal1 $x $y 0.2
    square metal2 $x $y 0.2
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.24
    square metal3 $x $y 0.36
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.36
    square metal4 $x $y 0.36
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal4 $x $y 0.6
    square metal5 $x $y 0.8
    square via4 $x $y 0.6
}

# stack from metal1 up to metal4 at one point
proc stack14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc label_at {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# wires of a given width along x or y
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Place an instance with its origin at x, y, upside down where flipped
proc place {leaf name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {[info exists ::flipped($name)]} {
        getcell $leaf v child 0 0
    } else {
        getcell $leaf child 0 0
    }
    identify $name
    select clear
}

proc extent {leaf} {
    load $leaf
    select top cell
    set values [box values]
    load $::cell
    return [lmap value $values {expr {$value * 0.005}}]
}

# centre of a port label in a leaf, in the leaf's coordinates
proc pin {leaf name} {
    load $leaf
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $::cell
    return [list [expr {($x1 + $x2) / 2 * 0.005}] [expr {($y1 + $y2) / 2 * 0.005}]]
}

# a port label of a placed instance, in the top cell's coordinates
proc at {name port} {
    lassign $::origin($name) x0 y0
    lassign [pin $::cellof($name) $port] x y
    if {[info exists ::flipped($name)]} {
        return [list [expr {$x0 + $x}] [expr {$y0 - $y}]]
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

foreach leaf $leaves {
    set bounds($leaf) [extent $leaf]
}

# Set the floorplan. Biquad A sits at the origin and biquad B above it, upside down, so that both node buses face the
# middle channel and n3 runs straight across it. The support cells stand in one row under A, tops aligned, with the
# routing channel between them and A.
set middle_channel 60.0
set flipped(xb) 1
set b_y [expr {[lindex $bounds(sapt_biquad_a) 3] + $middle_channel + [lindex $bounds(sapt_biquad_b) 3]}]
set row_top -46.0
set row {xdrv sapt_switch_driver 5.0 xcomp sapt_comp_bias 40.0 xbias sapt_bias 190.0 xref sapt_vcm_ref 310.0}
set origin(xa) {0 0}
set cellof(xa) sapt_biquad_a
set origin(xb) [list 0 $b_y]
set cellof(xb) sapt_biquad_b
foreach {name cellname left} $row {
    set cellof($name) $cellname
    set origin($name) [list [expr {$left - [lindex $bounds($cellname) 0]}] \
        [expr {$row_top - [lindex $bounds($cellname) 3]}]]
}

# Five drivers side by side, rails abutting
set driver_pitch 4.2
lassign $origin(xdrv) driver_x driver_y
for {set bit 0} {$bit < 5} {incr bit} {
    set name xdrv$bit
    set cellof($name) sapt_switch_driver
    set origin($name) [list [expr {$driver_x + $bit * $driver_pitch}] $driver_y]
}

# input network left of the column of vertical lines, outputs at the middle channel's tracks
set cellof(xin) sapt_input_rc
set origin(xin) {-80.0 330.0}

foreach name {xa xb xin xcomp xbias xref xdrv0 xdrv1 xdrv2 xdrv3 xdrv4} {
    place $cellof($name) $name {*}$origin($name)
}
puts "top: instances placed"

# Set the levels. The bit lines and the bias lines run up the left edge on metal2, and every channel track is metal3.
set a_top [lindex $bounds(sapt_biquad_a) 3]
set b_bottom [expr {$b_y - [lindex $bounds(sapt_biquad_b) 3]}]
set b_top [expr {$b_y - [lindex $bounds(sapt_biquad_b) 1]}]
set bit_nets {vp b0 b1 b2 b3 b4}
set strip_nets {ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 vref}
foreach net $bit_nets index {0 1 2 3 4 5} {
    set column($net) [expr {-8.0 - 1.5 * $index}]
}
foreach net $strip_nets index {0 1 2 3 4 5 6} {
    set column($net) [expr {-19.0 - 1.5 * $index}]
}
set track_width 0.5
set column_width 0.5

# Channel under A: one track a net, from the lowest
set lower_nets {b4 b3 b2 b1 b0 vp ib_comp ib_gin ib_a1 ib_a2 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 vref}
set level [expr {$row_top + 2.5}]
foreach net $lower_nets {
    set lower($net) $level
    set level [expr {$level + 1.2}]
}
set vdd_rail [expr {$level + 2.5}]
set vss_line -4.0

# middle channel, from the lowest
set middle_nets {n3p n3n inpf innf ib_cm3 ib_cm4 ib_cm1 vref ib_cm2}
set level [expr {$a_top + 3.5}]
foreach net $middle_nets {
    set middle($net) $level
    set level [expr {$level + 3.0}]
}

# channel above B
set upper_nets {ib_b1 ib_b2}
set level [expr {$b_top + 4.5}]
foreach net $upper_nets {
    set upper($net) $level
    set level [expr {$level + 3.0}]
}
set macro_top [expr {$level + 4.0}]

# Bring the bit lines of both biquads out to their columns
foreach name {xa xb} {
    lassign $origin($name) x0 y0
    foreach net $bit_nets {
        lassign [at $name $net] x y
        hwire metal4 $column($net) [expr {$x + 0.5}] $y 0.5
        via3 $column($net) $y
        via2 $column($net) $y
    }
}
foreach net $bit_nets {
    lassign [at xb $net] x top
    vwire metal2 $column($net) $lower($net) $top $column_width
    via2 $column($net) $lower($net)
}
puts "top: bit lines joined"

# run the bias and reference columns from the lower channel to their upper tracks
foreach net $strip_nets {
    set ends [list $lower($net)]
    if {[info exists middle($net)]} {lappend ends $middle($net)}
    if {[info exists upper($net)]} {lappend ends $upper($net)}
    vwire metal2 $column($net) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $column_width
    foreach y $ends {
        via2 $column($net) $y
    }
}

# Join a biquad's edge pin to a track: the biquads bring these pins out on metal4 at their top edge and on metal2 at
# their bottom edge, and B stands upside down
proc join_pin {name port track layer} {
    lassign [at $name $port] x y
    vwire $layer $x [expr {min($y, $track) - 0.5}] [expr {max($y, $track) + 0.5}] [expr {$layer eq "metal2" ? 0.3 : 0.5}]
    if {$layer eq "metal2"} {
        via2 $x $track
    } else {
        via3 $x $track
    }
    return $x
}

# middle channel
foreach {net name port} {ib_cm1 xa ib_cm1 ib_cm2 xa ib_cm2 ib_cm3 xb ib_cm3 ib_cm4 xb ib_cm4} {
    set x [join_pin $name $port $middle($net) metal4]
    hwire metal3 $column($net) $x $middle($net) $track_width
}
set ends [list [join_pin xa vref $middle(vref) metal4] [join_pin xb vref $middle(vref) metal4]]
hwire metal3 $column(vref) [tcl::mathfunc::max {*}$ends] $middle(vref) $track_width

# channel above B
foreach {net port} {ib_b1 ib_b1 ib_b2 ib_b2} {
    set x [join_pin xb $port $upper($net) metal2]
    hwire metal3 $column($net) $x $upper($net) $track_width
}
puts "top: bias and reference lines joined"

# Take n3 from A's top edge across the middle channel into B's n3 lines. Each line runs on from its right end at its
# own level, where B has no other metal5, to a riser that passes under B's outer lines on metal4. n3p's line ends at
# 714.43 um and n3n's at 755.47 um in B.
set riser_x(n3p) 730.0
set riser_x(n3n) 770.0
foreach net {n3p n3n} {
    set x [join_pin xa $net $middle($net) metal4]
    hwire metal3 [expr {min($x, $riser_x($net))}] [expr {max($x, $riser_x($net))}] $middle($net) $track_width
    via3 $riser_x($net) $middle($net)
    lassign [at xb $net] line_x line_y
    vwire metal4 $riser_x($net) $middle($net) $line_y 0.6
    via4 $riser_x($net) $line_y
    hwire metal5 $line_x $riser_x($net) $line_y 1.6
}
puts "top: n3 joined"

# run the outputs out of the right edge on their own lines
set macro_right [expr {[lindex $bounds(sapt_biquad_a) 2] + 18.0}]
foreach {net port} {outp n4p outn n4n} {
    lassign [at xb $port] x y
    hwire metal5 $x $macro_right $y 1.6
    label_at $net metal5 [expr {$macro_right - 1.0}] $y
}

# Join the input network's outputs to A's inputs. outp is the right capacitor's bottom strip, at the edge, and outn
# the metal4 bridge between the capacitors, reached over the right one on metal5. The via sits in the bridge's gap
# between the plates, since none may stand on a plate's contacts.
lassign $origin(xin) in_x in_y
set strip_x [expr {$in_x + 2 * 12.06 + 2.4 + 11.82}]
set plate_x [expr {$in_x + 13.45}]
hwire metal4 [expr {$strip_x - 0.2}] -36.0 $middle(inpf) 0.5
via3 -36.0 $middle(inpf)
set x [join_pin xa inp $middle(inpf) metal4]
hwire metal3 -36.0 $x $middle(inpf) $track_width
via4 $plate_x $in_y
hwire metal5 $plate_x -34.0 $in_y 1.6
via4 -34.0 $in_y
vwire metal4 -34.0 $middle(innf) $in_y 0.5
via3 -34.0 $middle(innf)
set x [join_pin xa inn $middle(innf) metal4]
hwire metal3 -34.0 $x $middle(innf) $track_width
puts "top: input network joined"

# Supplies. vss runs on A's own vss line and on a metal4 strap up the left edge to B's, vdd on a metal5 rail over the
# lower channel and a metal4 strap up the right edge to both biquads' vdd lines.
set vss_strap -31.0
set vdd_strap [expr {$macro_right - 8.0}]
set supply_width 4.0
# the supply pins reach the left edge, where the input network sets it
set macro_left [expr {$in_x + [lindex $bounds(sapt_input_rc) 0] - 8.0}]
foreach name {xa xb} {
    lassign [at $name vss] x y
    set start [expr {$name eq "xa" ? $macro_left : $vss_strap - 1.5}]
    hwire metal1 $start [expr {$x + 1.0}] $y $supply_width
    foreach offset {-1.0 1.0} {
        stack14 $vss_strap [expr {$y + $offset}]
    }
}
lassign [at xb vss] x b_vss
vwire metal4 $vss_strap [expr {$vss_line - 2.0}] [expr {$b_vss + 2.0}] 2.0
hwire metal5 $macro_left [expr {$vdd_strap + 2.5}] $vdd_rail $supply_width
foreach name {xa xb} {
    lassign [at $name vdd] x y
    hwire metal3 [expr {$x - 1.0}] [expr {$vdd_strap + 2.0}] $y $supply_width
    foreach offset {-1.0 1.0} {
        via3 $vdd_strap [expr {$y + $offset}]
    }
}
lassign [at xb vdd] x b_vdd
vwire metal4 $vdd_strap [expr {$vdd_rail - 2.0}] [expr {$b_vdd + 2.0}] $supply_width
foreach offset {-1.0 1.0} {
    via4 [expr {$vdd_strap + $offset}] $vdd_rail
}
label_at vss metal1 [expr {$macro_left + 1.0}] $vss_line
label_at vdd metal5 [expr {$macro_left + 1.0}] $vdd_rail
puts "top: supplies joined"

# Drivers: bits up to their tracks, pins down to the bottom edge, and the rails out of the row's right end
set macro_bottom [expr {$row_top - 130.0}]
foreach {name leafname left} $row {
    set macro_bottom [expr {min($macro_bottom, [lindex $origin($name) 1] + [lindex $bounds($leafname) 1] - 3.0)}]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set net b$bit
    lassign [at xdrv$bit bit] x y
    vwire metal2 $x $y $lower($net) 0.38
    via2 $x $lower($net)
    lassign [at xdrv$bit pin] x y
    vwire metal2 $x $macro_bottom $y 0.38
    label_at cut$bit metal2 $x [expr {$macro_bottom + 0.5}]
}
set row_end [expr {$driver_x + 5 * $driver_pitch}]
foreach {port x} [list vss [expr {$row_end + 1.5}] vdd [expr {$row_end + 3.5}] vp [expr {$row_end + 5.5}]] {
    set y [lindex [at xdrv4 $port] 1]
    hwire metal1 [expr {$row_end - 0.5}] [expr {$x + 0.4}] $y 0.8
    set rail_x($port) $x
    set rail_y($port) $y
}
stack14 $rail_x(vss) $rail_y(vss)
vwire metal4 $rail_x(vss) $rail_y(vss) $vss_line 0.6
stack14 $rail_x(vss) $vss_line
stack14 $rail_x(vdd) $rail_y(vdd)
vwire metal4 $rail_x(vdd) $rail_y(vdd) $vdd_rail 0.6
via4 $rail_x(vdd) $vdd_rail
via1 $rail_x(vp) $rail_y(vp)
vwire metal2 $rail_x(vp) $rail_y(vp) $lower(vp) 0.38
via2 $rail_x(vp) $lower(vp)
puts "top: drivers joined"

# Take the input network's inputs out of the left edge and its vss to the strap
foreach {net drop} {inp 4.0 inn 7.0} {
    lassign [at xin $net] x y
    set in_bottom [expr {$in_y + [lindex $bounds(sapt_input_rc) 1]}]
    vwire metal1 $x [expr {$in_bottom - $drop - 0.3}] [expr {$in_bottom + 0.5}] 0.6
    via1 $x [expr {$in_bottom - $drop}]
    hwire metal2 $macro_left $x [expr {$in_bottom - $drop}] 0.4
    label_at $net metal2 [expr {$macro_left + 0.5}] [expr {$in_bottom - $drop}]
}
lassign [at xin vss] x y
set tie_y [expr {$in_bottom - 14.0}]
vwire metal1 $x $tie_y [expr {$in_bottom + 0.5}] 0.4
hwire metal1 [expr {$x - 0.2}] [expr {$vss_strap + 0.5}] $tie_y 0.6
stack14 $vss_strap $tie_y

# Support cells: every port stands on the cell's top or bottom edge. Signals rise on metal2 to their track in the
# channel under A, the supplies rise on metal4 to the vdd rail or A's vss line, and the pins drop to the bottom edge.
proc to_track {name port layer net} {
    global lower row_top
    lassign [at $name $port] x y
    if {$layer eq "metal3"} {
        vwire metal3 $x $y [expr {$row_top + 0.8}] 0.5
        set y [expr {$row_top + 0.8}]
        via2 $x $y
    }
    vwire metal2 $x $y $lower($net) 0.38
    via2 $x $lower($net)
    lappend ::track_x($net) $x
}
proc supply {name port} {
    global row_top vdd_rail vss_line
    lassign [at $name $port] x y
    vwire metal3 $x $y [expr {$row_top + 0.8}] 2.0
    via3 $x [expr {$row_top + 0.8}]
    if {$port eq "vdd"} {
        vwire metal4 $x [expr {$row_top + 0.8}] $vdd_rail 1.0
        via4 $x $vdd_rail
    } else {
        vwire metal4 $x [expr {$row_top + 0.8}] $vss_line 1.0
        stack14 $x $vss_line
    }
}
proc to_bottom {name port net} {
    global macro_bottom
    lassign [at $name $port] x y
    vwire metal2 $x $macro_bottom $y 0.38
    label_at $net metal2 $x [expr {$macro_bottom + 0.5}]
}

foreach net $lower_nets {
    set track_x($net) {}
}
foreach net {vp b0 b1 b2 b3 b4 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 vref} {
    lappend track_x($net) $column($net)
}
lappend track_x(vp) $rail_x(vp)
for {set bit 0} {$bit < 5} {incr bit} {
    lappend track_x(b$bit) [lindex [at xdrv$bit bit] 0]
}
foreach net {ib_gin ib_a1 ib_a2} {
    lappend track_x($net) [join_pin xa $net $lower($net) metal2]
}
foreach net {ib_gin ib_a1 ib_a2 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_comp} {
    to_track xbias $net metal3 $net
}
to_track xcomp vp metal2 vp
to_track xcomp ib metal2 ib_comp
to_track xref vref metal2 vref
foreach name {xbias xcomp xref} {
    supply $name vdd
    supply $name vss
}
to_bottom xbias iref iref
foreach bit {0 1 2} {
    to_bottom xcomp c$bit comp$bit
}

# draw the lower channel's tracks, each across its own ends
foreach net $lower_nets {
    set xs $track_x($net)
    if {[llength $xs] < 2} {
        puts stderr "top: net $net has fewer than two ends in the lower channel"
        exit 1
    }
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $lower($net) $track_width
}
puts "top: support cells joined"

# Make every label a port, in the subcircuit's order, for the abstract
set ports {
    vdd inout power vss inout ground inp input analog inn input analog outp output analog outn output analog
    iref input analog cut0 input signal cut1 input signal cut2 input signal cut3 input signal cut4 input signal
    comp0 input signal comp1 input signal comp2 input signal
}
set index 1
foreach {port direction use} $ports {
    select top cell
    findlabel $port
    port make $index
    port class $direction
    port use $use
    incr index
}

# write the cell and its abstract
select top cell
lassign [box size] width height
puts [format "top: %s is %.2f x %.2f um" $cell [expr {$width * 0.005}] [expr {$height * 0.005}]]
gds write $cell
lef write $cell -hide
quit -noprompt
