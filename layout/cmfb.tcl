# Common-mode feedback cells

set cell $env(CELL)
set root [file normalize [file join [file dirname [info script]] ..]]

# read the variant's sizes from its schematic
set netlist [open [file join $root spice sapt_cmfb.spice]]
set text [read $netlist]
close $netlist
if {![regexp "\\.subckt $cell \[^\n\]*\n(.*?)\\.ends $cell" $text -> body]} {
    puts stderr "no subcircuit $cell in spice/sapt_cmfb.spice"
    exit 1
}
regexp {sapt_cmfb_sense rdeg=(\S+)} $body -> rdeg
regexp {sapt_cmfb_sink_(\d+)} $body -> fingers
regexp {\nXRP1_1 [^\n]* l=(\S+)} $text -> stripe_mirror
regexp {\nXRR_1 [^\n]* l=(\S+)} $text -> stripe_replica
regexp {\nXRS [^\n]* l=(\S+)} $text -> stripe_sink
set stripe_sense [expr {$rdeg / 16.0}]
puts "cmfb: $cell, rdeg $rdeg um, $fingers fingers a side"

units microns
snap internal
load $cell
box values 0 0 1 1
select clear

# paint in um on the 5 nm grid
# The kit's generators call Magic's own snap command, so no helper here may be named snap.
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# The sense stage is drawn in its own frame and turned upside down into place, so that its channel
# lies right under the buses. Every helper below paints through this transform.
set shift 0
set axis ""
proc outer {x1 y1 x2 y2} {
    global shift axis
    set x1 [expr {$x1 + $shift}]
    set x2 [expr {$x2 + $shift}]
    if {$axis ne ""} {
        lassign [list [expr {2 * $axis - $y2}] [expr {2 * $axis - $y1}]] y1 y2
    }
    return [list [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[outer $x1 $y1 $x2 $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect metal3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect metal4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.135}] [expr {$y - 0.135}] [expr {$x + 0.135}] [expr {$y + 0.135}]
    rect metal1 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc tag {name layer x1 y1 x2 y2} {
    box values {*}[outer $x1 $y1 $x2 $y2]
    label $name c $layer
}

# generate each device once, place copies by origin
set generated 0
proc device {gencell args} {
    global devices generated
    set key "$gencell $args"
    if {![info exists devices($key)]} {
        incr generated
        box values 0 0 1 1
        magic::gencell sky130::$gencell scratch$generated {*}$args
        set devices($key) [instance list celldef scratch$generated]
        select cell scratch$generated
        delete
        select clear
    }
    return $devices($key)
}

proc place {definition name x y} {
    global axis
    lassign [outer $x $y $x $y] x y
    box values 0 0 1 1
    if {$axis eq ""} {
        getcell $definition child 0 0 parent $x $y
    } else {
        getcell $definition v child 0 0 parent $x $y
    }
    identify $name
    select clear
}

# place a MOSFET in its own tap ring
# The offsets are those of the kit's generator for nf = 1 with the ring contacted on one side. The edge is the
# ring's outer edge on that side.
proc mos {name model w l gate tap x edge} {
    if {[string match *pfet* $model]} {
        set ring 0.74
        set offset 0.18
        set gap 0.025
    } else {
        set ring 0.715
        set offset 0.155
        set gap 0.005
    }
    if {$tap eq "top"} {
        set y [expr {$edge - $w / 2.0 - $ring}]
        set contacts {gtc 1 gbc 0}
    } else {
        set y [expr {$edge + $w / 2.0 + $ring}]
        set contacts {gtc 0 gbc 1}
    }
    if {$gate eq "top"} {
        set definition [device $model w $w l $l nf 1 guard 1 glc 0 grc 0 {*}$contacts topc 1 botc 0]
        set diff [list [expr {$y - $w / 2.0 - $offset}] [expr {$y + $w / 2.0 - $offset}]]
        set bar [list [expr {$y + $w / 2.0 + $gap}] [expr {$y + $w / 2.0 + $gap + 0.23}]]
    } else {
        set definition [device $model w $w l $l nf 1 guard 1 glc 0 grc 0 {*}$contacts topc 0 botc 1]
        set diff [list [expr {$y - $w / 2.0 + $offset}] [expr {$y + $w / 2.0 + $offset}]]
        set bar [list [expr {$y - $w / 2.0 - $gap - 0.23}] [expr {$y - $w / 2.0 - $gap}]]
    }
    place $definition $name $x $y
    return [dict create x $x y $y l $l diff $diff bar $bar \
                ringx [expr {$l / 2.0 + 0.8}]]
}

# record the span of a channel track
proc track_use {net x} {
    global track_low track_high
    if {![info exists track_low($net)] || $x < $track_low($net)} {set track_low($net) $x}
    if {![info exists track_high($net)] || $x > $track_high($net)} {set track_high($net) $x}
}

# drop a pin to its track
proc drop {net x ytop} {
    global track_y
    rect metal1 [expr {$x - 0.15}] $track_y($net) [expr {$x + 0.15}] $ytop
    via1 $x $track_y($net)
    track_use $net $x
}

# drop the three pins of a device
# A strip cannot leave past the gate contact, so it jogs outward first.
proc pins {device nets} {
    lassign $nets left gate right
    set x [dict get $device x]
    set half [expr {[dict get $device l] / 2.0}]
    lassign [dict get $device diff] bottom top
    lassign [dict get $device bar] barlow barhigh
    if {$left ne ""} {
        rect metal1 [expr {$x - $half - 0.56}] $bottom [expr {$x - $half - 0.03}] [expr {$bottom + 0.35}]
        drop $left [expr {$x - $half - 0.41}] [expr {$bottom + 0.35}]
    }
    if {$gate ne ""} {
        drop $gate $x $barhigh
    }
    if {$right ne ""} {
        rect metal1 [expr {$x + $half + 0.03}] $bottom [expr {$x + $half + 0.56}] [expr {$bottom + 0.35}]
        drop $right [expr {$x + $half + 0.41}] [expr {$bottom + 0.35}]
    }
}

# draw a series resistor
proc chain {name count length x ybottom first last} {
    set definition [device sky130_fd_pr__res_high_po_0p69 w 0.69 l $length nx $count guard 0]
    set y [expr {$ybottom + $length / 2.0 + 2.05}]
    place $definition $name $x $y
    set pitch 1.17
    set low [list [expr {$y - $length / 2.0 - 2.05}] [expr {$y - $length / 2.0 + 0.055}]]
    set high [list [expr {$y + $length / 2.0 - 0.055}] [expr {$y + $length / 2.0 + 2.05}]]
    for {set k 0} {$k < $count - 1} {incr k} {
        set left [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
        set right [expr {$left + $pitch}]
        if {$k % 2 == 0} {set pads $high} else {set pads $low}
        rect metal1 [expr {$left - 0.295}] [lindex $pads 0] [expr {$right + 0.295}] [lindex $pads 1]
    }
    set start [expr {$x - ($count - 1) / 2.0 * $pitch}]
    drop $first $start $ybottom
    drop $last [expr {$start + ($count - 1) * $pitch}] $ybottom
    return [expr {$start + ($count - 1) * $pitch + 0.345}]
}

# sink columns
set pitch 3.6
set columns [expr {2 * $fingers + 2}]
set column0 2.0
set rail_top 1.2
set stripe_low 0.4
set sink_y [expr {$stripe_low + $stripe_sink / 2.0 + 2.05}]
set stripe_high [expr {$sink_y + $stripe_sink / 2.0 + 2.08}]
set pad_high [expr {$sink_y + $stripe_sink / 2.0 + 2.05}]
set ring_sink [expr {$stripe_high + 1.0}]
set cascode_ring [expr {$ring_sink + 4.0 + 2 * 0.715 - 0.17}]
set bus0 [expr {$cascode_ring + 6.0 + 2 * 0.715 + 0.8}]
set buses {vg vc np vss nn shield}
set k 0
foreach net $buses {
    set bus_y($net) [expr {$bus0 + 0.3 + $k * 1.2}]
    incr k
}
set sink_right [expr {$column0 + ($columns - 1) * $pitch + 1.8}]

puts "cmfb: drawing $columns sink columns"
set resistor [device sky130_fd_pr__res_high_po_0p69 w 0.69 l $stripe_sink nx 1 guard 0]
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$column0 + $i * $pitch}]
    place $resistor rs$i $x $sink_y
    set sink [mos ms$i sky130_fd_pr__nfet_01v8 4 2 top bottom $x $ring_sink]
    set cascode [mos mc$i sky130_fd_pr__nfet_01v8_lvt 6 1 top bottom $x $cascode_ring]
    lassign [dict get $sink diff] sink_low sink_high
    lassign [dict get $sink bar] sink_bar_low sink_bar_high
    lassign [dict get $cascode diff] cascode_low cascode_high
    lassign [dict get $cascode bar] cascode_bar_low cascode_bar_high

    # tie every terminal of a dummy to vss
    if {$i == 0 || $i == $columns - 1} {
        rect metal1 [expr {$x - 1.6}] 0 [expr {$x + 1.6}] [expr {$cascode_bar_high + 0.1}]
        mcon $x [expr {$ring_sink + 0.085}]
        via1 $x [expr {$cascode_bar_high - 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$cascode_bar_high - 0.15}] [expr {$x + 0.15}] $bus_y(vss)
        via2 $x $bus_y(vss)
        continue
    }
    # interleave the sides as np nn nn np, so both centroids sit at the row centre
    if {($i - 1) % 4 in {0 3}} {set out np} else {set out nn}

    # join resistor, sink and cascode
    rect metal1 [expr {$x - 1.26}] [expr {$pad_high - 0.4}] [expr {$x + 0.295}] [expr {$sink_low + 0.3}]
    rect metal1 [expr {$x + 1.03}] [expr {$sink_high - 0.4}] [expr {$x + 1.6}] $sink_high
    rect metal1 [expr {$x + 1.3}] [expr {$sink_high - 0.4}] [expr {$x + 1.6}] [expr {$cascode_low + 0.3}]
    rect metal1 [expr {$x + 0.53}] [expr {$cascode_low - 0.1}] [expr {$x + 1.6}] [expr {$cascode_low + 0.3}]

    # take the sink gate to vg
    set y [expr {($sink_bar_low + $sink_bar_high) / 2.0}]
    via1 $x $y
    rect metal2 $x [expr {$y - 0.23}] [expr {$x + 1.35}] [expr {$y + 0.23}]
    rect metal2 [expr {$x + 1.05}] [expr {$y - 0.23}] [expr {$x + 1.35}] $bus_y(vg)
    via2 [expr {$x + 1.2}] $bus_y(vg)

    # take the cascode gate to vc
    set y [expr {($cascode_bar_low + $cascode_bar_high) / 2.0}]
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $bus_y(vc)
    via2 $x $bus_y(vc)

    # take the cascode drain to its node
    # Both nodes run up to the nn bus, so that each crosses the same lines.
    rect metal1 [expr {$x - 1.1}] [expr {$cascode_high - 0.4}] [expr {$x - 0.53}] $cascode_high
    rect metal1 [expr {$x - 1.18}] [expr {$cascode_high - 0.4}] [expr {$x - 0.72}] $y
    via1 [expr {$x - 0.95}] $y
    rect metal2 [expr {$x - 1.1}] $y [expr {$x - 0.8}] [expr {$bus_y(nn) + 0.24}]
    via2 [expr {$x - 0.95}] $bus_y($out)
}

