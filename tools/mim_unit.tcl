# MIM unit coupling check

# Copy the tile geometry of layout/cap_array.tcl
set unit_side 7.56
set switch_width 0.5
set switch_length 2.29
set n4_part_side 6.5
set n4_part_switch_length 3.41
set strip_height 6.75
set plate_margin 0.6
set rail_offset 1.5
set fet_offset 2.205
set link_offset 0.8
set link_width 1.0

# Work in build/mim_unit unless MIM_UNIT_DIR names another folder
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build mim_unit]
if {[info exists ::env(MIM_UNIT_DIR)]} {set folder [file normalize $::env(MIM_UNIT_DIR)]}
file mkdir $folder
cd $folder
puts "mim_unit: working in $folder"

proc fail {message} {
    puts stderr "mim_unit: $message"
    exit 1
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint or label a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name center $layer
}

proc cell_size {name} {
    load $name
    select top cell
    set values [box values]
    return [list [expr {([lindex $values 2] - [lindex $values 0]) * 0.005}] \
                 [expr {([lindex $values 3] - [lindex $values 1]) * 0.005}]]
}

# Extract a cell with the sign-off flow's settings
# Returns the capacitance of every net pair in fF, keyed by the sorted pair, and the MIMs as
# {top bottom side} lists.
proc extract_cell {name} {
    load $name
    file delete -force $name.spice
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $name.spice
    if {[catch {open $name.spice} handle]} {fail "no netlist $name.spice"}
    set pairs [dict create]
    set mims {}
    foreach line [split [read $handle] \n] {
        if {[string match X* $line] && [string match *cap_mim_m3_1* $line]} {
            if {![regexp {\sw=([0-9.]+)} $line -> side]} {fail "no width in $name.spice: $line"}
            lappend mims [list [lindex $line 1] [lindex $line 2] $side]
        }
        if {[string match C* $line]} {
            set pair [lsort [lrange $line 1 2]]
            set value [expr {[magic::spice2float [lindex $line 3]] * 1e15}]
            if {[dict exists $pairs $pair]} {set value [expr {$value + [dict get $pairs $pair]}]}
            dict set pairs $pair $value
        }
    }
    close $handle
    return [list $pairs $mims]
}

# Take the coupling between the measured tile's plates
proc coupling {name} {
    lassign [extract_cell $name] pairs mims
    if {[llength [lsearch -all -glob $mims {top bottom *}]] != 1} {
        fail "$name.spice holds no single MIM from top to bottom"
    }
    if {![dict exists $pairs {bottom top}]} {return 0.0}
    return [dict get $pairs {bottom top}]
}

# Place one tile's capacitor, links and strap
# The cell origin is the MIM cell's lower left corner, where the array places it. The upper link sits at
# the full unit's height in every tile, so it misses the part unit's plate.
proc tile {kind column row} {
    global devices plate tile_width tile_height rail_offset fet_offset link_offset link_width
    lassign [dict get $devices [expr {$kind eq "dummy" ? "unit" : $kind}]] mim side half
    set left [expr {$column * $tile_width}]
    set bottom [expr {$row * $tile_height}]
    box values 0 0 0 0
    getcell $mim child ll parent ${left}um ${bottom}um

    # Run the bottom plate's strap down to the switch
    set via_x [expr {$left + $plate / 2.0 + $half + 0.45}]
    set via_y [expr {$bottom + 0.155 - $fet_offset}]
    rect metal3 [expr {$via_x - 0.25}] [expr {$via_y - 0.25}] [expr {$via_x + 0.25}] [expr {$bottom + 0.15}]

    # Tie a dummy's plate to its own bottom contact
    if {$kind eq "dummy"} {
        set plate_right [expr {$left + 0.2 + $side}]
        set middle [expr {$bottom + $plate / 2.0}]
        rect metal4 [expr {$plate_right - 1.0}] [expr {$middle - 0.5}] [expr {$plate_right + 1.2}] [expr {$middle + 0.5}]
        return
    }

    # Strap the top plate to the buses below and above
    set link_left [expr {$left + $link_offset}]
    set link_right [expr {$link_left + $link_width}]
    rect metal4 $link_left [expr {$bottom - $rail_offset}] $link_right [expr {$bottom + 1.0}]
    rect metal4 $link_left [expr {$bottom + $plate - 1.0}] $link_right [expr {$bottom + $tile_height - 0.45}]
}

