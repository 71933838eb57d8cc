# Leg order of two small variants

set cell $env(CELL)
array set second_copy {small 0 large 2}
set second $second_copy($cell)

# Put the first kind in the middle and the others around it
proc leg_order {counts} {
    set slots [dict create]
    set total 0
    foreach {type count} $counts { incr total $count }
    set half [expr {($total - 1) / 2}]
    set slot [expr {-$half}]
    foreach {type count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            dict set slots $slot $type
            incr slot
        }
    }
    return [list $half $slots]
}

set counts [list D 1 A 2]
if {$second > 0} { lappend counts B $second }
lassign [leg_order $counts] half slots
puts "legs: $cell"
