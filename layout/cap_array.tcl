# Capacitor array layout

# Size the array as in spice/sapt_cap_array.spice
set unit_side 7.56
set base_units 19
set damped_base_units 16
set switch_width 0.5
set switch_length 1.83
set n4_base_units 14
set n4_switch_length 2.04
set n4_part_side 6.5
set n4_part_switch_length 2.73

# Set the tile geometry
# Plates of neighbouring tiles stay 1.2 um apart, because capm.11 wants 1.34 um from a MIM to any
# metal3 of another net.
set plate_margin 0.6
set strip_height 6.75
set rail_offset 1.5
set fet_offset 2.205
set line_offset 2.99
set line_pitch 0.5
set line_width 0.3
set gate_nets {vp b0 b1 b2 b3 b4}
# A vss line between vp and b0 keeps a trim step from kicking the switch bias.
set lines {vp vss b0 b1 b2 b3 b4}
set ports {top vss vp b0 b1 b2 b3 b4}

set cell $::env(CELL)
switch $cell {
    sapt_cap_array {
        set unit_length $switch_length
        set part_units 0
    }
    sapt_cap_array_damped {
        set base_units $damped_base_units
        set unit_length $switch_length
        set part_units 0
    }
    sapt_cap_array_n4 {
        set base_units $n4_base_units
        set unit_length $n4_switch_length
        set part_units 1
    }
    default {
        puts stderr "cap_array.tcl: unknown cell $cell"
        quit -noprompt
    }
}
puts "cap_array: drawing $cell"

proc line_top {plate_bottom index} {
    global line_offset line_pitch
    return [expr {$plate_bottom - $line_offset - $index * $line_pitch}]
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle given in um; box values takes the 5 nm internal grid and prints nothing.
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200.0)}}]
    paint $layer
}

# Draw a square via of the given drawn size centred on a point.
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cell_size {name} {
    load $name
    select top cell
    set values [box values]
    return [list [expr {([lindex $values 2] - [lindex $values 0]) * 0.005}] \
                 [expr {([lindex $values 3] - [lindex $values 1]) * 0.005}]]
}

# Generate the devices
set devices [dict create]
proc make_unit {kind side length} {
    global devices switch_width
    set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    set fet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $switch_width l $length nf 1 guard 0 topc 0 botc 1]
    dict set devices $kind [list $mim $fet]
}
make_unit unit $unit_side $unit_length
if {$part_units} {
    make_unit part $n4_part_side $n4_part_switch_length
}

# Measure the devices
# The MIM generator extends each bottom plate 1.46 um to the right for its via3 contact.
set plate [lindex [cell_size [lindex [dict get $devices unit] 0]] 1]
set tile_width [grid [expr {$plate + 1.46 + 2 * $plate_margin}]]
set tile_height [grid [expr {$plate + $strip_height}]]
foreach kind [dict keys $devices] {
    set fet_width [lindex [cell_size [lindex [dict get $devices $kind] 1]] 0]
    dict set half_length $kind [grid [expr {$fet_width / 2.0 - 0.29}]]
}
puts [format "cap_array: plate %.2f um, tile %.2f x %.2f um" $plate $tile_width $tile_height]

# Choose the grid
set units [expr {31 + $base_units + $part_units}]
set best {}
for {set rows 2} {$rows <= $units} {incr rows} {
    set columns [expr {($units + $rows - 1) / $rows}]
    set spares [expr {$rows * $columns - $units}]
    set width [expr {($columns + 2) * $tile_width}]
    set height [expr {($rows + 2) * $tile_height}]
    set score [expr {$spares + 8.0 * (max($width, $height) / min($width, $height) - 1.0)}]
    if {($units % 2) && !(($rows % 2) && ($columns % 2))} {
        set score [expr {$score + 1.0}]
    }
    if {$best eq {} || $score < [lindex $best 0]} {
        set best [list $score $rows $columns $spares]
    }
}
lassign $best score rows columns spares
puts "cap_array: $units units on $rows rows x $columns columns, $spares spare"

# Pair every slot with its mirror through the centre
set orbits {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set mirror_row [expr {$rows - 1 - $row}]
        set mirror_column [expr {$columns - 1 - $column}]
        set key [expr {$row * $columns + $column}]
        set mirror_key [expr {$mirror_row * $columns + $mirror_column}]
        if {$key > $mirror_key} continue
        set dx [expr {($column - ($columns - 1) / 2.0) * $tile_width}]
        set dy [expr {($row - ($rows - 1) / 2.0) * $tile_height}]
        set distance [expr {round(sqrt($dx * $dx + $dy * $dy) * 1000)}]
        set angle [expr {atan2($dy, $dx)}]
        if {$key == $mirror_key} {
            set slots [list $key]
        } else {
            set slots [list $key $mirror_key]
        }
        lappend orbits [list $distance $angle $slots]
    }
}
set orbits [lsort -real -index 1 $orbits]
set orbits [lsort -integer -index 0 $orbits]
set orbits [lmap orbit $orbits {lindex $orbit 2}]