# place the feedforward capacitors
set mim [device sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set mim_y [expr {$bus0 - 1.5 - 7.2}]
set mim_x(np) [expr {$sink_right + 2.0 + 7.93}]
set mim_x(nn) [expr {$mim_x(np) + 15.86 + 2.0}]
foreach net {np nn} name {cfp cfn} {
    set x $mim_x($net)
    place $mim $name $x $mim_y
    rect metal4 [expr {$x - 0.5}] [expr {$mim_y + 6.0}] [expr {$x + 0.5}] [expr {$bus_y(shield) + 0.26}]
    via3 $x $bus_y($net)
    rect metal4 [expr {$x + 7.42}] [expr {$mim_y + 6.0}] [expr {$x + 7.92}] $bus_y(vg)
    via3 [expr {$x + 7.67}] $bus_y(vg)
}

# turn to the sense frame
set shift [expr {$mim_x(nn) + 7.93 + 2.0}]
set axis [expr {($bus0 - 1.0) / 2.0}]
set channel_nets {vg vc np vss nn vdd ib vref ds sa1 sa2 sb1 sb2 ta tb pb sr sp1 sp2}
set k 0
foreach net $channel_nets {
    set track_y($net) [expr {0.5 + $k * 0.8}]
    incr k
}
set row [expr {0.5 + ($k - 1) * 0.8 + 1.5}]

# draw the resistor block
puts "cmfb: sense stripes of $stripe_sense um"
set x 1.0
set stripe_right 0
foreach {name count length first last} [list \
        rp1 4 $stripe_mirror vdd sp1 \
        ra1 8 $stripe_sense sa1 ta \
        ra2 8 $stripe_sense sa2 ta \
        rb2 8 $stripe_sense sb2 tb \
        rb1 8 $stripe_sense sb1 tb \
        rp2 4 $stripe_mirror sp2 vdd \
        rr 2 $stripe_replica sr vss] {
    set width [expr {($count - 1) * 1.17}]
    set center [expr {$x + $width / 2.0}]
    set stripe_right [chain $name $count $length $center $row $first $last]
    set x [expr {$x + $width + 2.5}]
}

# place the sense quad, tails and replica, ring tops in line under the vss rail
set row_top [expr {$row + 8 + 2 * 0.715}]
set x [expr {$stripe_right + 2.5 + 1.8}]
set first ""
set previous 0
foreach {name model w l nets} {
        ma1 nfet_01v8_lvt 8 2 {ds np sa1}
        ma2 nfet_01v8_lvt 8 2 {vg vref sa2}
        mb2 nfet_01v8_lvt 8 2 {sb2 vref vg}
        mb1 nfet_01v8_lvt 8 2 {sb1 nn ds}
        mta nfet_01v8_lvt 1 2 {ta ib vss}
        mb nfet_01v8_lvt 5 2 {vss ib ib}
        mtb nfet_01v8_lvt 1 2 {vss ib tb}
        mn3 nfet_01v8_lvt 5 2 {vss ib pb}
        mr nfet_01v8_lvt 7.8 1 {vc vc sr}} {
    set half [expr {$l / 2.0 + 0.8}]
    if {$first ne ""} {set x [expr {$x + $previous + $half}]}
    set device [mos $name sky130_fd_pr__$model $w $l bottom top $x $row_top]
    if {$first eq ""} {set first [expr {$x - $half}]}
    pins $device $nets
    mcon $x [expr {$row_top - 0.085}]
    set previous $half
}
set nmos_right [expr {$x + $previous}]

# draw the vss rail
rect metal1 [expr {$first - 0.75}] [expr {$row_top - 0.3}] $nmos_right [expr {$row_top + 0.25}]
drop vss [expr {$first - 0.6}] $row_top

# place the pmos row in one n-well
set x [expr {$nmos_right + 3.0 + 1.8}]
set pmos_left [expr {$x - 1.8}]
set first ""
set lowest $row_top
foreach {name w nets} {
        mp1 2 {ds ds sp1}
        mp2 2 {sp2 ds vg}
        mp3 4 {vdd pb pb}
        mp4 4 {vdd pb vc}} {
    if {$first ne ""} {set x [expr {$x + 3.6}]}
    set first $name
    set device [mos $name sky130_fd_pr__pfet_01v8_lvt $w 2 bottom top $x $row_top]
    pins $device $nets
    mcon $x [expr {$row_top - 0.085}]
    set lowest [expr {min($lowest, $row_top - $w - 2 * 0.74)}]
}
set pmos_right [expr {$x + 1.8}]
rect nwell [expr {$pmos_left - 0.18}] [expr {$lowest - 0.18}] [expr {$pmos_right + 0.18}] [expr {$row_top + 0.18}]

# draw the vdd rail
rect metal1 $pmos_left [expr {$row_top - 0.3}] [expr {$pmos_right + 0.75}] [expr {$row_top + 0.25}]
drop vdd [expr {$pmos_right + 0.6}] $row_top

# draw the channel, np and nn of equal length
set jumpers {vg 1.0 vc 3.0 np 5.0 vss 7.0 nn 9.0}
foreach {net x} $jumpers {
    track_use $net $x
}
foreach net {np nn} other {nn np} {
    track_use $net $track_low($other)
    track_use $net $track_high($other)
}
foreach net $channel_nets {
    rect metal2 [expr {$track_low($net) - 0.23}] [expr {$track_y($net) - 0.15}] \
        [expr {$track_high($net) + 0.23}] [expr {$track_y($net) + 0.15}]
}
foreach net {vdd vref ib} {
    tag $net metal2 [expr {$track_low($net) - 0.23}] [expr {$track_y($net) - 0.15}] \
        [expr {$track_low($net) + 0.23}] [expr {$track_y($net) + 0.15}]
}

# return to the cell frame
set sense_shift $shift
set sense_axis $axis
set shift 0
set axis ""

# join channel and buses on metal4, every jumper of one length
set jumper_low [expr {2 * $sense_axis - $track_y(nn)}]
foreach {net x} $jumpers {
    set x [expr {$sense_shift + $x}]
    set y [expr {2 * $sense_axis - $track_y($net)}]
    via2 $x $y
    via3 $x $y
    rect metal4 [expr {$x - 0.26}] [expr {$jumper_low - 0.26}] [expr {$x + 0.26}] [expr {$bus_y(shield) + 0.26}]
    via3 $x $bus_y($net)
    if {$net eq "vc"} {via3 $x $bus_y(shield)}
}

# draw the rail and buses
# np and nn each lie between two quiet lines and away from vg.
set bus_right [expr {$sense_shift + 10.0}]
rect metal1 0.2 0 $sink_right $rail_top
foreach net $buses {
    rect metal3 0.2 [expr {$bus_y($net) - 0.3}] $bus_right [expr {$bus_y($net) + 0.3}]
}
foreach net {np nn vg vc} {
    tag $net metal3 0.2 [expr {$bus_y($net) - 0.3}] 1.0 [expr {$bus_y($net) + 0.3}]
}
tag vss metal1 0.2 0 1.0 $rail_top

# write the cell
select top cell
set size [box size]
puts "cmfb: $cell is [lindex $size 0] x [lindex $size 1] um"
gds write $cell
quit -noprompt
