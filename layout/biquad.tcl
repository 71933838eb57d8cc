# Biquad assemblies

drc off
snap internal
set cell $::env(CELL)
set tag [string map {sapt_ {}} $cell]

# Each biquad: its arrays by node pair (the damped pair second), its transconductors with their pins' nets, its
# CMFBs with their node pair and bias, the bus pairs from the lowest, and the nets that leave as ports.
switch $cell {
    sapt_biquad_a {
        set arrays {xc2p sapt_cap_array xc2n sapt_cap_array xc1p sapt_cap_array_damped xc1n sapt_cap_array_damped}
        set transconductors {
            xgin sapt_ota_13 {inp inp inn inn o1p n1p o1n n1n}
            xa1 sapt_ota_13_24 {inp n1p inn n1n o1p n2p o1n n2n o2p n1n o2n n1p}
            xa2 sapt_ota_13_13 {inp n2p inn n2n o1p n1n o1n n1p o2p n3p o2n n3n}
        }
        set cmfbs {xcm1 sapt_cmfb_50 n1p n1n ib_cm1 xcm2 sapt_cmfb_13 n2p n2n ib_cm2}
        set pairs {n1 n2}
        set bus_ports {n2p n2n}
    }
    sapt_biquad_b {
        set arrays {xc4p sapt_cap_array_n4 xc4n sapt_cap_array_n4 xc3p sapt_cap_array_damped xc3n sapt_cap_array_damped}
        set transconductors {
            xb1 sapt_ota_13_10 {inp n3p inn n3n o1p n4p o1n n4n o2p n3n o2n n3p}
            xb2 sapt_ota_13 {inp n4p inn n4n o1p n3n o1n n3p}
        }
        set cmfbs {xcm3 sapt_cmfb_36 n3p n3n ib_cm3 xcm4 sapt_cmfb_13 n4p n4n ib_cm4}
        set pairs {n3 n4}
        set bus_ports {n3p n3n n4p n4n}
    }
    default {
        puts stderr "biquad.tcl: unknown cell $cell"
        quit -noprompt
    }
}

# read the drawn leaf cells as they are
gds readonly true
set leaves [lsort -unique [concat [dict values $arrays] [lmap {name leaf pins} $transconductors {set leaf}] \
    [lmap {name leaf p n bias} $cmfbs {set leaf}]]]
foreach leaf $leaves {
    gds read $leaf.gds
}
cellname create $cell
load $cell
puts "$tag: leaf cells read"

# Draw in um on the 5 nm grid. box values takes internal units and prints nothing, unlike box.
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

