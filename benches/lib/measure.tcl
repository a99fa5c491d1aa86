# Measurements on sampled waveforms and edge lists

namespace eval measure {}

# INPUT CHECKS

proc measure::check_numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "measure: $what holds '$value', which is not a finite number"
        }
    }
}

proc measure::check_increasing {what values} {
    set previous {}
    foreach value $values {
        if {$previous ne {} && $value <= $previous} {
            error "measure: $what is not increasing ($previous then $value)"
        }
        set previous $value
    }
}

proc measure::check_samples {times values} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: a waveform needs at least two samples, got [llength $times]"
    }
    check_numbers times $times
    check_numbers values $values
    check_increasing times $times
}

proc measure::check_edges {what edges} {
    if {[llength $edges] == 0} {
        error "measure: $what holds no edge"
    }
    check_numbers $what $edges
    check_increasing $what $edges
}

proc measure::check_integer {what value {least 0}} {
    if {![string is entier -strict $value] || $value < $least} {
        error "measure: $what must be an integer of at least $least, got '$value'"
    }
}

# EDGES

# A sample exactly at the level counts as above it, so rises and falls always
# alternate even when a waveform touches the level.
proc measure::crossings {times values level edge} {
    check_samples $times $values
    check_numbers level [list $level]
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, got '$edge'"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 >= $level && $v1 < $level}]
        }
        if {$hit} {
            lappend result [expr {$t0 + ($level - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::frequency {times values level {cycles 0}} {
    check_integer cycles $cycles
    set rises [crossings $times $values $level rise]
    set needed [expr {max($cycles + 1, 2)}]
    if {[llength $rises] < $needed} {
        error "measure: frequency needs $needed rising crossings of $level, found [llength $rises]"
    }
    if {$cycles == 0} {
        set cycles [expr {[llength $rises] - 1}]
    }
    set first [lindex $rises end-$cycles]
    return [expr {$cycles / ([lindex $rises end] - $first)}]
}

proc measure::last_cycles {edges count} {
    check_integer count $count 1
    if {[llength $edges] < $count} {
        error "measure: asked for the last $count edges of [llength $edges]"
    }
    return [lrange $edges end-[expr {$count - 1}] end]
}

# PHASE

# Each reference edge takes the nearest divider edge, which must lie within
# half the reference period on its own side. A missing divider cycle then
# shows as an error rather than as a phase wrapped by one period.
proc measure::phase_errors {reference divider} {
    check_edges "reference edges" $reference
    check_edges "divider edges" $divider
    if {[llength $reference] < 2} {
        error "measure: phase errors need at least two reference edges to know the period"
    }
    set last [expr {[llength $divider] - 1}]
    set last_reference [expr {[llength $reference] - 1}]
    set j 0
    set result {}
    for {set i 0} {$i <= $last_reference} {incr i} {
        set edge [lindex $reference $i]
        while {$j < $last && [lindex $divider [expr {$j + 1}]] <= $edge} {
            incr j
        }
        set best $j
        if {$j < $last && abs([lindex $divider [expr {$j + 1}]] - $edge) < abs([lindex $divider $j] - $edge)} {
            set best [expr {$j + 1}]
        }
        set offset [expr {[lindex $divider $best] - $edge}]
        if {($offset >= 0 && $i < $last_reference) || $i == 0} {
            set period [expr {[lindex $reference [expr {$i + 1}]] - $edge}]
        } else {
            set period [expr {$edge - [lindex $reference [expr {$i - 1}]]}]
        }
        if {abs($offset) >= $period / 2.0} {
            error "measure: no divider edge within half a period of the reference edge at $edge (nearest at [lindex $divider $best])"
        }
        lappend result $offset
    }
    return $result
}

proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure: worst_abs of an empty list"
    }
    check_numbers values $values
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs(double($value)))}]
    }
    return $worst
}

proc measure::settled {errors threshold} {
    if {[llength $errors] == 0} {
        error "measure: settled of an empty list"
    }
    check_numbers errors $errors
    check_numbers threshold [list $threshold]
    set index [llength $errors]
    for {set i [expr {[llength $errors] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $errors $i]) >= $threshold} {
            break
        }
        set index $i
    }
    if {$index == [llength $errors]} {
        return -1
    }
    return $index
}

# POWER AND DUTY