# Draw the measured tile amid its neighbours, flat, and save it
# Neighbours within Magic's 8 um halo share the plate's fringe, so the measured tile has a full ring of them.
proc block {name kind right over_plate} {
    global devices tile_width tile_height rail_offset link_offset link_width
    load ${name}_draft
    foreach row {-1 0 1} {
        foreach column {-1 0 1} {
            set neighbour [expr {$column == 1 ? $right : "unit"}]
            tile [expr {$row == 0 && $column == 0 ? $kind : $neighbour}] $column $row
        }
    }
    flatten $name
    load $name

    # Run each row's bus to the last link
    set bus_right [expr {($right eq "dummy" ? 0 : $tile_width) + $link_offset + $link_width}]
    foreach row {-1 0 1 2} {
        set bus_bottom [expr {$row * $tile_height - $rail_offset}]
        rect metal4 [expr {-$tile_width + $link_offset}] $bus_bottom $bus_right [expr {$bus_bottom + $rail_offset - 0.45}]
    }
    tag top metal4 $link_offset -1.3 [expr {$link_offset + $link_width}] -0.9
    set side [lindex [dict get $devices $kind] 1]
    set plate_low 0.2
    set plate_high [expr {0.2 + $side}]
    tag bottom metal3 [expr {$plate_high + 0.1}] 3.0 [expr {$plate_high + 0.3}] 3.4

    # Clear the metal4 inside the measured plate's outline
    # The plate keeps the name top through its own label, since nothing joins it to the links.
    if {!$over_plate} {
        box values {*}[lmap value [list $plate_low $plate_low $plate_high $plate_high] {format %.3fum $value}]
        erase mimcc
        erase metal4
        paint mimcap
        tag top mimcap 3.0 3.0 3.4 3.4
    }
    save $name
}

# Read each drawn cell from build/layout into fresh rules and extract it flat
proc extract_layouts {layouts rules suffix} {
    set runs [dict create]
    foreach gds $layouts {
        set cell [file rootname [file tail $gds]]
        puts "mim_unit: extracting $cell with the $suffix rules"
        tech load $rules -noprompt
        gds read $gds
        load $cell
        flatten ${cell}_$suffix
        dict set runs $cell [extract_cell ${cell}_$suffix]
    }
    return $runs
}