proc via4 {x y} {
    square metal4 $x $y 0.59
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

proc label_at {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Place an instance with its origin at x, y. Orientation v turns it upside down, 180 also mirrors it.
proc place {leaf name orientation x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orientation eq ""} {
        getcell $leaf child 0 0
    } else {
        getcell $leaf $orientation child 0 0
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

# Find the centre of a port label in a leaf, so the wiring follows the leaf scripts.
proc pin {leaf name} {
    load $leaf
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $::cell
    return [list [expr {($x1 + $x2) / 2 * 0.005}] [expr {($y1 + $y2) / 2 * 0.005}]]
}

# measure the leaves
foreach leaf $leaves {
    set bounds($leaf) [extent $leaf]
}
proc left {leaf} { return [lindex $::bounds($leaf) 0] }
proc right {leaf} { return [lindex $::bounds($leaf) 2] }
proc width {leaf} { return [expr {[right $leaf] - [left $leaf]}] }

# set the floorplan
set gap 10.0
set pair_gap 4.0
set top_line [lindex $bounds(sapt_ota_13) 3]
set array_leaf [dict create {*}$arrays]
set array_y [expr {$top_line + [lindex $bounds([lindex $arrays 1]) 1]}]

# Mirror each node pair about its own centre line, so the collectors of both arrays face each other.
set x 0.0
foreach {positive negative} [dict keys $array_leaf] {
    set leaf [dict get $array_leaf $positive]
    set array_x($positive) [expr {$x + [right $leaf]}]
    set array_x($negative) [expr {$x + [width $leaf] + $pair_gap - [left $leaf]}]
    set x [expr {$x + 2 * [width $leaf] + $pair_gap + $gap}]
}
set row [concat [lmap {name leaf pins} $transconductors {list $name $leaf}] \
    [lmap {name leaf p n bias} $cmfbs {list $name $leaf}]]
foreach {name leaf} [concat {*}$row] {
    set cell_x($name) [expr {$x - [left $leaf]}]
    set x [expr {$x + [width $leaf] + $gap}]
}
set macro_right [expr {$x - $gap + 5.0}]

# place the instances
dict for {name leaf} $array_leaf {
    place $leaf $name [expr {[string index $name end] eq "p" ? "180" : "v"}] $array_x($name) $array_y
}
foreach {name leaf} [concat {*}$row] {
    place $leaf $name "" $cell_x($name) 0
}
puts "$tag: instances placed"

# convert array coordinates to the cell's
proc array_point {name x y} {
    global array_x array_y
    set sign [expr {[string index $name end] eq "p" ? -1 : 1}]
    return [list [expr {$array_x($name) + $sign * $x}] [expr {$array_y - $y}]]
}

# Set the bus levels. The integrating nets run on metal5 above every cell, each pair side by side
# between two vss shields, so both lines of a pair see the same neighbours. The lines of a pair are
# spaced wider than the kit asks, because their coupling counts twice for a differential signal.
set bus_width 1.6
set bus_pitch 3.6
set pair_pitch 6.0
set level [expr {$top_line + 6.5}]
lassign $pairs low_pair high_pair
foreach {net step} [list shield_low $bus_pitch ${low_pair}n $pair_pitch ${low_pair}p $bus_pitch \
        shield_middle $bus_pitch ${high_pair}n $pair_pitch ${high_pair}p $bus_pitch shield_high 2.2] {
    set bus_y($net) $level
    set level [expr {$level + $step}]
}
set macro_top $level
set macro_bottom -8.0
set vdd_y [expr {$top_line + 3.5}]
set supply_width 4.0
set vss_y -4.0
set vref_y 200.0

# Remember every drop onto the bus, so that both lines of a pair can be drawn equally long.
set bus_nets [concat {*}[lmap pair $pairs {list ${pair}p ${pair}n}]]
foreach net $bus_nets {
    set bus_low($net) 1e9
    set bus_high($net) -1e9
}
proc drop {net x {contact 1}} {
    global bus_y bus_low bus_high
    if {$contact} {
        via4 $x $bus_y($net)
    }
    set bus_low($net) [expr {min($bus_low($net), $x)}]
    set bus_high($net) [expr {max($bus_high($net), $x)}]
}

# Join the top plates to the bus. The via4 pad sits just below the left end of the top-plate bus.
foreach name [dict keys $array_leaf] {
    set net n[string index $name end-1][string index $name end]
    lassign [pin [dict get $array_leaf $name] top] x y
    lassign [array_point $name $x [expr {$y - 0.86}]] x y
    via4 $x $y
    rect metal5 [expr {$x - $bus_width / 2}] $y [expr {$x + $bus_width / 2}] $bus_y($net)
    drop $net $x 0
}

# join the bit lines under the arrays
set lowest [tcl::mathfunc::min {*}[lmap leaf [lsort -unique [dict values $array_leaf]] {
    expr {$array_y - [lindex $bounds($leaf) 3]}
}]]
set index 0
foreach net {vp b0 b1 b2 b3 b4} {
    set line_y [expr {$lowest - 2.5 - $index}]
    set xs {}
    dict for {name leaf} $array_leaf {
        lassign [pin $leaf $net] x y
        lassign [array_point $name $x [expr {$y + 0.4}]] x y
        rect metal3 [expr {$x - 0.25}] [expr {$line_y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.5}]
        square via3 $x $line_y 0.16
        lappend xs $x
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal4 [expr {$low - 1.5}] [expr {$line_y - 0.25}] [expr {$high + 0.25}] [expr {$line_y + 0.25}]
    label_at $net metal4 [expr {$low - 1.0}] $line_y
    incr index
}

# drop the array vss spines to the vss line
dict for {name leaf} $array_leaf {
    lassign [pin $leaf vss] x y
    lassign [array_point $name $x $y] x y
    rect metal1 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] $y
}

# Take each transconductor pin up on metal4. Inputs leave through the metal4 strip of their own
# input capacitor, the only metal4 that reaches them past the metal1 and metal2 of the pair.
set output_x {o1p -20.0 o1n 20.0 o2p 26.0 o2n -26.0}
proc riser {x y net} {
    global bus_y macro_top
    if {[info exists bus_y($net)]} {
        rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $bus_y($net)
        drop $net $x
    } else {
        rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $macro_top
        label_at $net metal4 $x [expr {$macro_top - 0.5}]
    }
}
foreach {name leaf pins} $transconductors {
    set origin $cell_x($name)
    foreach {pin net} $pins {
        switch $pin {
            inp {
                riser [expr {$origin + 2.33}] 63.76 $net
            }
            inn {
                riser [expr {$origin - 2.33}] 63.76 $net
            }
            default {
                set x [expr {$origin + [dict get $output_x $pin]}]
                set y [lindex [pin $leaf $pin] 1]
                via3 $x $y
                riser $x $y $net
            }
        }
    }

    # Join vdd, vss and ib. The ib line is taken at its left end, clear of the tail buses.
    set y [lindex [pin $leaf vdd] 1]
    foreach side {-30.0 30.0} {
        set x [expr {$origin + $side}]
        rect metal1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$vdd_y + 1.0}]
        foreach offset {-0.6 0.6} {
            via1 $x [expr {$vdd_y + $offset}]
            via2 $x [expr {$vdd_y + $offset}]
        }
    }
    set y [lindex [pin $leaf vss] 1]
    foreach side {-45.0 45.0} {
        rect metal1 [expr {$origin + $side - 0.5}] $vss_y [expr {$origin + $side + 0.5}] $y
    }
    set x [expr {$origin + [left $leaf] - $gap / 2}]
    set y [lindex [pin $leaf ib] 1]
    via1 [expr {$origin - 36.3}] $y
    rect metal2 $x [expr {$y - 0.15}] [expr {$origin - 36.3}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] $macro_bottom [expr {$x + 0.15}] [expr {$y + 0.15}]
    label_at ib_[string range $name 1 end] metal2 $x [expr {$macro_bottom + 0.5}]
}
puts "$tag: transconductors wired"

# Take the CMFB pins out. np and nn leave the left ends of their bus lines on metal4, and the
# vref and ib taps sit a little right of the labels at the left ends of their tracks.
foreach {name leaf net_p net_n bias} $cmfbs {
    set origin $cell_x($name)
    foreach {port net offset} [list np $net_p 0.0 nn $net_n 1.8] {
        lassign [pin $leaf $port] x y
        set x [expr {$origin + $x + $offset}]
        via3 $x $y
        riser $x $y $net
    }

    # bring ib to the top edge
    lassign [pin $leaf ib] x y
    set x [expr {$origin + $x + 5.4}]
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$vref_y - 5.0}]
    via3 $x [expr {$vref_y - 5.0}]
    riser $x [expr {$vref_y - 5.0}] $bias

    # tap vref
    lassign [pin $leaf vref] x y
    set x [expr {$origin + $x + 1.2}]
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $vref_y
    lappend vref_xs $x

    # join vss, and take vdd out at the right end of its track
    rect metal1 [expr {$origin + 5.0}] $vss_y [expr {$origin + 6.0}] 1.0
    set y [lindex [pin $leaf vdd] 1]
    set x [expr {$origin + [right $leaf] + 2.0}]
    rect metal2 [expr {$origin + [right $leaf] - 0.3}] [expr {$y - 0.23}] [expr {$x + 0.4}] [expr {$y + 0.23}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.23}] [expr {$x + 0.4}] [expr {$vdd_y + 1.0}]
    foreach offset {-0.6 0.6} {
        via2 $x [expr {$vdd_y + $offset}]
    }
}
set low [tcl::mathfunc::min {*}$vref_xs]
set high [tcl::mathfunc::max {*}$vref_xs]
rect metal3 [expr {$low - 0.3}] [expr {$vref_y - 0.3}] [expr {$high + 0.3}] [expr {$vref_y + 0.3}]
via3 $high $vref_y
riser $high $vref_y vref
puts "$tag: CMFBs wired"