# Assign the slots, common-centroid by group
proc assign {group slot} {
    global owner
    set owner($slot) $group
}
set half_base [expr {$base_units / 2}]
set singles {}
if {[llength [lindex $orbits 0]] == 1} {
    assign bit0 [lindex $orbits 0 0]
    set orbits [lrange $orbits 1 end]
} else {
    lappend singles bit0
}
if {$part_units} {lappend singles part}
if {$base_units % 2} {lappend singles base}
if {$spares % 2} {lappend singles spare}

# Give the outermost pairs to the spares
for {set index 0} {$index < $spares / 2} {incr index} {
    foreach slot [lindex $orbits end] {assign spare $slot}
    set orbits [lrange $orbits 0 end-1]
}

# Pair up the odd groups, bit 0 on the innermost pair
foreach {first second} $singles {
    if {$first eq "bit0"} {
        set orbit [lindex $orbits 0]
        set orbits [lrange $orbits 1 end]
    } else {
        set orbit [lindex $orbits end]
        set orbits [lrange $orbits 0 end-1]
    }
    assign $first [lindex $orbit 0]
    assign $second [lindex $orbit 1]
}

# Put bits 1 and 2 next to the centre
foreach {group pairs} {bit1 1 bit2 2} {
    for {set index 0} {$index < $pairs} {incr index} {
        foreach slot [lindex $orbits 0] {assign $group $slot}
        set orbits [lrange $orbits 1 end]
    }
}

# Spread bits 4 and 3 and the base over the rest
# Each pair goes to the group furthest behind its quota, less a penalty for every neighbour of the same
# group, so that no bit collects in one row or corner.
proc crowding {group slots} {
    global owner rows columns
    set count 0.0
    foreach slot $slots {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        foreach {dr dc weight} {-1 0 1.0 1 0 1.0 0 -1 1.0 0 1 1.0 -1 -1 0.5 -1 1 0.5 1 -1 0.5 1 1 0.5} {
            set r [expr {$row + $dr}]
            set c [expr {$column + $dc}]
            if {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns} continue
            set neighbour [expr {$r * $columns + $c}]
            if {[info exists owner($neighbour)] && $owner($neighbour) eq $group} {
                set count [expr {$count + $weight}]
            }
        }
    }
    return $count
}
set wanted [dict create bit4 8 bit3 4 base $half_base]
set taken [dict create bit4 0 bit3 0 base 0]
foreach orbit $orbits {
    set choice {}
    foreach group {bit4 bit3 base} {
        set total [dict get $wanted $group]
        if {[dict get $taken $group] >= $total} continue
        set score [expr {double([dict get $taken $group]) / $total + 0.15 * [crowding $group $orbit]}]
        if {$choice eq {} || $score < $choice_score} {
            set choice $group
            set choice_score $score
        }
    }
    dict incr taken $choice
    foreach slot $orbit {assign $choice $slot}
}

# Print the map
set symbols [dict create bit0 0 bit1 1 bit2 2 bit3 3 bit4 4 base B part P spare D]
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set text "cap_array:  "
    for {set column 0} {$column < $columns} {incr column} {
        append text " " [dict get $symbols $owner([expr {$row * $columns + $column}])]
    }
    puts $text
}

load $cell