proc main {} {
    global root unit_side switch_width switch_length n4_part_side n4_part_switch_length plate_margin strip_height
    global devices plate tile_width tile_height

    # Generate the devices as the array does
    set devices [dict create]
    foreach {kind side length} [list unit $unit_side $switch_length part $n4_part_side $n4_part_switch_length] {
        set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        set fet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $switch_width l $length nf 1 guard 0 topc 0 botc 1]
        set fet_width [lindex [cell_size $fet] 0]
        dict set devices $kind [list $mim $side [grid [expr {$fet_width / 2.0 - 0.29}]]]
    }
    set plate [lindex [cell_size [lindex [dict get $devices unit] 0]] 1]
    set tile_width [grid [expr {$plate + 1.46 + 2 * $plate_margin}]]
    set tile_height [grid [expr {$plate + $strip_height}]]

    # Extract each case with and without the metal4 over the plate
    # A row's last live tile has a dummy to its right and no bus beyond its link.
    set cases {unit interior unit unit row_end dummy part interior unit}
    foreach {kind place right} $cases {
        foreach over_plate {1 0} {
            set name ${kind}_${place}_$over_plate
            puts "mim_unit: extracting $kind tile ($place, metal4 over the plate $over_plate)"
            block $name $kind $right $over_plate
            dict set results $kind $place $over_plate [coupling $name]
            puts [format "mim_unit:   top to bottom %.3f fF" [dict get $results $kind $place $over_plate]]
        }
    }

    # Write the kit's rules with the MIM plane between metal3 and metal4
    # The kit orders the cap1 plane (mimcap) after every metal, so it never shields metal4 from metal3.
    set kit_rules [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {[catch {open $kit_rules} handle]} {fail "no rules at $kit_rules"}
    set rules [read $handle]
    close $handle
    foreach {plane index} {metal3 6 cap1 7 metal4 8 metal5 9 metali 10 block 11 comment 12} {
        if {![regsub -line "^(\\s*planeorder\\s+$plane\\s+)\\d+\\s*$" $rules "\\1$index" rules]} {
            fail "no planeorder line for $plane in $kit_rules"
        }
    }
    set shielded_rules [file join [pwd] shielded.tech]
    set handle [open $shielded_rules w]
    puts -nonewline $handle $rules
    close $handle

    # Extract the full tiles again with the plate as a shield
    # Loading rules empties the cell database, so the tiles come back from their saved copies.
    tech load $shielded_rules -noprompt
    foreach {kind place right} $cases {
        puts "mim_unit: extracting $kind tile ($place) with the plate shielding metal4 from metal3"
        file copy -force ${kind}_${place}_1.mag ${kind}_${place}_shielded.mag
        dict set results $kind $place shielded [coupling ${kind}_${place}_shielded]
        puts [format "mim_unit:   top to bottom %.3f fF" [dict get $results $kind $place shielded]]
    }

    # Extract the drawn cells with both rules
    set layouts [lsort [glob -nocomplain [file join $root build layout *.gds]]]
    if {$layouts eq {}} {fail "no drawn cells in [file join $root build layout], run make layout first"}
    set kit_runs [extract_layouts $layouts $kit_rules kit]
    set shielded_runs [extract_layouts $layouts $shielded_rules shielded]

    # Report the tiles
    puts "mim_unit: tiles, fF between the measured tile's top and bottom"
    puts "mim_unit: unit  place      total  without metal4  shielded  metal4 over the plate  inside the outline"
    dict for {kind places} $results {
        dict for {place values} $places {
            lassign [lmap key {1 0 shielded} {dict get $values $key}] total bare shielded
            puts [format "mim_unit: %-5s %-9s %6.3f  %14.3f  %8.3f  %21.3f  %17.3f" $kind $place \
                $total $bare $shielded [expr {$total - $bare}] [expr {$total - $shielded}]]
        }
    }

    # Report what the shield takes from each MIM of the drawn cells
    # A pair of nets that holds several MIMs gives each its share.
    puts "mim_unit: drawn cells, fF between each MIM's plates"
    dict for {cell run} $kit_runs {
        lassign $run kit_pairs mims
        lassign [dict get $shielded_runs $cell] shielded_pairs shielded_mims
        if {[lsort $mims] ne [lsort $shielded_mims]} {fail "$cell gives other MIMs with the shield"}
        set sides [dict create]
        foreach mim $mims {
            lassign $mim top bottom side
            if {$top ne $bottom} {dict lappend sides [lsort [list $top $bottom]] $side}
        }
        set groups [dict create]
        dict for {pair pair_sides} $sides {
            set count [llength $pair_sides]
            set drawn 0.0
            set left 0.0
            if {[dict exists $kit_pairs $pair]} {set drawn [dict get $kit_pairs $pair]}
            if {[dict exists $shielded_pairs $pair]} {set left [dict get $shielded_pairs $pair]}
            set key [format "%s um, shield takes %.3f" [join [lsort -unique $pair_sides] +] \
                [expr {($drawn - $left) / $count}]]
            dict lappend groups $key [expr {$drawn / $count}]
        }
        foreach key [lsort [dict keys $groups]] {
            set values [lsort -real [dict get $groups $key]]
            puts [format "mim_unit: %-22s %s, as drawn %.3f to %.3f (%d)" $cell $key \
                [lindex $values 0] [lindex $values end] [llength $values]]
        }
    }
}

if {[catch main problem]} {fail $problem}
quit -noprompt
