# Common-mode reference

set cell sapt_vcm_ref
if {[info exists env(CELL)] && $env(CELL) ne $cell} {
    puts stderr "vcm_ref.tcl: unknown cell $env(CELL)"
    exit 1
}

# resistor stripes, count and unit length of each resistor
set r1a_stripes 49
set r1a_length 14.37
set r1b_stripes 48
set r1b_length 14.37
set r2_stripes 5
set r2_length 14.37
set r3_stripes 35
set r3_length 14.37
set stripe_width 1.41

# MIM sides
set filter_w 20
set filter_l 25
set miller_side 40

drc off
snap internal
cellname create $cell
load $cell
select clear

# paint in um on the 5 nm grid
# Box values carry their unit, since the kit's contact drawing reads the box in Magic's own units.
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc at {args} {
    box values {*}[lmap value $args {format %.3fum [grid $value]}]
}

proc rect {layer x1 y1 x2 y2} {
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# paint a square of exact size about a point
proc square {layer x y size} {
    set x1 [grid [expr {$x - $size / 2.0}]]
    set y1 [grid [expr {$y - $size / 2.0}]]
    rect $layer $x1 $y1 [expr {$x1 + $size}] [expr {$y1 + $size}]
}

proc via1 {x y} {
    square metal1 $x $y 0.46
    square metal2 $x $y 0.46
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.52
    square metal4 $x $y 0.52
    square via3 $x $y 0.32
}

proc mcon {x y} {
    square locali $x $y 0.27
    square metal1 $x $y 0.35
    square mcon $x $y 0.17
}

proc tag {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

# draw a substrate tap strip, contacted to metal1 only where asked
proc ptap {x1 y1 x2 y2 {contacted 1}} {
    rect psubdiff $x1 $y1 $x2 $y2
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    if {$horizontal} {
        set y [grid [expr {($y1 + $y2) / 2.0}]]
        rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
        if {$contacted} {
            rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        }
    } else {
        set x [grid [expr {($x1 + $x2) / 2.0}]]
        rect psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
        if {$contacted} {
            rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        }
    }
}

# generate each device once, place copies by origin
set generated [dict create]
proc device {gencell args} {
    global generated
    set key "$gencell $args"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    return [dict get $generated $key]
}

proc place {definition x y {orientation ""}} {
    at $x $y $x $y
    if {$orientation eq ""} {
        getcell $definition child 0 0
    } else {
        getcell $definition $orientation child 0 0
    }
    select clear
}

# Every vertical metal1 drop and stub is recorded, so that two nets that would touch are caught before
# the extraction.
set verticals {}
proc vertical {net x y1 y2} {
    global verticals
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend verticals [list $net $x [expr {min($y1, $y2) - 0.23}] [expr {max($y1, $y2) + 0.23}]]
}

# record the span of a channel track
proc track_use {channel net x} {
    global track_low track_high
    set key $channel,$net
    if {![info exists track_low($key)] || $x < $track_low($key)} {set track_low($key) $x}
    if {![info exists track_high($key)] || $x > $track_high($key)} {set track_high($key) $x}
}

# drop a pin onto its channel track, or raise a stub up to it
proc drop {channel net x y} {
    global track_y
    vertical $net $x $track_y($channel,$net) $y
    via1 $x $track_y($channel,$net)
    track_use $channel $net $x
}

# place a MOSFET in its own ring, gate contact at the bottom, ring contacted at its top edge
# The offsets are those of the kit's generator for nf = 1.
proc mos {model w l x edge} {
    if {[string match *pfet* $model]} {
        set ring 0.74
        set offset 0.18
        set gap 0.025
    } else {
        set ring 0.715
        set offset 0.155
        set gap 0.005
    }
    set y [expr {$edge - $w / 2.0 - $ring}]
    set definition [device $model w $w l $l nf 1 guard 1 glc 0 grc 0 gtc 1 gbc 0 topc 0 botc 1]
    place $definition $x $y
    mcon $x [expr {$edge - 0.085}]
    return [dict create x $x l $l bottom [expr {$y - $w / 2.0 + $offset}] bar [expr {$y - $w / 2.0 - $gap}]]
}

# drop the three pins of a device
# A strip cannot leave past the gate contact, so it jogs outward first.
proc pins {channel device nets} {
    lassign $nets left gate right
    set x [dict get $device x]
    set half [expr {[dict get $device l] / 2.0}]
    set bottom [dict get $device bottom]
    rect metal1 [expr {$x - $half - 0.56}] $bottom [expr {$x - $half - 0.03}] [expr {$bottom + 0.35}]
    drop $channel $left [expr {$x - $half - 0.41}] [expr {$bottom + 0.35}]
    drop $channel $gate $x [dict get $device bar]
    rect metal1 [expr {$x + $half + 0.03}] $bottom [expr {$x + $half + 0.56}] [expr {$bottom + 0.35}]
    drop $channel $right [expr {$x + $half + 0.41}] [expr {$bottom + 0.35}]
}

# place a row of ringed devices from x, each given as {model w l nets}, and return its right end
# Rings of neighbours overlap, and a gap parts two rings.
proc row {channel x edge devices} {
    set previous ""
    foreach entry $devices {
        if {$entry eq "gap"} {
            set x [expr {$x + 1.0}]
            continue
        }
        lassign $entry model w l nets
        set half [expr {$l / 2.0 + 0.8}]
        if {$previous ne ""} {set x [expr {$x + $previous + $half}]} else {set x [expr {$x + $half}]}
        pins $channel [mos sky130_fd_pr__$model $w $l $x $edge] $nets
        set previous $half
    }
    return [expr {$x + $previous}]
}

# Order the stripes so that every resistor has its centroid on the block's middle slot. The odd resistor
# listed first takes the middle, the two others split slots 1, 2 and -3 and their mirrors, and the mirrored
# pairs are then dealt out in proportion to what each resistor has left.
proc stripe_order {counts} {
    set total 0
    foreach {name count} $counts {incr total $count}
    set half [expr {($total - 1) / 2}]
    set left [dict create {*}$counts]
    set first [lindex $counts 0]
    dict set slots 0 $first
    dict incr left $first -1
    set odd {}
    foreach {name count} $counts {
        if {[dict get $left $name] % 2} {lappend odd $name}
    }
    if {[llength $odd] != 2} {error "stripe_order: cannot centre $counts"}
    lassign $odd one two
    foreach {slot name} [list 1 $one 2 $one -3 $one -1 $two -2 $two 3 $two] {
        dict set slots $slot $name
    }
    dict incr left $one -3
    dict incr left $two -3
    set pairs [expr {$half - 3}]
    set credit [dict create]
    foreach {name count} $counts {dict set credit $name 0.0}
    for {set slot 4} {$slot <= $half} {incr slot} {
        set best ""
        foreach {name count} $counts {
            dict set credit $name [expr {[dict get $credit $name] + [dict get $left $name] / 2.0}]
            if {[dict get $left $name] > 0 && ($best eq "" || [dict get $credit $name] > [dict get $credit $best])} {
                set best $name
            }
        }
        dict set credit $best [expr {[dict get $credit $best] - $pairs}]
        dict set slots $slot $best
        dict set slots [expr {-$slot}] $best
    }
    foreach {name count} $counts {
        set placed [llength [lsearch -all [dict values $slots] $name]]
        if {$placed != $count} {error "stripe_order: $name has $placed stripes, not $count"}
    }
    return [list $half $slots]
}

# resistor block
# Each chain starts at its leftmost stripe. The side of its free head and its two end nets are given.
set resistors [list \
    r1a $r1a_stripes $r1a_length bottom vss a \
    r1b $r1b_stripes $r1b_length top vss b \
    r2 $r2_stripes $r2_length bottom e2 b \
    r3 $r3_stripes $r3_length bottom vss vref]
set longest [expr {max($r1a_length, $r1b_length, $r2_length, $r3_length)}]
lassign [stripe_order [list r2 $r2_stripes r1a $r1a_stripes r1b $r1b_stripes r3 $r3_stripes]] half slots
set stripes [expr {2 * $half + 3}]
set pitch 1.89
set r_left 4.0
set r_right [expr {$r_left + ($stripes - 1) * $pitch}]
set r_mid 20.0
set head_top [expr {$r_mid + $longest / 2.0 + 2.05}]
set head_bottom [expr {$r_mid - $longest / 2.0 - 2.05}]
puts "vcm_ref: resistor block of $stripes stripes, [format %.2f [expr {$r_right - $r_left + $stripe_width}]] um wide"

# set out the tracks above and below the stripes
set links {r1a r1b r2 r3}
set main_nets {vss a b vref nb pg dn tail st vdd}
set k 0
foreach net $links {
    set track_y(top,$net) [expr {$head_top + 2.4 + $k * 0.8}]
    set track_y(bottom,$net) [expr {$head_bottom - 1.0 - $k * 0.8}]
    incr k
}
set track_y(bottom,e2) [expr {$head_bottom - 1.0 - $k * 0.8}]
foreach net $main_nets {
    set track_y(main,$net) [expr {$head_top + 2.4 + $k * 0.8}]
    incr k
}
set rail_y [expr {$track_y(bottom,e2) - 1.5}]
set main_top [expr {$track_y(main,vdd) + 0.25}]

# place the stripes
for {set i 0} {$i < $stripes} {incr i} {
    set slot [expr {$i - $half - 1}]
    if {$i == 0 || $i == $stripes - 1} {
        set owner dummy
        set length $r1a_length
    } else {
        set owner [dict get $slots $slot]
        set length [set ${owner}_length]
        lappend positions($owner) $i
    }
    set x [expr {$r_left + $i * $pitch}]
    place [device sky130_fd_pr__res_high_po_1p41 w $stripe_width l $length nx 1 guard 0] $x $r_mid
    set stripe_top($i) [expr {$r_mid + $length / 2.0 + 2.05}]
    set stripe_bottom($i) [expr {$r_mid - $length / 2.0 - 2.05}]
}

# tie the dummies' heads to the vss rail
foreach i [list 0 [expr {$stripes - 1}]] {
    set x [expr {$r_left + $i * $pitch}]
    rect metal1 [expr {$x - 0.655}] $rail_y [expr {$x + 0.655}] $stripe_top($i)
}

# chain each resistor, links alternating between the two sides
foreach {name count length side first last} $resistors {
    set order [lsort -integer $positions($name)]
    set link_side [expr {$side eq "top" ? "bottom" : "top"}]
    for {set j 0} {$j < $count - 1} {incr j} {
        set here [lindex $order $j]
        set next [lindex $order [expr {$j + 1}]]
        foreach i [list $here $next] {
            set x [expr {$r_left + $i * $pitch}]
            if {$link_side eq "top"} {
                drop top $name $x [expr {$stripe_top($i) - 0.1}]
            } else {
                drop bottom $name $x [expr {$stripe_bottom($i) + 0.1}]
            }
        }
        set x1 [expr {$r_left + $here * $pitch}]
        set x2 [expr {$r_left + $next * $pitch}]
        set y $track_y($link_side,$name)
        rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        set link_side [expr {$link_side eq "top" ? "bottom" : "top"}]
    }

    # take each end to its net
    # The last stripe's free head sits on the side where the next link would go.
    foreach i [list [lindex $order 0] [lindex $order end]] end_side [list $side $link_side] net [list $first $last] {
        set x [expr {$r_left + $i * $pitch}]
        if {$end_side eq "top"} {
            drop main $net $x [expr {$stripe_top($i) - 0.1}]
        } elseif {$net eq "vss"} {
            vertical vss $x $rail_y [expr {$stripe_bottom($i) + 0.1}]
        } else {
            drop bottom $net $x [expr {$stripe_bottom($i) + 0.1}]
        }
    }
    puts "vcm_ref: $name, $count stripes of $length um at [join $order { }]"
}

# tap the substrate around the block
set tap_left [expr {$r_left - 2.6}]
set tap_right [expr {$r_right + 2.6}]
set top_tap [expr {$head_top + 1.3}]
ptap $tap_left [expr {$rail_y - 0.35}] $tap_right [expr {$rail_y + 0.35}]
rect metal1 $tap_left [expr {$rail_y - 0.45}] $tap_right [expr {$rail_y + 0.45}]
ptap [expr {$tap_left + 0.35}] [expr {$top_tap - 0.3}] [expr {$tap_right - 0.35}] [expr {$top_tap + 0.3}] 0
foreach x [list [expr {$tap_left + 0.35}] [expr {$tap_right - 0.35}]] {
    ptap [expr {$x - 0.35}] [expr {$rail_y + 0.35}] [expr {$x + 0.35}] [expr {$top_tap + 0.3}]
    vertical vss $x $rail_y $track_y(main,vss)
    via1 $x $track_y(main,vss)
    track_use main vss $x
}

# pnp array, Q1 in the middle of its eight Q2
set band_bottom [expr {$main_top + 1.5}]
set p_x [expr {$r_left + 1.0}]
set p_y $band_bottom
set q_pitch 6.44
foreach row {0 1 2} {
    foreach column {0 1 2} {
        set x [expr {$p_x + $column * $q_pitch}]
        set y [expr {$p_y + $row * $q_pitch}]
        at $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q${row}${column}
        select clear
    }
}
set p_right [expr {$p_x + 2 * $q_pitch + 6.7}]

# tie base and collector rings to vss, between the rings' own contacts
foreach row {0 1 2} {
    set y [expr {$p_y + $row * $q_pitch}]
    rect metal1 [expr {$p_x - 0.9}] [expr {$y + 0.13}] [expr {$p_right - 0.13}] [expr {$y + 1.305}]
    foreach column {0 1 2} {
        set x [expr {$p_x + $column * $q_pitch}]
        for {set k 0} {$k < 11} {incr k} {
            set cx [expr {$x + 1.09 + $k * 0.45}]
            square mcon $cx [expr {$y + 0.375}] 0.17
        }
        for {set k 0} {$k < 9} {incr k} {
            set cx [expr {$x + 1.74 + $k * 0.45}]
            square mcon $cx [expr {$y + 1.125}] 0.17
        }
    }
}
vertical vss [expr {$p_x - 0.6}] $track_y(main,vss) [expr {$p_y + 2 * $q_pitch + 1.305}]
via1 [expr {$p_x - 0.6}] $track_y(main,vss)
track_use main vss [expr {$p_x - 0.6}]

# join the emitters
set e2_x [expr {$p_x - 1.5}]
foreach row {0 1 2} {
    set y [expr {$p_y + $row * $q_pitch + 4.3}]
    foreach column {0 1 2} {
        if {$row == 1 && $column == 1} continue
        via1 [expr {$p_x + $column * $q_pitch + 3.35}] $y
    }
    rect metal2 [expr {$e2_x - 0.25}] [expr {$y - 0.15}] [expr {$p_x + 2 * $q_pitch + 3.35}] [expr {$y + 0.15}]
}
rect metal2 [expr {$e2_x - 0.25}] [expr {$p_y + 4.3}] [expr {$e2_x + 0.25}] [expr {$p_y + 2 * $q_pitch + 4.3}]
set a_x [expr {$p_right + 1.0}]
set y [expr {$p_y + $q_pitch + 2.4}]
via1 [expr {$p_x + $q_pitch + 3.35}] $y
rect metal2 [expr {$p_x + $q_pitch + 3.35}] [expr {$y - 0.15}] $a_x [expr {$y + 0.15}]
via2 $a_x $y
rect metal3 [expr {$a_x - 0.25}] $track_y(main,a) [expr {$a_x + 0.25}] $y
via2 $a_x $track_y(main,a)
track_use main a $a_x

# bring e2 up the left edge from under the stripes
track_use bottom e2 $e2_x
via2 $e2_x $track_y(bottom,e2)
via2 $e2_x [expr {$p_y + 4.3}]
rect metal3 [expr {$e2_x - 0.25}] $track_y(bottom,e2) [expr {$e2_x + 0.25}] [expr {$p_y + 4.3}]

# amplifier pair and its dummies, ABBA ABBA
puts "vcm_ref: amplifier and start-up"
set row_top [expr {$band_bottom + 12.8}]
set pair {}
foreach type {D A B B A A B B A D} position {0 1 2 3 4 5 6 7 8 9} {
    set swap [expr {$position > 4}]
    switch $type {
        D {set nets {vss vss vss}}
        A {set nets [expr {$swap ? {dn b tail} : {tail b dn}}]}
        B {set nets [expr {$swap ? {pg a tail} : {tail a pg}}]}
    }
    lappend pair [list nfet_01v8_lvt 10 4 $nets]
}

# tail mirror with its diode between the two tail fingers, then the start-up pull-down
set tail {}
foreach nets {{vss vss vss} {vss nb tail} {vss nb nb} {tail nb vss} {vss vss vss}} {
    lappend tail [list nfet_01v8 4 2 $nets]
}
set n_left [expr {$a_x + 1.5}]
set n_right [row main $n_left $row_top [concat $pair gap $tail gap \
    [list [list nfet_01v8_lvt 2 2 {vss a st}] gap [list nfet_01v8 1 1 {vss st pg}]]]]

# draw the vss rail, its drop clear of the first ring
rect metal1 [expr {$n_left - 0.8}] [expr {$row_top - 0.3}] $n_right [expr {$row_top + 0.25}]
drop main vss [expr {$n_left - 0.5}] [expr {$row_top - 0.1}]

# pmos loads, ABBA with dummies, and the start-up pull-up, in one n-well
set load {}
foreach nets {{vdd vdd vdd} {vdd dn dn} {vdd dn pg} {pg dn vdd} {dn dn vdd} {vdd vdd vdd}} {
    lappend load [list pfet_01v8_lvt 4 4 $nets]
}
set l_left [expr {$n_right + 2.5}]
set l_right [row main $l_left $row_top [concat $load gap [list [list pfet_01v8 0.5 20 {vdd vss st}]]]]
rect nwell [expr {$l_left - 0.18}] [expr {$row_top - 4 - 2 * 0.74 - 0.18}] [expr {$l_right + 0.18}] [expr {$row_top + 0.18}]
rect metal1 $l_left [expr {$row_top - 0.3}] [expr {$l_right + 0.6}] [expr {$row_top + 0.25}]
drop main vdd [expr {$l_right + 0.3}] [expr {$row_top - 0.1}]
puts "vcm_ref: amplifier row from [format %.1f $n_left] to [format %.1f $l_right] um"

# mirror rows, each above its own channel
# Rows 0 and 3 and rows 1 and 2 repeat one pattern, which puts the centroid of all four devices on the
# group's centre. The right half of a row is drawn mirrored, so that each device has as many fingers with
# its drain on either side.
set mirror_nets {vdd a b vref nb pg}
set band_top [expr {max($p_y + 2 * $q_pitch + 6.7, $row_top + 0.25)}]
set m_left $r_left
set m_pitch 11.2
set patterns {{A B C D D C B A} {C D A B B A D C} {C D A B B A D C} {A B C D D C B A}}
set drains {A a B b C vref D nb}
puts "vcm_ref: mirror"
for {set k 0} {$k < 4} {incr k} {
    set edge [expr {$band_top + 2.0 + 10.6 + $k * $m_pitch}]
    set j 0
    foreach net $mirror_nets {
        set track_y(mirror$k,$net) [expr {$edge - 4 - 2 * 0.74 - 0.8 - $j * 0.8}]
        incr j
    }
    set fingers [list [list pfet_01v8_lvt 4 16 {vdd vdd vdd}]]
    set position 0
    foreach type [lindex $patterns $k] {
        set net [dict get $drains $type]
        if {$position < 4} {set nets [list vdd pg $net]} else {set nets [list $net pg vdd]}
        lappend fingers [list pfet_01v8_lvt 4 16 $nets]
        incr position
    }
    lappend fingers [list pfet_01v8_lvt 4 16 {vdd vdd vdd}]
    set m_right [row mirror$k $m_left $edge $fingers]
    rect metal1 $m_left [expr {$edge - 0.3}] [expr {$m_right + 0.6}] [expr {$edge + 0.25}]
    drop mirror$k vdd [expr {$m_right + 0.3}] [expr {$edge - 0.1}]
    set mirror_edge($k) $edge
}
rect nwell [expr {$m_left - 0.18}] [expr {$track_y(mirror0,pg) - 0.6}] [expr {$m_right + 0.78}] [expr {$mirror_edge(3) + 0.18}]

# join the rows and the main channel, vdd on the right
set j 0
foreach net {pg nb vref b a vdd} {
    set x [expr {$m_right + 1.6 + $j * 1.0}]
    set riser_x($net) $x
    for {set k 0} {$k < 4} {incr k} {
        via2 $x $track_y(mirror$k,$net)
        track_use mirror$k $net $x
    }
    via2 $x $track_y(main,$net)
    track_use main $net $x
    rect metal3 [expr {$x - 0.25}] $track_y(main,$net) [expr {$x + 0.25}] $track_y(mirror3,$net)
    incr j
}
set riser_right [expr {$riser_x(vdd) + 0.25}]

# output filter capacitor
set f_x [expr {max($riser_right, $l_right) + 2.0 + 13.3}]
set f_y [expr {$band_bottom + $filter_l / 2.0 + 0.2}]
place [device sky130_fd_pr__cap_mim_m3_1 w $filter_w l $filter_l] $f_x $f_y
set lead_x [expr {$f_x - $filter_w / 2.0 - 3.0}]
rect metal4 $lead_x [expr {$f_y - 1.0}] [expr {$f_x - $filter_w / 2.0}] [expr {$f_y + 1.0}]
via3 $lead_x $f_y
rect metal3 [expr {$lead_x - 0.25}] $track_y(main,vref) [expr {$lead_x + 0.25}] $f_y
via2 $lead_x $track_y(main,vref)
track_use main vref $lead_x
rect metal3 [expr {$f_x - 1.0}] $track_y(main,vss) [expr {$f_x + 1.0}] $f_y
via2 $f_x $track_y(main,vss)
track_use main vss $f_x

# Miller capacitor
set half_side [expr {$miller_side / 2.0}]
set c_x [expr {$f_x + $filter_w / 2.0 + 0.93 + 2.5 + $half_side + 0.93}]
set c_y [expr {$band_bottom + $half_side + 0.2}]
place [device sky130_fd_pr__cap_mim_m3_1 w $miller_side l $miller_side] $c_x $c_y
puts "vcm_ref: Miller capacitor ends at [format %.1f [expr {$c_x + $half_side + 0.93}]] um"

# take the bottom plate down to pg
rect metal3 [expr {$c_x - 1.0}] $track_y(main,pg) [expr {$c_x + 1.0}] $c_y
via2 $c_x $track_y(main,pg)
track_use main pg $c_x

# Take the top plate over to the mirror's vdd riser on metal4, above the filter capacitor.
set strap_y [expr {$c_y + $half_side + 2.0}]
rect metal4 [expr {$c_x - 1.0}] [expr {$c_y + $half_side - 1.0}] [expr {$c_x + 1.0}] [expr {$strap_y + 0.5}]
rect metal4 [expr {$riser_x(vdd) - 0.26}] [expr {$strap_y - 0.5}] [expr {$c_x + 1.0}] [expr {$strap_y + 0.5}]
via3 $riser_x(vdd) $strap_y
rect metal3 [expr {$riser_x(vdd) - 0.25}] $track_y(mirror3,vdd) [expr {$riser_x(vdd) + 0.25}] $strap_y

# draw the channel tracks
foreach key [array names track_low] {
    lassign [split $key ,] channel net
    if {$channel eq "top" || ($channel eq "bottom" && $net ne "e2")} continue
    set y $track_y($key)
    rect metal2 [expr {$track_low($key) - 0.23}] [expr {$y - 0.15}] [expr {$track_high($key) + 0.23}] [expr {$y + 0.15}]
}

# check that no two vertical drops of different nets come closer than the metal1 spacing
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] net x low high
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] other_net other_x other_low other_high
        if {$net eq $other_net || abs($x - $other_x) >= 0.62} continue
        if {$low < $other_high && $other_low < $high} {
            puts stderr "vcm_ref.tcl: drops of $net and $other_net meet at x = $x"
            exit 1
        }
    }
}