# Draw the bus. Each line starts at its own array, and both lines of a pair get the longer length.
foreach {net other} [concat {*}[lmap pair $pairs {list ${pair}p ${pair}n ${pair}n ${pair}p}]] {
    set length [expr {max($bus_high($net) - $bus_low($net), $bus_high($other) - $bus_low($other))}]
    set line_low($net) [expr {$bus_low($net) - $bus_width / 2}]
    set line_high($net) [expr {$bus_low($net) + $length + $bus_width / 2}]
    rect metal5 $line_low($net) [expr {$bus_y($net) - $bus_width / 2}] $line_high($net) \
        [expr {$bus_y($net) + $bus_width / 2}]
}
foreach net $bus_ports {
    label_at $net metal5 [expr {$line_low($net) + 1.0}] $bus_y($net)
}

# Draw the shields. The lower two start clear of the array risers that pass their level.
set clear [expr {1.5 * $bus_width}]
set line_low(shield_low) [expr {$bus_low(${low_pair}n) + $clear}]
set line_high(shield_low) [expr {max($line_high(${low_pair}n), $line_high(${low_pair}p))}]
set line_low(shield_middle) [expr {$bus_low(${high_pair}n) + $clear}]
set line_high(shield_middle) [expr {max($line_high(${low_pair}p), $line_high(${high_pair}n))}]
set line_low(shield_high) $line_low(${high_pair}p)
set line_high(shield_high) [expr {max($line_high(${high_pair}n), $line_high(${high_pair}p))}]
lassign $transconductors first_name first_leaf
set shield_x [expr {$cell_x($first_name) + [left $first_leaf] - 7.5}]
foreach shield {shield_low shield_middle shield_high} {
    rect metal5 $line_low($shield) [expr {$bus_y($shield) - $bus_width / 2}] $line_high($shield) \
        [expr {$bus_y($shield) + $bus_width / 2}]
    via4 $shield_x $bus_y($shield)
}
via1 $shield_x $vss_y
via2 $shield_x $vss_y
via3 $shield_x $vss_y
rect metal4 [expr {$shield_x - 0.3}] $vss_y [expr {$shield_x + 0.3}] $bus_y(shield_high)

# run the supply lines to the edges
set first_ota [expr {$cell_x($first_name) + [left $first_leaf] - 1.0}]
set half [expr {$supply_width / 2}]
rect metal3 $first_ota [expr {$vdd_y - $half}] $macro_right [expr {$vdd_y + $half}]
rect metal1 0 [expr {$vss_y - $half}] $macro_right [expr {$vss_y + $half}]
label_at vdd metal3 [expr {$macro_right - 1.0}] $vdd_y
label_at vss metal1 1.0 $vss_y

# write the cell
select top cell
lassign [box size] width height
puts [format "$tag: %s is %.2f x %.2f um" $cell [expr {$width * 0.005}] [expr {$height * 0.005}]]
gds write $cell
quit -noprompt
