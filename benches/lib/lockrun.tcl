source [file join [file dirname [info script]] measure.tcl]

namespace eval lockrun {}

# VARACTOR LOAD

# Rising crossings of an oscillator inside a window, as the first and the
# last, so that an average between them covers whole cycles.
proc lockrun::whole_cycles {times vd from to} {
    set inside {}
    foreach t [measure::crossings $times $vd 0.0 rise] {
        if {$t >= $from && $t <= $to} {
            lappend inside $t
        }
    }
    if {[llength $inside] < 3} {
        error "lockrun: fewer than three oscillator cycles between $from and $to"
    }
    return [list [lindex $inside 0] [lindex $inside end]]
}

# Capacitance of a node driven up by swing over ramp from start and back down
# over the next ramp. current flows from the source into the node. The node's
# own DC current is the same on both ramps and drops out; the oscillator's
# ripple drops out over whole cycles.
proc lockrun::ramp_capacitance {times vd current start ramp swing} {
    measure::check_samples $times $current
    measure::check_numbers "ramp settings" [list $start $ramp $swing]
    if {$ramp <= 0 || $swing == 0} {
        error "lockrun: a ramp needs a positive duration and a non-zero swing"
    }
    set slope [expr {double($swing) / $ramp}]
    lassign [whole_cycles $times $vd [expr {$start + 0.1 * $ramp}] [expr {$start + 0.9 * $ramp}]] a b
    set rising [measure::average $times $current $a $b]
    lassign [whole_cycles $times $vd [expr {$start + 1.1 * $ramp}] [expr {$start + 1.9 * $ramp}]] a b
    set falling [measure::average $times $current $a $b]
    set capacitance [expr {($rising - $falling) / (2 * $slope)}]
    if {$capacitance <= 0} {
        error "lockrun: the ramps give a capacitance of $capacitance F, not a positive one"
    }
    return $capacitance
}

# DIVIDER

# Time from the oscillator's last rising crossing to a divider edge. A
# divider of whole cycles puts its edges at this phase of the oscillator, so
# two dividers with the same phase delay place their edges alike.
proc lockrun::phase_delay {times vd edge} {
    measure::check_numbers "divider edge" [list $edge]
    set crossings [measure::crossings $times $vd 0.0 rise]
    set last ""
    set next ""
    foreach t $crossings {
        if {$t <= $edge} {
            set last $t
        } else {
            set next $t
            break
        }
    }
    if {$last eq "" || $next eq ""} {
        error "lockrun: no oscillator cycle holds the divider edge at $edge"
    }
    return [expr {$edge - $last}]
}

# CHECKS ON THE TEN-CYCLE RUN

# The count is right when every reference edge has one divider edge within
# half a reference period, each divider period matches the reference period
# within tolerance, and each divider period holds divide oscillator cycles.
proc lockrun::count_check {reference divider oscillator divide tolerance} {
    measure::check_edges "reference edges" $reference
    measure::check_edges "divider edges" $divider
    measure::check_edges "oscillator edges" $oscillator
    measure::check_integer divide $divide 1
    measure::check_numbers tolerance [list $tolerance]
    if {[llength $reference] < 3} {
        error "lockrun: a count needs at least three reference edges"
    }
    set period [expr {([lindex $reference end] - [lindex $reference 0]) / ([llength $reference] - 1)}]
    set from [expr {[lindex $reference 0] - $period / 2}]
    set to [expr {[lindex $reference end] + $period / 2}]
    set inside {}
    foreach t $divider {
        if {$t >= $from && $t < $to} {
            lappend inside $t
        }
    }
    set errors [measure::phase_errors $reference $inside]
    set paired {}
    foreach t $reference error $errors {
        lappend paired [expr {$t + $error}]
    }
    set worst 0.0
    set fewest ""
    set most ""
    foreach a [lrange $paired 0 end-1] b [lrange $paired 1 end] {
        set worst [expr {max($worst, abs(($b - $a) - $period))}]
        set cycles 0
        foreach t $oscillator {
            if {$t >= $a && $t < $b} {
                incr cycles
            }
        }
        if {$fewest eq "" || $cycles < $fewest} {
            set fewest $cycles
        }
        if {$most eq "" || $cycles > $most} {
            set most $cycles
        }
    }
    set ok [expr {[llength $inside] == [llength $reference] && $worst <= $tolerance
        && $fewest == $divide && $most == $divide}]
    return [dict create ok $ok reference_edges [llength $reference] divider_edges [llength $inside] \
        period_error $worst fewest_cycles $fewest most_cycles $most errors $errors]
}

# The correction is right when the phase error at the last reference edge is
# less than half of that at the first and has moved towards zero. vctrl's move
# over the first cycle is returned but not judged: in the transistor loop it
# carries the pump pulse across the filter resistor and the tank's start-up,
# which at ff outweighed the correction's charge. An error at the first edge
# below least is no test and fails.
proc lockrun::correction_check {errors vctrl_start vctrl_end kvco least} {
    if {[llength $errors] < 2} {
        error "lockrun: a correction needs at least two phase errors"
    }
    measure::check_numbers "phase errors" $errors
    measure::check_numbers "vctrl and gain" [list $vctrl_start $vctrl_end $kvco $least]
    if {$kvco == 0} {
        error "lockrun: the oscillator gain is zero"
    }
    set first [lindex $errors 0]
    set last [lindex $errors end]
    set move [expr {$vctrl_end - $vctrl_start}]
    set sign [expr {$first > 0 ? 1 : -1}]
    set ok [expr {abs($first) >= $least && abs($last) < 0.5 * abs($first)
        && $sign * ($first - $last) > 0}]
    return [dict create ok $ok first $first last $last vctrl_move $move]
}

# Mean supply power over the whole reference cycles after the first skip.
proc lockrun::cycle_power {times current vdd reference skip} {
    measure::check_integer skip $skip
    measure::check_edges "reference edges" $reference
    if {[llength $reference] < $skip + 2} {
        error "lockrun: [llength $reference] reference edges leave no whole cycle after $skip"
    }
    return [measure::mean_power $times $current $vdd [lindex $reference $skip] [lindex $reference end]]
}

# SETTLING RUN END

# Phase errors after the step, cut hold cycles after the first of the last
# run of errors below threshold in magnitude. A list whose last hold errors
# are not all below it is returned whole, and the run must go on.
proc lockrun::held_errors {errors threshold hold} {
    measure::check_integer hold $hold 1
    measure::check_numbers threshold [list $threshold]
    if {$threshold <= 0} {
        error "lockrun: the settling threshold $threshold is not positive"
    }
    if {[llength $errors] == 0} {
        error "lockrun: no phase error after the step"
    }
    set index [measure::settled $errors $threshold]
    if {$index < 0 || [llength $errors] - $index < $hold} {
        return [dict create held 0 errors $errors]
    }
    return [dict create held 1 errors [lrange $errors 0 [expr {$index + $hold - 1}]]]
}
