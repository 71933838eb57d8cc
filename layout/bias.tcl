# Bias mirror

set cell $env(CELL)
if {$cell ne "sapt_bias"} {
    puts stderr "bias.tcl: unknown cell $cell"
    quit -noprompt
}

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

proc mcon {x y} {
    square locali $x $y 0.15
    square mcon $x $y 0.085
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

# draw a tap strip from x1, y1 to x2, y2 along its long side, with or without metal1 over it
proc tap {kind x1 y1 x2 y2 metal} {
    set horizontal [expr {abs($x2 - $x1) >= abs($y2 - $y1)}]
    if {$horizontal} {
        set y [expr {($y1 + $y2) / 2.0}]
        lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] low high
        rect ${kind}subdiff [expr {$low - 0.35}] [expr {$y - 0.35}] [expr {$high + 0.35}] [expr {$y + 0.35}]
        rect ${kind}sc [expr {$low - 0.15}] [expr {$y - 0.085}] [expr {$high + 0.15}] [expr {$y + 0.085}]
        rect locali [expr {$low - 0.25}] [expr {$y - 0.15}] [expr {$high + 0.25}] [expr {$y + 0.15}]
        if {$metal} {
            rect mcon [expr {$low - 0.15}] [expr {$y - 0.085}] [expr {$high + 0.15}] [expr {$y + 0.085}]
            rect metal1 [expr {$low - 0.5}] [expr {$y - 0.6}] [expr {$high + 0.5}] [expr {$y + 0.6}]
        }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] low high
        rect ${kind}subdiff [expr {$x - 0.35}] [expr {$low - 0.35}] [expr {$x + 0.35}] [expr {$high + 0.35}]
        rect ${kind}sc [expr {$x - 0.085}] [expr {$low - 0.15}] [expr {$x + 0.085}] [expr {$high + 0.15}]
        rect locali [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$high + 0.25}]
        if {$metal} {
            rect mcon [expr {$x - 0.085}] [expr {$low - 0.15}] [expr {$x + 0.085}] [expr {$high + 0.15}]
            rect metal1 [expr {$x - 0.5}] [expr {$low - 0.5}] [expr {$x + 0.5}] [expr {$high + 0.5}]
        }
    }
}

# set out the pmos rows
# Every mirror finger sits under its cascode finger in one column. The diode pair takes the middle
# columns and the copies follow outward in mirrored order, so each device has its centroid on x = 0.
set column_pitch 3.0
set copies {ib_gin ib_a1 ib_a2 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_comp}
set order {}
for {set k 10} {$k >= 0} {incr k -1} { lappend order $k }
for {set k 0} {$k <= 10} {incr k} { lappend order $k }
set order [concat D $order D]
set columns [llength $order]
set y_rail 0.0
set y_mirror 3.6
set y_pg [expr {$y_mirror - 2.14}]
set y_xp0 6.4
set y_cascode 16.3
set y_pc [expr {$y_cascode + 2.14}]
set y_top_tap 19.6
set y_out0 20.8
set track_pitch 0.7
set y_edge 28.6
set pmos_edge [expr {($columns / 2.0) * $column_pitch + 0.6}]

proc column_x {i} {
    global column_pitch columns
    return [expr {($i - ($columns - 1) / 2.0) * $column_pitch}]
}

# record the columns of each device
set span [dict create]
for {set i 0} {$i < $columns} {incr i} {
    set k [lindex $order $i]
    if {$k ne "D"} { dict lappend span $k [column_x $i] }
}