proc measure::interpolate {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# ngspice gives a voltage source's current as negative while the source
# delivers power, so the sign is turned to make supply power positive.
proc measure::mean_power {times current voltage from to} {
    check_samples $times $current
    check_numbers window [list $from $to]
    if {[llength $voltage] == 1} {
        check_numbers voltage $voltage
        set voltage [lrepeat [llength $times] $voltage]
    } elseif {[llength $voltage] != [llength $times]} {
        error "measure: [llength $times] times but [llength $voltage] voltages"
    } else {
        check_numbers voltage $voltage
    }
    if {!($from < $to)} {
        error "measure: power window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: power window $from to $to is outside the data ([lindex $times 0] to [lindex $times end])"
    }

    set power {}
    foreach i $current v $voltage {
        lappend power [expr {-$v * $i}]
    }
    set t0 $from
    set p0 [interpolate $times $power $from]
    set energy 0.0
    foreach t $times p $power {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set energy [expr {$energy + 0.5 * ($p0 + $p) * ($t - $t0)}]
        set t0 $t
        set p0 $p
    }
    set p [interpolate $times $power $to]
    set energy [expr {$energy + 0.5 * ($p0 + $p) * ($to - $t0)}]
    return [expr {$energy / ($to - $from)}]
}

# Whole periods from the first to the last rising crossing inside the window
proc measure::duty {times values level from to} {
    check_numbers window [list $from $to]
    set rises {}
    foreach t [crossings $times $values $level rise] {
        if {$t >= $from && $t <= $to} {
            lappend rises $t
        }
    }
    set falls {}
    foreach t [crossings $times $values $level fall] {
        if {$t >= $from && $t <= $to} {
            lappend falls $t
        }
    }
    if {[llength $rises] < 2} {
        error "measure: duty needs a whole period between $from and $to, found [llength $rises] rising crossings"
    }

    set high 0.0
    set k 0
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        while {$k < [llength $falls] && [lindex $falls $k] <= $start} {
            incr k
        }
        set fall [lindex $falls $k]
        if {$fall eq {} || $fall >= $stop} {
            error "measure: no falling crossing between the rises at $start and $stop"
        }
        set high [expr {$high + $fall - $start}]
    }
    return [expr {$high / ([lindex $rises end] - [lindex $rises 0])}]
}

# SPECTRAL

# Trapezoid integral of a sampled function between two times inside the data
proc measure::integral {times values from to} {
    check_samples $times $values
    check_numbers window [list $from $to]
    if {!($from < $to)} {
        error "measure: integral window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: integral window $from to $to is outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set t0 $from
    set v0 [interpolate $times $values $from]
    set sum 0.0
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v0 + $v) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    set v [interpolate $times $values $to]
    return [expr {$sum + 0.5 * ($v0 + $v) * ($to - $t0)}]
}

proc measure::average {times values from to} {
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# Peak amplitude of the component at one frequency, taken over whole periods
# from a start time. A drift has a component of its own at every harmonic, so
# a straight line through the means of the first and the last period, which
# no periodic part moves, is removed first.
proc measure::fundamental {times values frequency from periods} {
    check_samples $times $values
    check_numbers "frequency and start" [list $frequency $from]
    check_integer periods $periods 2
    if {$frequency <= 0} {
        error "measure: frequency must be positive, got $frequency"
    }
    set period [expr {1.0 / $frequency}]
    set to [expr {$from + $periods * $period}]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: $periods periods from $from end at $to, outside the data ([lindex $times 0] to [lindex $times end])"
    }

    set first [average $times $values $from [expr {$from + $period}]]
    set last [average $times $values [expr {$to - $period}] $to]
    set slope [expr {($last - $first) / (($periods - 1) * $period)}]
    set middle [expr {$from + $period / 2.0}]

    set w [expr {2 * acos(-1) * $frequency}]
    set in_phase {}
    set quadrature {}
    foreach t $times v $values {
        set rest [expr {$v - $first - $slope * ($t - $middle)}]
        lappend in_phase [expr {$rest * cos($w * $t)}]
        lappend quadrature [expr {$rest * sin($w * $t)}]
    }
    set span [expr {$to - $from}]
    set a [expr {2.0 / $span * [integral $times $in_phase $from $to]}]
    set b [expr {2.0 / $span * [integral $times $quadrature $from $to]}]
    return [expr {hypot($a, $b)}]
}

