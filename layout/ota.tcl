# Transconductor family

set cell $env(CELL)
array set second_copy {sapt_ota_13 0 sapt_ota_13_13 13 sapt_ota_13_24 24 sapt_ota_13_10 10}
if {![info exists second_copy($cell)]} {
    puts stderr "ota.tcl: unknown cell $cell"
    quit -noprompt
}
set second $second_copy($cell)

drc off
snap internal
cellname create $cell
load $cell

# draw in um on the 5 nm grid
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

proc mcon {x y} {
    rect locali [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    square metal1 $x $y 0.19
}

proc label_at {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# place a generated device with its origin at x, y
set generated [dict create]
proc device {x y orientation gencell args} {
    global generated
    set key "$gencell $args"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    box [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orientation eq ""} {
        getcell [dict get $generated $key] child 0 0
    } else {
        getcell [dict get $generated $key] $orientation child 0 0
    }
}

# The generator centres a device with one gate contact on its whole outline. Shift it back so
# that the channel centre lands on x, y.
proc nfet {x y w l nf top bottom} {
    set y [expr {$y + 0.155 * ($top - $bottom)}]
    device $x $y "" sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf guard 0 topc $top botc $bottom
}

proc pfet {x y w l top bottom} {
    set y [expr {$y + 0.18 * ($top - $bottom)}]
    device $x $y "" sky130_fd_pr__pfet_01v8_lvt w $w l $l nf 1 guard 0 topc $top botc $bottom
}

# draw a substrate tap under a vss rail
proc ptap {x1 x2 y rail_bottom rail_top} {
    rect psubdiff $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 $rail_bottom $x2 $rail_top
}

# set out the core rows about x = 0
set unit_pitch 2.4
set finger_pitch 3.4
set y_tail 10.0
set y_stripe [expr {$y_tail + 18.43}]
set y_degeneration [expr {$y_tail + 35.3}]
set y_pair [expr {$y_tail + 45.0}]
set y_mim [expr {$y_pair + 12.4}]
set strap_x 52.0

# draw the tail row and its stripes
set tail_order {P N N P P N N P P N B S N P P N N P P N N P}
set tail_types [concat D $tail_order D]
for {set i 0} {$i < 24} {incr i} {
    set x [expr {($i - 11.5) * $finger_pitch}]
    set type [lindex $tail_types $i]
    set stripe_x [expr {$x - 0.605}]
    device $stripe_x $y_stripe "" sky130_fd_pr__res_high_po_1p41 w 1.41 l 20.7 guard 0
    if {$type eq "D"} {
        nfet $x $y_tail 10 2 1 1 0
        rect metal1 [expr {$x - 1.26}] [expr {$y_tail - 6.2}] [expr {$x + 1.26}] [expr {$y_tail + 6.2}]
        continue
    }
    nfet $x $y_tail 10 2 1 0 1
    rect metal1 [expr {$x - 1.26}] [expr {$y_tail + 4.9}] [expr {$x - 1.03}] [expr {$y_tail + 6.2}]
    set source_x [expr {$x - 1.145}]
    set drain_x [expr {$x + 1.145}]
    switch $type {
        P {
            via1 $drain_x [expr {$y_tail + 3.0}]
            via1 $source_x [expr {$y_tail + 1.0}]
        }
        N {
            via1 $drain_x [expr {$y_tail - 3.0}]
            via1 $source_x [expr {$y_tail - 1.0}]
        }
        B {
            rect metal1 [expr {$x + 1.03}] [expr {$y_tail - 5.2}] [expr {$x + 1.26}] [expr {$y_tail - 4.9}]
        }
        S {
            via1 $drain_x [expr {$y_tail + 4.2}]
            via2 $drain_x [expr {$y_tail + 4.2}]
            via3 $drain_x [expr {$y_tail + 4.2}]
            rect metal4 -0.35 [expr {$y_tail + 3.85}] [expr {$drain_x + 0.35}] [expr {$y_tail + 4.55}]
        }
    }
}

# join the tail fingers
set tail_end [expr {10.5 * $finger_pitch + 0.98}]
rect metal1 -$tail_end [expr {$y_tail - 5.5}] $tail_end [expr {$y_tail - 5.16}]
rect metal2 -39.9 [expr {$y_tail + 2.7}] 39.9 [expr {$y_tail + 3.3}]
rect metal2 -37.1 [expr {$y_tail + 0.7}] 37.1 [expr {$y_tail + 1.3}]
rect metal2 -37.1 [expr {$y_tail - 1.3}] 37.1 [expr {$y_tail - 0.7}]
rect metal2 -39.9 [expr {$y_tail - 3.3}] 39.9 [expr {$y_tail - 2.7}]
ptap -$strap_x $strap_x [expr {$y_tail - 6.7}] [expr {$y_tail - 7.4}] [expr {$y_tail - 6.0}]
ptap -$strap_x $strap_x [expr {$y_tail + 31.75}] [expr {$y_tail + 29.0}] [expr {$y_tail + 32.2}]

# lay the degeneration resistor across the core
device 0 $y_degeneration 90 sky130_fd_pr__res_high_po_2p85 w 2.85 l 77 guard 0
foreach side {-1 1} {
    set x [expr {$side * 39.5}]
    via1 $x $y_degeneration
    via2 $x $y_degeneration
}

# draw the input pair, ABBA by finger pair
for {set i 0} {$i < 42} {incr i} {
    set x [expr {($i - 20.5) * $unit_pitch}]
    if {$i == 0 || $i == 41} {
        nfet $x $y_pair 10 0.5 2 1 1
        rect metal1 [expr {$x - 0.905}] [expr {$y_pair - 6.2}] [expr {$x + 0.905}] [expr {$y_pair + 5.39}]
        continue
    }
    if {(($i - 1) % 4) == 0 || (($i - 1) % 4) == 3} {
        nfet $x $y_pair 10 0.5 2 1 0
        via1 $x [expr {$y_pair + 1.0}]
        via1 [expr {$x - 0.79}] [expr {$y_pair + 3.0}]
        via1 [expr {$x + 0.79}] [expr {$y_pair + 3.0}]
    } else {
        nfet $x $y_pair 10 0.5 2 0 1
        via1 $x [expr {$y_pair - 1.0}]
        via1 [expr {$x - 0.79}] [expr {$y_pair - 3.0}]
        via1 [expr {$x + 0.79}] [expr {$y_pair - 3.0}]
    }
}

# join the pair fingers
rect metal2 -47.8 [expr {$y_pair + 2.7}] 47.8 [expr {$y_pair + 3.3}]
rect metal2 -47.8 [expr {$y_pair + 0.7}] 47.8 [expr {$y_pair + 1.3}]
rect metal2 -47.8 [expr {$y_pair - 1.3}] 47.8 [expr {$y_pair - 0.7}]
rect metal2 -47.8 [expr {$y_pair - 3.3}] 47.8 [expr {$y_pair - 2.7}]
rect metal1 -47.5 [expr {$y_pair + 5.16}] 47.5 [expr {$y_pair + 5.56}]
rect metal1 -45.1 [expr {$y_pair - 5.56}] 45.1 [expr {$y_pair - 5.16}]
ptap -$strap_x $strap_x [expr {$y_pair - 6.6}] [expr {$y_pair - 7.2}] [expr {$y_pair - 6.0}]
ptap -$strap_x $strap_x [expr {$y_pair + 6.6}] [expr {$y_pair + 6.0}] [expr {$y_pair + 7.2}]

# strap the tail drains to the pair sources
rect metal3 -39.9 [expr {$y_tail + 2.6}] -39.1 [expr {$y_pair + 3.4}]
via2 -39.5 [expr {$y_tail + 3.0}]
via2 -39.5 [expr {$y_pair + 3.0}]
rect metal3 39.1 [expr {$y_tail - 3.4}] 39.9 [expr {$y_pair - 2.6}]
via2 39.5 [expr {$y_tail - 3.0}]
via2 39.5 [expr {$y_pair - 3.0}]

# strap the vss rails
foreach side {-1 1} {
    set x [expr {$side * $strap_x}]
    rect metal1 [expr {$x - 0.5}] [expr {$y_tail - 7.4}] [expr {$x + 0.5}] [expr {$y_pair + 7.2}]
}

# place the overlap capacitors
device -6.5 $y_mim "" sky130_fd_pr__cap_mim_m3_1 w 7 l 7
device 6.5 $y_mim h sky130_fd_pr__cap_mim_m3_1 w 7 l 7
rect metal3 -3.4 [expr {$y_pair - 5.7}] -2.6 [expr {$y_mim - 3.0}]
via2 -3.0 [expr {$y_pair - 5.36}]
via1 -3.0 [expr {$y_pair - 5.36}]
rect metal3 2.6 [expr {$y_pair + 5.0}] 3.4 [expr {$y_mim - 3.0}]
via2 3.0 [expr {$y_pair + 5.36}]
via1 3.0 [expr {$y_pair + 5.36}]

# Order the legs of a row so that every set has its centroid on the row middle. An even total
# leaves the middle slot to a dummy. A set of odd size cannot be mirrored, so two such sets
# split slots 1, 2 and -3 and their mirrors between them.
proc leg_order {counts} {
    set total 0
    foreach {type count} $counts { incr total $count }
    set slots [dict create]
    set left [dict create]
    foreach {type count} $counts { dict set left $type $count }
    if {$total % 2 == 0} {
        dict set slots 0 M
        set half [expr {$total / 2}]
    } else {
        set half [expr {($total - 1) / 2}]
        set first [lindex $counts 0]
        dict set slots 0 $first
        dict incr left $first -1
    }
    set odd {}
    foreach {type count} $counts {
        if {[dict get $left $type] % 2 == 1} { lappend odd $type }
    }
    if {[llength $odd] == 2} {
        lassign $odd one two
        foreach {slot type} [list 1 $one 2 $one -3 $one -1 $two -2 $two 3 $two] {
            dict set slots $slot $type
        }
        dict incr left $one -3
        dict incr left $two -3
        set start 4
    } elseif {[llength $odd] == 0} {
        set start 1
    } else {
        error "leg_order: cannot centre $counts"
    }

    # spread the mirrored slot pairs evenly
    set pairs [expr {$half - $start + 1}]
    set credit [dict create]
    foreach {type count} $counts { dict set credit $type 0.0 }
    for {set p $start} {$p <= $half} {incr p} {
        set best ""
        foreach {type count} $counts {
            dict set credit $type [expr {[dict get $credit $type] + [dict get $left $type] / 2.0}]
            if {[dict get $left $type] > 0 && ($best eq "" || [dict get $credit $type] > [dict get $credit $best])} {
                set best $type
            }
        }
        dict set credit $best [expr {[dict get $credit $best] - $pairs}]
        dict set slots $p $best
        dict set slots [expr {-$p}] $best
    }
    foreach {type count} $counts {
        set remaining 0
        foreach p [dict keys $slots] { if {[dict get $slots $p] eq $type} { incr remaining } }
        if {$remaining != $count} { error "leg_order: $type has $remaining legs, not $count" }
    }
    return [list $half $slots]
}

set counts [list D 13 A 13]
if {$second > 0} { lappend counts B $second }
lassign [leg_order $counts] half slots
set sum [dict create]
dict for {slot type} $slots { dict incr sum $type $slot }
puts "ota.tcl: $cell, [expr {2 * $half + 1}] slots a row, position sums $sum"

# draw one output leg, with local y running away from the channel
proc leg {x kind track} {
    global row_base row_dir
    set top [expr {$row_dir > 0 ? 0 : 1}]
    set bottom [expr {1 - $top}]
    device [expr {$x - 0.445}] [ly 61.08] "" sky130_fd_pr__res_high_po_0p69 w 0.69 l 71 guard 0
    pfet $x [ly 17.4] 6 0.6 $top $bottom
    pfet $x [ly 6.8] 12 1 $top $bottom
    rect metal1 [expr {$x - 0.56}] [ly 20.3] [expr {$x - 0.33}] [ly 23.7]
    if {$kind eq "dummy"} {
        rect metal1 [expr {$x - 0.96}] [ly -0.8] [expr {$x + 0.76}] [ly 23.7]
        mcon [expr {$x + 0.2}] [ly 21.8]
        mcon [expr {$x + 0.2}] [ly -0.65]
        return
    }
    rect metal1 [expr {$x + 0.53}] [ly 12.5] [expr {$x + 0.76}] [ly 14.9]
    rect metal1 [expr {$x + 0.33}] [ly 14.4] [expr {$x + 0.76}] [ly 14.9]
    via1 $x [ly 14.0]
    via1 $x [ly 0.48]
    if {$kind eq "diode"} {
        rect metal1 [expr {$x - 0.76}] [ly 12.5] [expr {$x - 0.53}] [ly 14.0]
        via1 [expr {$x - 0.645}] [ly 14.0]
    } else {
        rect metal1 [expr {$x - 0.96}] [ly 0.8] [expr {$x - 0.53}] [ly 1.6]
        rect metal1 [expr {$x - 0.96}] [ly $track] [expr {$x - 0.73}] [ly 1.6]
        via1 [expr {$x - 0.845}] [ly $track]
        via2 [expr {$x - 0.845}] [ly $track]
    }
}

proc ly {y} {
    global row_base row_dir
    return [expr {$row_base + $row_dir * $y}]
}

# draw row P above the channel and row N mirrored below it
set y_row_n [expr {$y_mim + 104.0}]
set y_row_p [expr {$y_row_n + 7.2}]
set channel [expr {$y_row_n + 3.6}]
set leg_end [expr {$half * $unit_pitch + 1.0}]
set vdd_x [expr {($half + 2) * $unit_pitch}]
set replica_x [expr {($half + 3) * $unit_pitch}]

foreach row {p n} {
    if {$row eq "p"} {
        set row_base $y_row_p
        set row_dir 1
        set row_end [expr {$replica_x + $unit_pitch}]
    } else {
        set row_base $y_row_n
        set row_dir -1
        set row_end $vdd_x
    }
    for {set p [expr {-$half - 1}]} {$p <= $half + 1} {incr p} {
        set x [expr {$p * $unit_pitch}]
        if {abs($p) == $half + 1} {
            leg $x dummy 0
            continue
        }
        switch [dict get $slots $p] {
            M { leg $x dummy 0 }
            D { leg $x diode 0 }
            A { leg $x out -2.8 }
            B { leg $x out -1.2 }
        }
    }

    # Tap the well on both sides, because a single tap leaves the cascode drains over 15 um away (LU.3).
    rect metal1 [expr {-$vdd_x - 0.5}] [ly 96.4] [expr {$vdd_x + 0.5}] [ly 98.8]
    foreach y {21.8 -0.65} {
        rect nsubdiff [expr {-$vdd_x - 0.6}] [ly [expr {$y - 0.35}]] [expr {$row_end + 0.6}] [ly [expr {$y + 0.35}]]
        rect nsc [expr {-$vdd_x - 0.4}] [ly [expr {$y - 0.085}]] [expr {$row_end + 0.4}] [ly [expr {$y + 0.085}]]
        rect locali [expr {-$vdd_x - 0.5}] [ly [expr {$y - 0.15}]] [expr {$row_end + 0.5}] [ly [expr {$y + 0.15}]]
    }
    rect nwell [expr {-$vdd_x - 1.2}] [ly -1.25] [expr {$row_end + 1.2}] [ly 22.45]
    rect metal2 -$leg_end [ly 13.78] $leg_end [ly 14.22]
    set c_end [expr {$row eq "p" ? $row_end + 0.5 : $leg_end}]
    rect metal2 -$leg_end [ly 0.26] $c_end [ly 0.70]

    # drop the vdd straps onto the rail and the taps
    foreach x [list -$vdd_x $vdd_x] {
        via1 $x [ly 97.6]
        via2 $x [ly 97.6]
        foreach y {21.8 -0.65} {
            mcon $x [ly $y]
            via1 $x [ly $y]
            via2 $x [ly $y]
        }
    }
}

# draw the cascode replica at the right end of row P
set row_base $y_row_p
set row_dir 1
set replica_top 60.05
foreach x [list $replica_x [expr {$replica_x + $unit_pitch}]] {
    device [expr {$x - 0.445}] [ly $replica_top] "" sky130_fd_pr__res_high_po_0p69 w 0.69 l 68.94 guard 0
}
set x $replica_x
rect metal1 [expr {$x - 0.74}] [ly 95.0] [expr {$x + $unit_pitch - 0.15}] [ly 96.0]
rect metal1 [expr {$x - 0.74}] [ly 21.5] [expr {$x - 0.15}] [ly 23.7]
mcon [expr {$x - 0.445}] [ly 21.8]
set x [expr {$replica_x + $unit_pitch}]
pfet $x [ly 10.35] 15.6 1 0 1
rect metal1 [expr {$x - 0.76}] [ly 18.0] [expr {$x - 0.53}] [ly 23.7]
rect metal1 [expr {$x + 0.3}] [ly 2.115] [expr {$x + 0.76}] [ly 2.8]
rect metal1 [expr {$x - 0.19}] [ly 0.48] [expr {$x + 0.19}] [ly 2.3]
via1 $x [ly 0.48]

# run the output tracks along the channel
foreach {net offset} {o1p 0.8 o1n -0.8 o2p 2.4 o2n -2.4} {
    if {$second == 0 && [string index $net 1] eq "2"} { continue }
    set y [expr {$channel + $offset}]
    rect metal3 -$leg_end [expr {$y - 0.4}] $leg_end [expr {$y + 0.4}]
}

# strap vdd between the rows
foreach x [list -$vdd_x $vdd_x] {
    rect metal3 [expr {$x - 0.4}] [expr {$y_row_n - 97.6}] [expr {$x + 0.4}] [expr {$y_row_p + 97.6}]
}

# Run dp, dn and c on metal4. The dn trunk is drawn as long as the dp trunk to keep the two loads equal.
set x -7.23
via2 $x [expr {$y_pair + 1.0}]
via3 $x [expr {$y_pair + 1.0}]
via2 $x [expr {$y_row_p + 14.0}]
via3 $x [expr {$y_row_p + 14.0}]
rect metal4 [expr {$x - 0.35}] [expr {$y_pair + 0.65}] [expr {$x + 0.35}] [expr {$y_row_p + 14.35}]
set x 7.23
via2 $x [expr {$y_pair - 1.0}]
via3 $x [expr {$y_pair - 1.0}]
via2 $x [expr {$y_row_n - 14.0}]
via3 $x [expr {$y_row_n - 14.0}]
rect metal4 [expr {$x - 0.35}] [expr {$y_pair - 1.35}] [expr {$x + 0.35}] [expr {$y_row_p + 14.35}]
foreach y [list [expr {$y_row_n - 0.48}] [expr {$y_row_p + 0.48}]] {
    via2 0 $y
    via3 0 $y
}
rect metal4 -0.35 [expr {$y_tail + 3.85}] 0.35 [expr {$y_row_p + 0.83}]

# label the ports
label_at vdd metal1 0 [expr {$y_row_p + 97.6}]
label_at vss metal1 0 [expr {$y_tail - 6.7}]
label_at ib metal1 0 [expr {$y_tail - 5.33}]
label_at inp metal1 0 [expr {$y_pair + 5.36}]
label_at inn metal1 0 [expr {$y_pair - 5.36}]
foreach {net offset} {o1p 0.8 o1n -0.8 o2p 2.4 o2n -2.4} {
    if {$second == 0 && [string index $net 1] eq "2"} { continue }
    label_at $net metal3 0 [expr {$channel + $offset}]
}

select top cell
puts "ota.tcl: $cell drawn, [box size]"
gds write $cell
quit -noprompt
