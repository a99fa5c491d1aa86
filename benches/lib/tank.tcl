namespace eval tank {}

# Frequency from the rising zero crossings of a tank voltage inside a window,
# or zero with fewer than least crossings there
proc tank::window_frequency {times values from to {least 10}} {
    measure::check_numbers window [list $from $to]
    if {!($from < $to)} {
        error "tank: window from $from to $to is empty"
    }
    set edges {}
    foreach t [measure::crossings $times $values 0.0 rise] {
        if {$t >= $from && $t < $to} {
            lappend edges $t
        }
    }
    if {[llength $edges] < max(2, $least)} {
        return 0.0
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Frequencies of the two windows that end at the end of the wave, earlier
# first
proc tank::last_windows {times values window {least 10}} {
    measure::check_numbers window [list $window]
    if {$window <= 0} {
        error "tank: window must be positive, got $window"
    }
    set end [lindex $times end]
    set middle [expr {$end - $window}]
    set start [expr {$end - 2 * $window}]
    if {$start < [lindex $times 0]} {
        error "tank: the wave does not hold two windows of $window s"
    }
    return [list [window_frequency $times $values $start $middle $least] \
        [window_frequency $times $values $middle [expr {$end * (1 + 1e-12)}] $least]]
}

proc tank::agree {earlier later tolerance} {
    measure::check_numbers "window frequencies" [list $earlier $later $tolerance]
    if {$earlier <= 0 || $later <= 0} {
        return 0
    }
    return [expr {abs($later - $earlier) <= $tolerance * $later}]
}

# Band nearer a target in ratio, of two measured at the same control voltage,
# or an empty string when their distances differ by less than margin, which
# must cover the error of the runs that measured them. A tie goes to the
# first.
proc tank::nearer {band_a f_a band_b f_b target margin} {
    measure::check_integer "first band" $band_a
    measure::check_integer "second band" $band_b
    measure::check_numbers "frequencies and margin" [list $f_a $f_b $target $margin]
    if {$f_a <= 0 || $f_b <= 0 || $target <= 0} {
        error "tank: nearer needs positive frequencies, got $f_a, $f_b and $target"
    }
    set distance_a [expr {abs(log($f_a / $target))}]
    set distance_b [expr {abs(log($f_b / $target))}]
    if {abs($distance_a - $distance_b) < $margin} {
        return ""
    }
    return [expr {$distance_a <= $distance_b ? $band_a : $band_b}]
}

# Frequency that a trapezoidal run at step to_step would read, from one at
# step from_step. The rule advances a tank's phase by 2 atan(wh/2) a step in
# place of wh, so a run reads atan(pi f h) / (pi h) for a tank at f.
proc tank::trap_frequency {frequency from_step to_step} {
    measure::check_numbers "frequency and steps" [list $frequency $from_step $to_step]
    if {$frequency <= 0 || $from_step <= 0 || $to_step <= 0} {
        error "tank: trap_frequency needs a positive frequency and steps, got $frequency, $from_step and $to_step"
    }
    set pi [expr {acos(-1)}]
    if {$pi * $frequency * $from_step >= $pi / 2} {
        error "tank: a step of $from_step s cannot resolve $frequency Hz"
    }
    set tank [expr {tan($pi * $frequency * $from_step) / ($pi * $from_step)}]
    return [expr {atan($pi * $tank * $to_step) / ($pi * $to_step)}]
}