# Place one tile
proc tile {row column group} {
    global devices half_length tile_width tile_height strip_height plate_margin plate
    global line_width lines rail_offset fet_offset
    set left [expr {$column * $tile_width}]
    set plate_left [expr {$left + $plate_margin}]
    set plate_bottom [expr {$row * $tile_height + $strip_height}]
    set kind [expr {$group eq "part" ? "part" : "unit"}]
    lassign [dict get $devices $kind] mim fet
    set half [dict get $half_length $kind]

    # Place the capacitor and switch
    # With the gate contact below, the generator puts the diffusion 0.095 um below to 0.405 um above
    # the origin.
    box values 0 0 0 0
    getcell $mim child ll parent [grid $plate_left]um [grid $plate_bottom]um
    set fet_x [grid [expr {$plate_left + $plate / 2.0}]]
    set fet_y [grid [expr {$plate_bottom - $fet_offset}]]
    box values 0 0 0 0
    getcell $fet child 0 0 parent ${fet_x}um ${fet_y}um
    set diff_bottom [expr {$fet_y - 0.095}]
    set diff_top [expr {$fet_y + 0.405}]
    set rail_bottom [expr {$plate_bottom - $rail_offset}]

    # Run the source up to the rail
    set source_left [expr {$fet_x - $half - 0.26}]
    set source_right [expr {$fet_x - $half - 0.03}]
    rect metal1 $source_left [expr {$diff_top - 0.1}] $source_right [expr {$rail_bottom + 0.1}]

    # Drop the bottom plate to the drain
    set drain_left [expr {$fet_x + $half + 0.03}]
    set via_x [expr {$fet_x + $half + 0.45}]
    set via_y [expr {$fet_y + 0.155}]
    rect metal1 $drain_left $diff_bottom [expr {$fet_x + $half + 0.7}] $diff_top
    via via1 $via_x $via_y 0.26
    rect metal2 [expr {$via_x - 0.25}] [expr {$via_y - 0.25}] [expr {$via_x + 0.25}] [expr {$via_y + 0.25}]
    via via2 $via_x $via_y 0.28
    rect metal3 [expr {$via_x - 0.25}] [expr {$via_y - 0.25}] [expr {$via_x + 0.25}] [expr {$plate_bottom + 0.15}]

    set gate_bottom [expr {$fet_y - 0.485}]
    set gate_top [expr {$fet_y - 0.255}]
    set index -1
    if {$group in {base part}} {set index [lsearch $lines vp]}
    if {[string match bit* $group]} {set index [lsearch $lines b[string index $group 3]]}
    if {$index >= 0} {
        # Take the gate down to its own line
        set top [line_top $plate_bottom $index]
        set bottom [expr {$top - $line_width}]
        rect metal1 [expr {$fet_x - 0.15}] [expr {$bottom - 0.05}] [expr {$fet_x + 0.15}] [expr {$gate_top - 0.05}]
        via via1 $fet_x [expr {($top + $bottom) / 2.0}] 0.26
    } else {
        # Tie every terminal of a dummy to vss, the top plate through its own bottom contact
        rect metal1 $source_left $gate_bottom $source_right $diff_top
        rect metal1 $source_left $gate_bottom [expr {$fet_x - $half + 0.2}] $gate_top
        rect metal1 $drain_left [expr {$diff_top - 0.1}] [expr {$fet_x + $half + 0.26}] [expr {$rail_bottom + 0.1}]
        set plate_right [expr {$plate_left + $plate}]
        set middle [expr {$plate_bottom + $plate / 2.0}]
        rect metal4 [expr {$plate_right - 1.0}] [expr {$middle - 0.5}] [expr {$plate_right + 1.2}] [expr {$middle + 0.5}]
    }
    return $index
}

# Draw the tiles
set link_offset 0.8
set link_width 1.0
set total_rows [expr {$rows + 2}]
set total_columns [expr {$columns + 2}]
for {set row 0} {$row < $total_rows} {incr row} {
    for {set column 0} {$column < $total_columns} {incr column} {
        set group spare
        if {$row >= 1 && $row <= $rows && $column >= 1 && $column <= $columns} {
            set group $owner([expr {($row - 1) * $columns + $column - 1}])
        }
        set index [tile $row $column $group]

        # Strap the top plate to the buses below and above
        if {$index >= 0} {
            set plate_bottom [expr {$row * $tile_height + $strip_height}]
            set link_left [expr {$column * $tile_width + $plate_margin + $link_offset}]
            set link_right [expr {$link_left + $link_width}]
            rect metal4 $link_left [expr {$plate_bottom - $rail_offset}] $link_right [expr {$plate_bottom + 1.0}]
            rect metal4 $link_left [expr {$plate_bottom + $plate - 1.0}] $link_right \
                [expr {$plate_bottom + $tile_height - 0.45}]
        }
    }
}
puts "cap_array: tiles placed"

set array_right [expr {$total_columns * $tile_width}]
set spine_width 0.8
set collector_pitch 0.9
set collector_width 0.5
set collector_start [expr {-$spine_width - 0.6}]
set bus_left [expr {$tile_width + $plate_margin + $link_offset}]
set bus_right [expr {$columns * $tile_width + $plate_margin + $link_offset + $link_width}]

