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

# Windows still to run before settling::time can judge a run, the first
# settled window and the final frequency (the mean of the last three). A run
# whose last window lies outside tolerance of that mean needs three more, so
# that the reference is made anew.
proc settling::progress {windows tolerance} {
    measure::check_numbers tolerance [list $tolerance]
    if {$tolerance <= 0} {
        error "settling: tolerance $tolerance is not positive"
    }
    foreach item $windows {
        if {[llength $item] != 2} {
            error "settling: window '$item' is not {end frequency}"
        }
        measure::check_numbers "window" $item
    }
    set count [llength $windows]
    if {$count < 6} {
        return [dict create more [expr {6 - $count}] index -1 final 0.0]
    }
    set sum 0.0
    foreach item [lrange $windows end-2 end] {
        set sum [expr {$sum + [lindex $item 1]}]
    }
    set final [expr {$sum / 3.0}]
    if {$final <= 0} {
        error "settling: the last three windows give no frequency"
    }
    set errors [lmap item $windows {expr {[lindex $item 1] / $final - 1}}]
    set index [measure::settled $errors $tolerance]
    if {$index < 0} {
        return [dict create more 3 index -1 final $final]
    }
    return [dict create more [expr {max(0, $index - ($count - 6))}] index $index final $final]
}

# Time from the event to the end of the first window after which every window
# stays within tolerance of the mean of the last three, and that mean. The
# last three are the reference, so the settled part must hold at least three
# windows before them, or the run was too short to tell.
proc settling::time {windows event tolerance} {
    measure::check_numbers event [list $event]
    set verdict [progress $windows $tolerance]
    set count [llength $windows]
    if {$count < 6} {
        error "settling: $count windows, at least six needed"
    }
    set index [dict get $verdict index]
    if {$index < 0} {
        error "settling: the last window lies outside [expr {$tolerance * 100}] % of the final frequency"
    }
    if {[dict get $verdict more] > 0} {
        error "settling: the frequency settles only in the last [expr {$count - $index}] windows, too close to the end of the run"
    }
    return [list [expr {[lindex $windows $index 0] - $event}] [dict get $verdict final]]
}