# Narrowband FM: the first sideband of a tone of amplitude am (V) on a control
# input of gain kvco (Hz/V) at fm, relative to the carrier.
proc measure::fm_spur_dbc {kvco am fm} {
    check_numbers "gain, amplitude and frequency" [list $kvco $am $fm]
    if {$kvco <= 0 || $am <= 0 || $fm <= 0} {
        error "measure: spur needs a positive gain, amplitude and frequency, got $kvco, $am and $fm"
    }
    return [expr {20 * log10($kvco * $am / (2.0 * $fm))}]
}

# TUNING

# Band nearest a target frequency on a geometric band table, from two bands
# measured at the same control voltage
proc measure::nearest_band {band_a f_a band_b f_b target {last 15}} {
    check_integer "first band" $band_a
    check_integer "second band" $band_b
    check_integer "last band" $last 1
    check_numbers "frequencies" [list $f_a $f_b $target]
    if {$band_a == $band_b} {
        error "measure: nearest_band needs two different bands, got $band_a twice"
    }
    if {$f_a <= 0 || $f_b <= 0 || $target <= 0} {
        error "measure: nearest_band needs positive frequencies, got $f_a, $f_b and $target"
    }
    if {($f_b - $f_a) * ($band_b - $band_a) <= 0} {
        error "measure: frequency does not rise with the band code (band $band_a $f_a, band $band_b $f_b)"
    }
    set ratio [expr {log($f_b / $f_a) / ($band_b - $band_a)}]
    set band [expr {round($band_a + log($target / $f_a) / $ratio)}]
    return [expr {max(0, min($last, $band))}]
}

# Control voltage that gives a target frequency, and the gain there, from two
# points of a tuning curve (a secant, extrapolated where the target lies
# outside them)
proc measure::secant_point {v1 f1 v2 f2 target} {
    check_numbers "tuning points" [list $v1 $f1 $v2 $f2 $target]
    if {$v1 == $v2} {
        error "measure: secant_point needs two different control voltages, got $v1 twice"
    }
    set gain [expr {($f2 - $f1) / double($v2 - $v1)}]
    if {$gain <= 0} {
        error "measure: frequency does not rise with the control voltage ($f1 at $v1, $f2 at $v2)"
    }
    return [list [expr {$v1 + ($target - $f1) / $gain}] $gain]
}

# TUNING

# Control voltage and slope where a tuning curve crosses the target, by linear
# interpolation between the two points that bracket it. The curve must rise
# there; a target outside the curve is an error.
proc measure::lock_point {volts freqs target} {
    check_samples $volts $freqs
    check_numbers target [list $target]
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] \
            f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] {
        if {$f0 <= $target && $target <= $f1 && $f1 > $f0} {
            set slope [expr {($f1 - $f0) / double($v1 - $v0)}]
            return [list [expr {$v0 + ($target - $f0) / $slope}] $slope]
        }
    }
    error "measure: the tuning curve ([lindex $freqs 0] to [lindex $freqs end]) does not rise through $target"
}

# SEARCH

# Lowest code from 0 to top that passes, where a code passes if every code
# above it does. probe is a command prefix called with a code that returns a
# boolean. Without a guess the range is halved from the middle code. With one,
# the search starts there and moves one code, one code, then 2, 4 and so on
# until it has seen a pass and a fail, then halves between them. Returns
# top + 1 when no code passes.
proc measure::lowest_passing {probe top {guess ""}} {
    check_integer "top code" $top
    set low -1
    set high [expr {$top + 1}]
    if {$guess eq ""} {
        set code [expr {$top / 2}]
    } else {
        check_integer "first guess" $guess
        if {$guess > $top} {
            error "measure: first guess $guess is above the top code $top"
        }
        set code $guess
    }

    set step 1
    set moves 0
    set passed 0
    set failed 0
    while {$high - $low > 1} {
        set result [{*}$probe $code]
        if {![string is boolean -strict $result]} {
            error "measure: the probe of code $code gave '$result', not a pass or a fail"
        }
        if {$result} {
            set high $code
            set passed 1
        } else {
            set low $code
            set failed 1
        }
        if {$guess eq "" || ($passed && $failed)} {
            set code [expr {($low + $high) / 2}]
        } elseif {$passed} {
            set code [expr {max($low + 1, $high - $step)}]
        } else {
            set code [expr {min($high - 1, $low + $step)}]
        }
        incr moves
        if {$moves >= 2} {
            set step [expr {2 * $step}]
        }
    }
    return $high
}