for {set row 0} {$row < $total_rows} {incr row} {
    set plate_bottom [expr {$row * $tile_height + $strip_height}]

    # Lay the vss rail over a substrate tap
    rect metal1 [expr {-$spine_width - 0.2}] [expr {$plate_bottom - $rail_offset}] \
        [expr {$array_right + $spine_width + 0.2}] [expr {$plate_bottom - 0.78}]
    set tap_left 0.3
    set tap_right [expr {$array_right - 0.3}]
    rect psd $tap_left [expr {$plate_bottom - $rail_offset}] $tap_right [expr {$plate_bottom - 1.09}]
    rect locali [expr {$tap_left + 0.04}] [expr {$plate_bottom - 1.46}] [expr {$tap_right - 0.04}] [expr {$plate_bottom - 0.8}]
    rect psc [expr {$tap_left + 0.12}] [expr {$plate_bottom - 1.38}] [expr {$tap_right - 0.12}] [expr {$plate_bottom - 1.21}]
    rect viali [expr {$tap_left + 0.12}] [expr {$plate_bottom - 1.05}] [expr {$tap_right - 0.12}] [expr {$plate_bottom - 0.88}]

    # Run the top plate bus
    if {$row >= 1} {
        rect metal4 $bus_left [expr {$plate_bottom - $rail_offset}] $bus_right [expr {$plate_bottom - 0.45}]
    }

    # Run the gate lines out to the left edge and tie the shield to both spines
    if {$row >= 1 && $row <= $rows} {
        set index 0
        foreach line $lines {
            set top [line_top $plate_bottom $index]
            set middle [expr {$top - $line_width / 2.0}]
            if {$line eq "vss"} {
                rect metal2 [expr {-$spine_width - 0.2}] [expr {$top - $line_width}] \
                    [expr {$array_right + $spine_width + 0.2}] $top
                via via1 [expr {-0.2 - $spine_width / 2.0}] $middle 0.26
                via via1 [expr {$array_right + 0.2 + $spine_width / 2.0}] $middle 0.26
            } else {
                set collector_x [expr {$collector_start - [lsearch $gate_nets $line] * $collector_pitch}]
                rect metal2 [expr {$collector_x - 0.3}] [expr {$top - $line_width}] \
                    [expr {$array_right - 0.3}] $top
                via via2 $collector_x $middle 0.28
            }
            incr index
        }
    }
}

# Join the rails at both edges
set first_rail [expr {$strip_height - $rail_offset}]
set last_rail [expr {($total_rows - 1) * $tile_height + $strip_height - 0.78}]
rect metal1 [expr {-$spine_width - 0.2}] $first_rail -0.2 $last_rail
rect metal1 [expr {$array_right + 0.2}] $first_rail [expr {$array_right + $spine_width + 0.2}] $last_rail

# Collect each gate net at the left edge
set first_line [expr {[line_top [expr {$tile_height + $strip_height}] [expr {[llength $lines] - 1}]] - $line_width - 0.2}]
set last_line [expr {[line_top [expr {$rows * $tile_height + $strip_height}] 0] + 0.2}]
set index 0
foreach line $gate_nets {
    set collector_x [expr {$collector_start - $index * $collector_pitch}]
    set half_collector [expr {$collector_width / 2.0}]
    rect metal3 [expr {$collector_x - $half_collector}] $first_line [expr {$collector_x + $half_collector}] $last_line
    incr index
}
puts "cap_array: wiring done"

# Label the ports
proc port_label {name layer x1 y1 x2 y2} {
    global ports
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200.0)}}]
    label $name center $layer
    port make [expr {[lsearch $ports $name] + 1}]
}
set index 0
foreach line $gate_nets {
    set collector_x [expr {$collector_start - $index * $collector_pitch}]
    port_label $line metal3 [expr {$collector_x - 0.2}] [expr {$last_line - 0.6}] [expr {$collector_x + 0.2}] [expr {$last_line - 0.2}]
    incr index
}
set bus_y [expr {$tile_height + $strip_height - 1.0}]
port_label top metal4 $bus_left [expr {$bus_y - 0.3}] [expr {$bus_left + 0.6}] [expr {$bus_y + 0.3}]
port_label vss metal1 [expr {-$spine_width}] [expr {$first_rail + 0.1}] -0.4 [expr {$first_rail + 0.5}]

# Write the cell
select top cell
set values [box values]
puts [format "cap_array: %s is %.2f x %.2f um" $cell \
    [expr {([lindex $values 2] - [lindex $values 0]) * 0.005}] \
    [expr {([lindex $values 3] - [lindex $values 1]) * 0.005}]]
gds write $cell.gds
puts "cap_array: wrote $cell.gds"
quit -noprompt