# draw the columns
for {set i 0} {$i < $columns} {incr i} {
    set x [column_x $i]
    set k [lindex $order $i]
    device $x $y_mirror "" sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 1 guard 0 topc 0 botc 1
    device $x $y_cascode "" sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 guard 0 topc 1 botc 0

    # tie every terminal of a dummy to vdd
    if {$k eq "D"} {
        rect metal1 [expr {$x - 1.26}] $y_rail [expr {$x + 1.26}] [expr {$y_cascode + 2.255}]
        continue
    }

    # take the mirror source down to the rail, past the gate contact
    rect metal1 [expr {$x - 1.5}] [expr {$y_mirror - 1.82}] [expr {$x - 1.03}] [expr {$y_mirror - 1.52}]
    rect metal1 [expr {$x - 1.5}] $y_rail [expr {$x - 1.27}] [expr {$y_mirror - 1.52}]
    via1 $x $y_pg

    # join the mirror drain to the cascode source through the xp track
    set track [expr {$y_xp0 + $k * $track_pitch}]
    rect metal1 [expr {$x + 1.03}] [expr {$y_mirror + 2.0}] [expr {$x + 1.26}] [expr {$y_cascode - 2.08}]
    rect metal1 [expr {$x + 0.53}] [expr {$y_cascode - 2.48}] [expr {$x + 1.26}] [expr {$y_cascode - 2.08}]
    via1 [expr {$x + 1.145}] $track

    # take the cascode drain up to its output track, past the gate contact
    set output [expr {$y_out0 + $k * $track_pitch}]
    rect metal1 [expr {$x - 1.26}] [expr {$y_cascode + 1.52}] [expr {$x - 0.53}] [expr {$y_cascode + 1.82}]
    rect metal1 [expr {$x - 1.26}] [expr {$y_cascode + 1.52}] [expr {$x - 1.03}] [expr {$output + 0.19}]
    via1 [expr {$x - 1.145}] $output
    via1 $x $y_pc
}

# join the finger pairs
dict for {k pair} $span {
    lassign [lsort -real $pair] left right
    set track [expr {$y_xp0 + $k * $track_pitch}]
    rect metal2 [expr {$left + 0.955}] [expr {$track - 0.15}] [expr {$right + 1.335}] [expr {$track + 0.15}]
    set output [expr {$y_out0 + $k * $track_pitch}]
    rect metal2 [expr {$left - 1.335}] [expr {$output - 0.15}] [expr {$right - 0.955}] [expr {$output + 0.15}]
    if {$k > 0} {
        set x [expr {$left - 1.145}]
        via2 $x $output
        rect metal3 [expr {$x - 0.35}] $output [expr {$x + 0.35}] $y_edge
        label_at [lindex $copies [expr {$k - 1}]] metal3 $x [expr {$y_edge - 0.3}]
    }
}

# close the diode through its cascode
via2 0 $y_pg
via2 0 $y_out0
rect metal3 -0.2 $y_pg 0.2 $y_out0

# tap the well on all four sides
set tap_x [expr {$pmos_edge + 0.5}]
tap n -$tap_x $y_rail $tap_x $y_rail 1
tap n -$tap_x $y_top_tap $tap_x $y_top_tap 0
foreach x [list -$tap_x $tap_x] {
    tap n $x $y_rail $x $y_top_tap 1
    mcon $x $y_top_tap
}
rect nwell [expr {-$tap_x - 0.55}] [expr {$y_rail - 0.6}] [expr {$tap_x + 0.55}] [expr {$y_top_tap + 0.55}]

# bring vdd from the right well tap up to the top edge
set supply_half 1.2
set y_vdd_via 15.6
foreach y [list $y_vdd_via [expr {$y_vdd_via + 1.0}]] {
    via1 $tap_x $y
    via2 $tap_x $y
}
rect metal3 [expr {$tap_x - $supply_half}] [expr {$y_vdd_via - 0.35}] [expr {$tap_x + $supply_half}] $y_edge
label_at vdd metal3 $tap_x [expr {$y_edge - 0.3}]
puts "bias.tcl: $columns pmos columns"

# set out the nmos input row
set y_nmos 3.6
set nmos_pitch 5.5
set nmos_left [expr {$tap_x + 2.4}]
set nmos_x0 [expr {$nmos_left + 3.4}]
set nmos_order {D A B A D}
set nmos_right [expr {$nmos_x0 + 4 * $nmos_pitch + 3.4}]
set y_sn0 [expr {$y_nmos - 2.7}]
set y_sn1 [expr {$y_sn0 - 0.7}]
set y_iref [expr {$y_nmos + 2.12}]
set y_vss -2.2
set y_nmos_tap [expr {$y_nmos + 3.3}]

