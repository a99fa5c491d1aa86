source [file join [file dirname [info script]] measure.tcl]

namespace eval settling {}

# Frequency of consecutive windows of count cycles each, from the first rising
# edge at or after from. Each item is {end frequency}.
proc settling::windows {edges from count} {
    measure::check_edges "oscillator edges" $edges
    measure::check_numbers from [list $from]
    measure::check_integer count $count 1
    set inside {}
    foreach t $edges {
        if {$t >= $from} {
            lappend inside $t
        }
    }
    set result {}
    for {set i 0} {$i + $count < [llength $inside]} {incr i $count} {
        set start [lindex $inside $i]
        set end [lindex $inside [expr {$i + $count}]]
        lappend result [list $end [expr {$count / ($end - $start)}]]
    }
    return $result
}

# Time from the event to the end of the first window after which every window
# stays within tolerance of the mean of the last three, and that mean. The
# last three are the reference, so the settled part must hold at least three
# windows before them, or the run was too short to tell.
proc settling::time {windows event tolerance} {
    measure::check_numbers event [list $event]
    measure::check_numbers tolerance [list $tolerance]
    if {$tolerance <= 0} {
        error "settling: tolerance $tolerance is not positive"
    }
    if {[llength $windows] < 6} {
        error "settling: [llength $windows] windows, at least six needed"
    }
    set sum 0.0
    foreach item [lrange $windows end-2 end] {
        set sum [expr {$sum + [lindex $item 1]}]
    }
    set final [expr {$sum / 3.0}]
    if {$final <= 0} {
        error "settling: the last three windows give no frequency"
    }
    set errors {}
    foreach item $windows {
        if {[llength $item] != 2} {
            error "settling: window '$item' is not {end frequency}"
        }
        lappend errors [expr {[lindex $item 1] / $final - 1}]
    }
    set index [measure::settled $errors $tolerance]
    if {$index < 0} {
        error "settling: the last window lies outside [expr {$tolerance * 100}] % of the final frequency"
    }
    if {$index > [llength $windows] - 6} {
        error "settling: the frequency settles only in the last [expr {[llength $windows] - $index}] windows, too close to the end of the run"
    }
    return [list [expr {[lindex $windows $index 0] - $event}] $final]
}
