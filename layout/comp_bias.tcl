# Compensation bias layout

set cell $::env(CELL)
if {$cell ne "sapt_comp_bias"} {
    puts stderr "comp_bias.tcl: unknown cell $cell"
    quit -noprompt
}
set root [file normalize [file join [file dirname [info script]] ..]]

# Read the stripe lengths and the Miller capacitor from the schematic
set netlist [open [file join $root spice sapt_comp_bias.spice]]
set text [read $netlist]
close $netlist
foreach {name pattern} {base XRbase0 seg0 XRseg0 seg1 XRseg1_0 seg2 XRseg2_0 zero XRzero0} {
    if {![regexp "\n$pattern \[^\n\]* w=1.41 l=(\[0-9.\]+)" $text -> length($name)]} {
        puts stderr "comp_bias.tcl: no 1.41 um stripe $pattern in spice/sapt_comp_bias.spice"
        quit -noprompt
    }
}
regexp {\nXCmiller [^\n]* W=([0-9.]+) L=([0-9.]+)} $text -> miller_w miller_l
puts "comp_bias: stripes base $length(base), segments $length(seg0) $length(seg1) $length(seg2),\
    nulling $length(zero), Miller $miller_w x $miller_l um"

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

proc tag {name layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Place a generated device with its origin at x, y
set generated [dict create]
proc device {x y gencell args} {
    global generated
    set key "$gencell $args"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell [dict get $generated $key] child 0 0
}

# Place a MOSFET by its channel's x and its diffusion's bottom edge
# With nf = 1 the generator puts the diffusion centre 0.155 um (nfet) or 0.18 um (pfet) from its origin, away
# from the gate contact. Returns the diffusion, the gate contact bar and both source and drain strips.
proc mos {model x bottom w l gate} {
    set pfet [string match *pfet* $model]
    set offset [expr {$pfet ? 0.18 : 0.155}]
    set gap [expr {$pfet ? 0.205 : 0.16}]
    set top [expr {$bottom + $w}]
    if {$gate eq "top"} {
        device $x [expr {$bottom + $w / 2.0 + $offset}] sky130_fd_pr__$model \
            w $w l $l nf 1 guard 0 topc 1 botc 0
        set bar [list [expr {$top + $gap}] [expr {$top + $gap + 0.23}]]
    } else {
        device $x [expr {$bottom + $w / 2.0 - $offset}] sky130_fd_pr__$model \
            w $w l $l nf 1 guard 0 topc 0 botc 1
        set bar [list [expr {$bottom - $gap - 0.23}] [expr {$bottom - $gap}]]
    }
    set half [expr {$l / 2.0}]
    return [dict create x $x bottom $bottom top $top bar $bar half [expr {max($half - 0.02, 0.145)}] \
        left [list [expr {$x - $half - 0.26}] [expr {$x - $half - 0.03}]] \
        right [list [expr {$x + $half + 0.03}] [expr {$x + $half + 0.26}]]]
}

# Record where a net meets a horizontal track
proc track {net y x} {
    global tracks
    set key "$net $y"
    if {![dict exists $tracks $key]} {
        dict set tracks $key [list $x $x]
    }
    lassign [dict get $tracks $key] low high
    dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set tracks [dict create]

# Run a source or drain strip to a track, or up into a rail
proc strip_to {device side y net} {
    lassign [dict get $device $side] x1 x2
    set top [dict get $device top]
    rect metal1 $x1 [expr {$top - 0.1}] $x2 $y
    if {$net ne ""} {
        set x [expr {($x1 + $x2) / 2.0}]
        via1 $x $y
        track $net $y $x
    }
}

# Take a gate down to its track
proc gate_to {device y net} {
    set x [dict get $device x]
    lassign [dict get $device bar] low high
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $high
    via1 $x $y
    track $net $y $x
}

# Tie the gate and drain of a dummy to its source, which runs up into the rail
proc dummy {device rail} {
    lassign [dict get $device left] x1 x2
    lassign [dict get $device bar] low high
    set x [dict get $device x]
    rect metal1 $x1 $low $x2 [expr {[dict get $device bottom] + 0.1}]
    rect metal1 $x1 $low [expr {$x - [dict get $device half] + 0.3}] $high
    strip_to $device left $rail ""
    strip_to $device right $rail ""
}

# Lay a rail from the left edge over a tap strip
proc rail {kind x1 x2 y} {
    set contact [expr {$kind eq "psubdiff" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 0 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Set out the floor plan
# Rows of devices fill the left part, each with gate tracks below it, drain tracks above it and its rail on top.
# Signal trunks on metal3 join the rows on the right, the supplies run on metal3 along the left edge and the
# Miller capacitor sits in the upper right corner.
# Tracks and trunks keep o1 away from d1, x and r, and pg or the tail between x and r, because their coupling
# cost the replica loop up to 3.7 degrees of margin in the first drawing.
# The top cell reaches a port only where its stub meets the cell's edge: vss, vdd, ib and vp on the top edge,
# the pins on the bottom edge. Both edges stand 2 um clear of the rest of the cell, so only the stubs touch them.
set vss_x 0.5
set vdd_x 2.0
set ib_x 9.5
set pin_x {8.0 11.0 14.0}
set top_edge 71.0
set bottom_edge -2.0
set trunk_x [dict create x 60.5 pg 61.9 r 63.3 d1 64.7 tail 66.1 o1 67.5 vp 68.9]
set mim_left 70.4

# Draw row 1, the replica at the bottom edge and the bias mirror
# The replica units are generated and placed as the array's unit switches, gate contact below.
puts "comp_bias: row 1, replica and bias mirror"
set bottom 2.2
set rail_y 6.8
set units {D R R R R D}
for {set i 0} {$i < 6} {incr i} {
    set unit [mos nfet_01v8 [expr {6.0 + 3.0 * $i}] $bottom 0.5 1.45 bottom]
    if {[lindex $units $i] eq "D"} {
        dummy $unit $rail_y
        continue
    }
    gate_to $unit 0.5 vp
    strip_to $unit left $rail_y ""
    strip_to $unit right 4.8 x
}
foreach {name x} {D 26.5 pref 31.5 bias 36.5 D 41.5} {
    set unit [mos nfet_01v8 $x $bottom 2 4 bottom]
    if {$name eq "D"} {
        dummy $unit $rail_y
        continue
    }
    gate_to $unit 1.1 ib
    strip_to $unit left $rail_y ""
    strip_to $unit right [expr {$name eq "pref" ? 5.4 : 6.0}] [expr {$name eq "pref" ? "pg" : "ib"}]
}
rail psubdiff 3.0 44.0 $rail_y

# Join the bias diode's gate and drain tracks at the left end
rect metal1 3.35 1.1 3.65 6.0
via1 3.5 1.1
via1 3.5 6.0
track ib 1.1 3.5
track ib 6.0 3.5
track vp 0.5 3.5

# Draw row 2, the amplifier loads and the output stage, each set centred on the row
# A is the load diode, B the mirrored load and C the output stage at 2.5 loads.
puts "comp_bias: row 2, loads and output stage"
set bottom 9.8
set rail_y 13.3
set units {D C C A B C B A C C D}
for {set i 0} {$i < 11} {incr i} {
    set unit [mos nfet_01v8 [expr {6.5 + 5.0 * $i}] $bottom 1 4 bottom]
    set kind [lindex $units $i]
    if {$kind eq "D"} {
        dummy $unit $rail_y
        continue
    }
    strip_to $unit left $rail_y ""
    switch $kind {
        A {
            gate_to $unit 7.7 d1
            strip_to $unit right 11.3 d1
        }
        B {
            gate_to $unit 7.7 d1
            strip_to $unit right 12.5 o1
        }
        C {
            gate_to $unit 8.9 o1
            strip_to $unit right 11.9 vp
        }
    }
}
rail psubdiff 3.0 59.0 $rail_y

# Draw the input pair, ABBA twice, in the PMOS well
puts "comp_bias: row 3, input pair"
set bottom 16.6
set rail_y 21.1
set units {D D A B B A A B B A D D}
for {set i 0} {$i < 12} {incr i} {
    set unit [mos pfet_01v8 [expr {8.0 + 3.0 * $i}] $bottom 2 2 bottom]
    set kind [lindex $units $i]
    if {$kind eq "D"} {
        dummy $unit $rail_y
        continue
    }
    strip_to $unit left 19.7 tail
    if {$kind eq "A"} {
        gate_to $unit 14.6 r
        strip_to $unit right 19.1 d1
    } else {
        gate_to $unit 15.6 x
        strip_to $unit right 20.3 o1
    }
}
rail nsubdiff 4.5 44.5 $rail_y

# Draw the mirror block, three rows of eleven units between dummies
# Every set is placed in slots that mirror each other through the block's centre, so that all five share one
# centroid: D is the diode, R the tap string current, X the replica current, T the tail and O the output.
puts "comp_bias: rows 4 to 6, mirror block"
set block {
    {T X O R X T O D X O T}
    {O X T D O D O D T X O}
    {T O X D O T X R O X T}
}
set drain_net {D pg R r X x T tail O vp}
set drain_offset {x 3.2 pg 3.8 r 4.4 tail 5.0 vp 5.6}
for {set row 0} {$row < 3} {incr row} {
    set base [expr {21.9 + 7.2 * $row}]
    set rail_y [expr {$base + 6.4}]
    for {set column 0} {$column < 13} {incr column} {
        set unit [mos pfet_01v8_lvt [expr {6.5 + 3.0 * $column}] [expr {$base + 1.7}] 1 2 bottom]
        if {$column == 0 || $column == 12} {
            dummy $unit $rail_y
            continue
        }
        set net [dict get $drain_net [lindex $block $row [expr {$column - 1}]]]
        gate_to $unit [expr {$base + 0.5}] pg
        strip_to $unit left $rail_y ""
        strip_to $unit right [expr {$base + [dict get $drain_offset $net]}] $net
    }
    rail nsubdiff 4.5 44.5 $rail_y
}
rect nwell 4.3 14.1 44.7 43.3

# Draw the tap string and the nulling resistor, bottoms in line
# The string runs from the base's vss end on the left to r, then a dummy, then the nulling resistor from o1 to
# the Miller capacitor. A stripe's heads are 2.28 um long.
puts "comp_bias: resistor row"
set stripe_pitch 1.89
set stripe_x0 18.5
set row_bottom 47.5
set stripes [list D $length(seg2) base $length(base) base $length(base) base $length(base) base $length(base) \
    base $length(base) seg0 $length(seg0) seg1 $length(seg1) seg1 $length(seg1) seg2 $length(seg2) \
    seg2 $length(seg2) seg2 $length(seg2) seg2 $length(seg2) D $length(zero) zero $length(zero) \
    zero $length(zero) zero $length(zero) zero $length(zero) zero $length(zero) D $length(zero)]
set index 0
foreach {kind stripe} $stripes {
    set x [expr {$stripe_x0 + $stripe_pitch * $index}]
    set head [expr {$stripe / 2.0 + 2.28}]
    device $x [expr {$row_bottom + $head}] sky130_fd_pr__res_high_po_1p41 w 1.41 l $stripe nx 1 guard 0
    dict set stripe_x $index $x
    dict set stripe_top $index [list [expr {$row_bottom + 2.225 + $stripe}] [expr {$row_bottom + 4.33 + $stripe}]]
    incr index
}
set bottom_pad [list [expr {$row_bottom + 0.23}] [expr {$row_bottom + 2.335}]]

# Link neighbouring heads in series, bottom or top
proc link {first second end} {
    global stripe_x stripe_top bottom_pad
    if {$end eq "bottom"} {
        lassign $bottom_pad low high
    } else {
        lassign [dict get $stripe_top $first] low1 high1
        lassign [dict get $stripe_top $second] low2 high2
        set low [expr {max($low1, $low2)}]
        set high [expr {min($high1, $high2)}]
    }
    rect metal1 [expr {[dict get $stripe_x $first] - 0.655}] $low [expr {[dict get $stripe_x $second] + 0.655}] $high
}
foreach {first second end} {1 2 top 2 3 bottom 3 4 top 4 5 bottom 5 6 top 6 7 bottom 7 8 top 8 9 bottom
        9 10 top 10 11 bottom 11 12 top 14 15 top 15 16 bottom 16 17 top 17 18 bottom} {
    link $first $second $end
}

# Drop each tap from a bottom head to its track
set tap_y [dict create vss 43.9 o1 44.5 r 45.1 mid2 45.7 mid1 46.3 mid0 46.9]
proc drop {x net} {
    global tap_y bottom_pad
    set y [dict get $tap_y $net]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[lindex $bottom_pad 0] + 0.3}]
    via1 $x $y
    track $net $y $x
}
drop [dict get $stripe_x 1] vss
drop [expr {([dict get $stripe_x 6] + [dict get $stripe_x 7]) / 2.0}] mid1
drop [expr {([dict get $stripe_x 8] + [dict get $stripe_x 9]) / 2.0}] mid2
drop [dict get $stripe_x 12] r
drop [dict get $stripe_x 14] o1

# Bring mid0 down from its top link on metal2, between the two stripes
set x [expr {([dict get $stripe_x 5] + [dict get $stripe_x 6]) / 2.0}]
lassign [dict get $stripe_top 6] low high
set y [expr {$low + 0.3}]
via1 $x $y
rect metal2 [expr {$x - 0.15}] [dict get $tap_y mid0] [expr {$x + 0.15}] $y
track mid0 [dict get $tap_y mid0] $x

# Tie both heads of every dummy stripe to vss
foreach index {0 13 19} {
    set x [dict get $stripe_x $index]
    set top_y [expr {[lindex [dict get $stripe_top $index] 0] + 0.3}]
    set bottom_y [expr {[lindex $bottom_pad 0] + 0.5}]
    via1 $x $top_y
    via1 $x $bottom_y
    rect metal2 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $top_y
    drop $x vss
}
puts "comp_bias: stripes at $stripe_x0 to [dict get $stripe_x [expr {$index - 1}]] um"

# Place the segment shorts under the pin inverters, gate contacts on top
# Each short's strips run down past the tap tracks, with their vias pushed outward, clear of the other strip.
puts "comp_bias: segment shorts and pin inverters"
set mim_top 69.0
foreach bit {0 1 2} x $pin_x nets {{mid1 mid0} {mid2 mid1} {r mid2}} {
    set short [mos nfet_01v8 $x 48.0 8 0.15 top]
    foreach side {left right} net $nets sign {-1 1} {
        lassign [dict get $short $side] x1 x2
        set y [dict get $tap_y $net]
        rect metal1 $x1 [expr {$y - 0.19}] $x2 48.1
        via1 [expr {$x + $sign * 0.335}] $y
        track $net $y [expr {$x + $sign * 0.335}]
    }

    # Invert the pin
    set nfet [mos nfet_01v8 $x 58.0 0.5 0.15 top]
    set pfet [mos pfet_01v8 $x 59.7 1 0.15 bottom]
    rect metal1 [expr {$x - 0.145}] 58.66 [expr {$x + 0.145}] 59.495
    rect metal1 [expr {$x - 0.335}] 57.25 [expr {$x - 0.105}] 58.1
    rect metal1 [expr {$x - 0.335}] 60.6 [expr {$x - 0.105}] 61.5
    rect metal1 [expr {$x + 0.105}] 58.0 [expr {$x + 0.8}] 58.3
    rect metal1 [expr {$x + 0.105}] 60.4 [expr {$x + 0.8}] 60.7
    rect metal1 [expr {$x + 0.5}] 58.0 [expr {$x + 0.8}] 60.7

    # Take the pin down to the bottom edge on metal3, over the rows, and the inverted pin to the short's gate
    via1 $x 59.08
    via2 $x 59.08
    rect metal3 [expr {$x - 0.2}] [expr {$bottom_edge + 1.0}] [expr {$x + 0.2}] 59.08
    via2 $x [expr {$bottom_edge + 1.0}]
    rect metal2 [expr {$x - 0.25}] $bottom_edge [expr {$x + 0.25}] [expr {$bottom_edge + 1.0}]
    via1 [expr {$x + 0.65}] 59.0
    rect metal2 [expr {$x + 0.5}] 56.6 [expr {$x + 0.8}] 59.0
    via1 [expr {$x + 0.65}] 56.6
    rect metal1 [expr {$x - 0.145}] 56.16 [expr {$x + 0.84}] 56.39
    rect metal1 [expr {$x + 0.46}] 56.16 [expr {$x + 0.84}] 56.79
    tag c$bit metal2 [expr {$x - 0.25}] $bottom_edge [expr {$x + 0.25}] [expr {$bottom_edge + 0.3}]
}
rail psubdiff 6.0 16.0 57.25
rail nsubdiff 6.6 15.4 61.5
rect nwell 6.4 59.2 15.6 62.1

# Place the Miller capacitor in the upper right corner and join its plates
# Magic wants 1.34 um between the capacitor and any other metal3, even on its own net, so vp runs under the
# capacitor and meets the bottom plate at its right edge, where the plate reaches 1.66 um past the capacitor.
# The top plate meets the nulling resistor on metal4.
set mim_half_w [expr {$miller_w / 2.0 + 0.93}]
set mim_half_l [expr {$miller_l / 2.0 + 0.2}]
set mim_x [expr {$mim_left + $mim_half_w}]
set mim_y [expr {$mim_top - $mim_half_l}]
set mim_right [expr {$mim_x + $mim_half_w}]
set joint_y [expr {$mim_y - $mim_half_l - 2.6}]
device $mim_x $mim_y sky130_fd_pr__cap_mim_m3_1 w $miller_w l $miller_l
rect metal3 [expr {[dict get $trunk_x vp] - 0.2}] $joint_y [expr {$mim_right + 0.6}] [expr {$joint_y + 0.6}]
rect metal3 $mim_right $joint_y [expr {$mim_right + 0.6}] $mim_y
set x [dict get $stripe_x 18]
set y [expr {[lindex [dict get $stripe_top 18] 0] + 1.0}]
via1 $x $y
via2 $x $y
via3 $x $y
rect metal4 [expr {$x - 0.35}] [expr {$y - 0.3}] [expr {$mim_x - $mim_half_w + 0.8}] [expr {$y + 0.3}]

# Join the rails to the supply straps on the left edge
foreach y {6.8 13.3 57.25} {
    via1 $vss_x $y
    via2 $vss_x $y
}
via2 $vss_x [dict get $tap_y vss]
track vss [dict get $tap_y vss] $vss_x
foreach y {21.1 28.3 35.5 42.7 61.5} {
    via1 $vdd_x $y
    via2 $vdd_x $y
}
rect metal3 [expr {$vss_x - 0.5}] 6.45 [expr {$vss_x + 0.5}] 57.55
rect metal3 [expr {$vdd_x - 0.5}] 20.8 [expr {$vdd_x + 0.5}] 61.8

# Widen the supply straps into stubs at the top edge, vdd stepped right past the end of the vss strap
rect metal3 [expr {$vss_x - 0.5}] 57.55 [expr {$vss_x + 0.5}] 62.3
rect metal3 0 62.3 2.4 $top_edge
rect metal3 [expr {$vdd_x - 0.5}] 60.8 6.8 61.8
rect metal3 4.6 60.8 6.8 $top_edge

# Take ib up on metal3 between the first two pins and on to the top edge on metal2
via2 $ib_x 6.0
rect metal3 [expr {$ib_x - 0.2}] 6.0 [expr {$ib_x + 0.2}] 65.0
via2 $ib_x 65.0
rect metal2 [expr {$ib_x - 0.25}] 65.0 [expr {$ib_x + 0.25}] $top_edge

# Draw the tracks, the trunks to the right, and join them
dict for {key span} $tracks {
    lassign $key net y
    lassign $span low high
    set end 0.19
    if {[dict exists $trunk_x $net]} {
        set high [expr {max($high, [dict get $trunk_x $net])}]
        set end 0.23
        via2 [dict get $trunk_x $net] $y
        dict lappend trunk_y $net $y
    }
    rect metal2 [expr {$low - 0.19}] [expr {$y - 0.15}] [expr {$high + $end}] [expr {$y + 0.15}]
}
dict for {net x} $trunk_x {
    set ys [lsort -real [dict get $trunk_y $net]]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.35}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.35}]
}

# Run vp up to the top edge on metal2 from its highest track, left of the Miller capacitor
set vp_x [dict get $trunk_x vp]
set y [lindex [lsort -real [dict get $trunk_y vp]] end]
rect metal2 [expr {$vp_x - 0.25}] $y [expr {$vp_x + 0.25}] $top_edge

# Label the remaining ports
set label_y [expr {$top_edge - 0.3}]
tag vss metal3 0 $label_y 2.4 $top_edge
tag vdd metal3 4.6 $label_y 6.8 $top_edge
tag ib metal2 [expr {$ib_x - 0.25}] $label_y [expr {$ib_x + 0.25}] $top_edge
tag vp metal2 [expr {$vp_x - 0.25}] $label_y [expr {$vp_x + 0.25}] $top_edge

# Write the cell
select top cell
puts "comp_bias: $cell is [box size]"
gds write $cell
quit -noprompt