# Bring the ports to the top edge. The stubs rise a micron past the mirror's top rail and n-well, so that
# nothing else of the cell reaches the edge.
set cell_top [expr {$mirror_edge(3) + 1.25}]
set stub_width 2.0

# take vref up the filter capacitor's lead and onto metal2 below the edge
set y [expr {$cell_top - 2.0}]
rect metal3 [expr {$lead_x - 0.25}] $f_y [expr {$lead_x + 0.25}] $y
via2 $lead_x $y
rect metal2 [expr {$lead_x - 0.25}] [expr {$y - 0.25}] [expr {$lead_x + 0.25}] $cell_top
tag vref metal2 [expr {$lead_x - 0.25}] [expr {$cell_top - 0.3}] [expr {$lead_x + 0.25}] $cell_top

# extend the filter capacitor's bottom plate up for vss
set x1 [grid [expr {$f_x - $stub_width / 2.0}]]
rect metal3 $x1 $f_y [expr {$x1 + $stub_width}] $cell_top
tag vss metal3 $x1 [expr {$cell_top - 0.3}] [expr {$x1 + $stub_width}] $cell_top

# drop vdd from the edge onto the Miller capacitor's top plate strap
set x1 [grid [expr {$c_x - $stub_width / 2.0}]]
rect metal3 $x1 [expr {$strap_y - 0.5}] [expr {$x1 + $stub_width}] $cell_top
foreach offset {-0.6 0 0.6} {
    via3 [expr {$c_x + $offset}] $strap_y
}
tag vdd metal3 $x1 [expr {$cell_top - 0.3}] [expr {$x1 + $stub_width}] $cell_top

# write the cell
select top cell
set size [lmap value [box size] {magic::i2u $value}]
puts "vcm_ref: $cell is [lindex $size 0] x [lindex $size 1] um"
gds write $cell
quit -noprompt