# draw the nmos fingers, XMN0 on A and XMN1 on B
set iref_x {}
set sn0_x {}
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$nmos_x0 + $i * $nmos_pitch}]
    set type [lindex $nmos_order $i]
    device $x $y_nmos "" sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 guard 0 topc 1 botc 0
    switch $type {
        D {
            set edge [expr {$i == 0 ? $nmos_left : $nmos_right}]
            rect metal1 [expr {$x - 2.26}] [expr {$y_nmos - 2.155}] [expr {$x + 2.26}] [expr {$y_nmos + 2.235}]
            rect metal1 $edge [expr {$y_nmos - 2.155}] $x [expr {$y_nmos + 2.235}]
        }
        A {
            rect metal1 [expr {$x + 1.9}] [expr {$y_nmos + 1.6}] [expr {$x + 2.26}] [expr {$y_nmos + 2.235}]
            rect metal1 [expr {$x - 2.26}] [expr {$y_sn0 - 0.19}] [expr {$x - 2.03}] [expr {$y_nmos - 2.0}]
            via1 [expr {$x - 2.145}] $y_sn0
            via1 $x $y_iref
            lappend iref_x $x
            lappend sn0_x [expr {$x - 2.145}]
        }
        B {
            rect metal1 [expr {$x - 2.26}] [expr {$y_sn1 - 0.19}] [expr {$x - 2.03}] [expr {$y_nmos - 2.0}]
            via1 [expr {$x - 2.145}] $y_sn1
            via1 [expr {$x + 2.145}] $y_nmos
            via1 $x $y_iref
            set sn1_x [expr {$x - 2.145}]
            set pc_x [expr {$x + 2.145}]
        }
    }
}
rect metal2 [expr {[lindex $iref_x 0] - 0.19}] [expr {$y_iref - 0.19}] [expr {[lindex $iref_x end] + 0.19}] [expr {$y_iref + 0.19}]

# tap the substrate round the nmos row
foreach x [list $nmos_left $nmos_right] {
    tap p $x $y_vss $x $y_nmos_tap 1
}
tap p $nmos_left $y_nmos_tap $nmos_right $y_nmos_tap 1

# bring vss from the top substrate tap up to the top edge, clear of vdd
set vss_x [expr {$nmos_left + 4.5}]
foreach x [list [expr {$vss_x - 0.6}] [expr {$vss_x + 0.6}]] {
    via1 $x $y_nmos_tap
    via2 $x $y_nmos_tap
}
rect metal3 [expr {$vss_x - $supply_half}] [expr {$y_nmos_tap - 0.35}] [expr {$vss_x + $supply_half}] $y_edge
label_at vss metal3 $vss_x [expr {$y_edge - 0.3}]

# set out the resistors under the rows
# XRN0 takes the two stripes either side of XRN1, with a dummy stripe at each edge.
set stripe_length 84.165
set stripe_pitch 1.17
set head_inner [expr {$stripe_length / 2.0 - 0.0525}]
set head_outer [expr {$stripe_length / 2.0 + 2.0525}]
set degeneration_y [expr {$y_vss - 4.0}]
set sn1_drop [expr {$nmos_x0 + 4 * $nmos_pitch - 2.42}]
set sn0_drop [expr {$sn1_drop + 1.0}]
set degeneration_x [expr {$sn1_drop - $head_inner - 0.45}]
device $degeneration_x $degeneration_y 90 sky130_fd_pr__res_high_po_0p69 w 0.69 l $stripe_length nx 5 guard 0
set stripe_y {}
for {set k 2} {$k >= -2} {incr k -1} {
    lappend stripe_y [expr {$degeneration_y + $k * $stripe_pitch}]
}

# join the vss ends and tie the dummy stripes
set left_head [expr {$degeneration_x - $head_outer}]
rect metal1 $left_head [expr {[lindex $stripe_y end] - 0.295}] [expr {$left_head + 0.6}] $y_vss
set right_head [expr {$degeneration_x + $head_outer}]
set y_mid_tap [expr {$degeneration_y - 3.9}]
rect metal1 [expr {$right_head - 0.235}] [lindex $stripe_y 0] $right_head $y_vss
rect metal1 [expr {$right_head - 0.235}] $y_mid_tap $right_head [lindex $stripe_y end]

# drop the sources onto their stripes
rect metal2 [expr {[lindex $sn0_x 0] - 0.19}] [expr {$y_sn0 - 0.15}] [expr {$sn0_drop + 0.15}] [expr {$y_sn0 + 0.15}]
rect metal2 [expr {$sn1_x - 0.19}] [expr {$y_sn1 - 0.15}] [expr {$sn1_drop + 0.15}] [expr {$y_sn1 + 0.15}]
rect metal2 [expr {$sn0_drop - 0.15}] [expr {[lindex $stripe_y 3] - 0.19}] [expr {$sn0_drop + 0.15}] $y_sn0
rect metal2 [expr {$sn1_drop - 0.15}] [expr {[lindex $stripe_y 2] - 0.19}] [expr {$sn1_drop + 0.15}] $y_sn1
via1 $sn0_drop [lindex $stripe_y 1]
via1 $sn0_drop [lindex $stripe_y 3]
via1 $sn1_drop [lindex $stripe_y 2]

# lay XRB from the pg end to the pc end
set bias_length 105.455
set bias_inner [expr {$bias_length / 2.0 - 0.0525}]
set bias_outer [expr {$bias_length / 2.0 + 2.0525}]
set y_bias [expr {$y_mid_tap - 2.2}]
set pg_x [expr {-$tap_x - 1.0}]
set bias_x [expr {$pg_x + $bias_inner + 1.0}]
set pc_drop [expr {$bias_x + $bias_inner + 1.0}]
device $bias_x $y_bias 90 sky130_fd_pr__res_high_po_0p69 w 0.69 l $bias_length guard 0
set y_bottom_tap [expr {$y_bias - 2.2}]

# run pg and pc down to the resistor heads
rect metal2 [expr {$pg_x - 0.23}] [expr {$y_pg - 0.19}] [lindex [dict get $span 10] 0] [expr {$y_pg + 0.19}]
rect metal2 [lindex [dict get $span 10] 0] [expr {$y_pg - 0.19}] [lindex [dict get $span 10] 1] [expr {$y_pg + 0.19}]
rect metal2 [lindex [dict get $span 10] 0] [expr {$y_pc - 0.19}] [expr {$pc_drop + 0.23}] [expr {$y_pc + 0.19}]
rect metal2 $pc_x [expr {$y_nmos - 0.15}] [expr {$pc_drop + 0.23}] [expr {$y_nmos + 0.15}]
foreach {x y_from} [list $pg_x $y_pg $pc_drop $y_pc] {
    via2 $x $y_from
    via2 $x $y_bias
    via1 $x $y_bias
    rect metal3 [expr {$x - 0.2}] $y_bias [expr {$x + 0.2}] $y_from
}
via2 $pc_drop $y_nmos

# tap the substrate round the resistors
set vss_left [expr {$pg_x - 2.2}]
set vss_right [expr {$pc_drop + 2.3}]
foreach y [list $y_vss $y_mid_tap $y_bottom_tap] {
    tap p $vss_left $y $vss_right $y 1
}
foreach x [list $vss_left $vss_right] {
    tap p $x $y_bottom_tap $x $y_vss 1
}

# run iref down past the source straps and the resistors to the bottom edge
# It crosses every stripe of both resistors at one x, so the stripes see the same wire.
set y_floor [expr {$y_bottom_tap - 0.6}]
set iref_drop [expr {[lindex $sn0_x 0] - 1.25}]
rect metal2 [expr {$iref_drop - 0.2}] [expr {$y_iref - 0.19}] [lindex $iref_x 0] [expr {$y_iref + 0.19}]
rect metal2 [expr {$iref_drop - 0.2}] $y_floor [expr {$iref_drop + 0.2}] $y_iref
label_at iref metal2 $iref_drop [expr {$y_floor + 0.3}]

select top cell
puts "bias.tcl: $cell drawn, [box size]"
gds write $cell
quit -noprompt
