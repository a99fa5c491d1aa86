# The control logic's calibration order replayed on measured oscillator
# points, and the band figures drawn from those points

namespace eval calibration {
    variable window 64          ;# reference cycles a count
    variable divide 20
    variable target 64          ;# count at the target frequency
    variable reach 3            ;# LOCKCFG reach, counts
    variable codes 16
}

proc calibration::check_positive {what value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} good] || !$good} {
        error "calibration: $what must be a positive number, got '$value'"
    }
}

proc calibration::check_code {what value} {
    variable codes
    if {![string is entier -strict $value] || $value < 0 || $value >= $codes} {
        error "calibration: $what must be a code from 0 to [expr {$codes - 1}], got '$value'"
    }
}

# LOGIC CONSTANTS

# Reset values of the start-up code and the reach from the logic's generated
# package. The reach becomes this library's own.
proc calibration::read_package {path} {
    variable reach
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach name {AMP_START_RESET LOCKCFG_REACH_RESET} {
        if {![regexp "$name\\s*=\\s*\\d+'h(\[0-9A-Fa-f\]+)\\s*;" $text -> value]} {
            error "calibration: $path has no $name"
        }
        lappend values [expr {"0x$value"}]
    }
    lassign $values start reach
    check_code "start-up code in $path" $start
    return $start
}

# Reference cycles that the logic waits after a code change before it
# strobes the detector
proc calibration::read_settle {path} {
    if {![file exists $path]} {
        error "calibration: no logic source $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {localparam\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)\s*;} $text -> cycles] || $cycles < 1} {
        error "calibration: $path has no SETTLE_CYCLES"
    }
    return $cycles
}

# COUNTS

# Whole divider periods in one count window. A reading of the logic is this
# count or one more, depending on where the window starts.
proc calibration::expected_count {frequency reference} {
    variable window
    variable divide
    check_positive reference $reference
    if {![string is double -strict $frequency] || $frequency < 0 || $frequency == Inf} {
        error "calibration: frequency must be zero or positive, got '$frequency'"
    }
    return [expr {$window * $frequency / ($divide * $reference)}]
}

proc calibration::count {frequency reference} {
    return [expr {int(floor([expected_count $frequency $reference]))}]
}

# OSCILLATION

# Frequency from the rising zero crossings of the differential tank voltage
# inside a window, and its peak there. A window with fewer than five rising
# crossings has no frequency.
proc calibration::oscillation {times values from to} {
    measure::check_numbers window [list $from $to]
    if {!($from < $to)} {
        error "calibration: window from $from to $to is empty"
    }
    set edges {}
    foreach t [measure::crossings $times $values 0.0 rise] {
        if {$t >= $from && $t <= $to} {
            lappend edges $t
        }
    }
    set peak 0.0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set peak [expr {max($peak, abs($v))}]
        }
    }
    if {[llength $edges] < 5} {
        return [list 0.0 $peak]
    }
    return [list [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}] $peak]
}

# SEQUENCE
# measure is a command prefix called with band, amplitude code and purpose
# (count or level). It returns a dict with frequency (0 for a dead tank) and
# ok (amp_ok after the wait). Each step is kept in the result's steps list.

proc calibration::point {measure band amp purpose} {
    check_code band $band
    check_code "amplitude code" $amp
    set result [{*}$measure $band $amp $purpose]
    foreach key {frequency ok} {
        if {![dict exists $result $key]} {
            error "calibration: the measure of band $band code $amp gave no $key"
        }
    }
    return $result
}

proc calibration::take_count {measure band amp reference step stepsName} {
    upvar 1 $stepsName steps
    set result [point $measure $band $amp count]
    set value [count [dict get $result frequency] $reference]
    lappend steps [list $step $band $amp $value]
    return $value
}

# Lowest code with amp_ok by halving the range of codes, with the top code
# taken as good: each trial takes the middle code, and amp_ok moves the top
# of the range down to it, its absence moves the bottom up past it.
proc calibration::trim {measure band stepsName} {
    variable codes
    upvar 1 $stepsName steps
    set low 0
    set high [expr {$codes - 1}]
    while {$low < $high} {
        set trial [expr {($low + $high) / 2}]
        set ok [dict get [point $measure $band $trial level] ok]
        lappend steps [list trim $band $trial [expr {$ok ? 1 : 0}]]
        if {$ok} {
            set high $trial
        } else {
            set low [expr {$trial + 1}]
        }
    }
    return $high
}

proc calibration::sequence {measure reference start} {
    variable target
    variable reach
    variable codes
    check_positive reference $reference
    check_code "start-up code" $start
    set steps {}
    set top [expr {$codes - 1}]

    # band search at vmid
    set band 0
    set kept ""
    set rejected ""
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$band | $bit}]
        set value [take_count $measure $trial $start $reference search steps]
        if {$value <= $target} {
            set previous_kept $kept
            set kept $value
            set band $trial
        } else {
            set rejected $value
        }
    }
    if {$kept eq ""} {
        set kept [take_count $measure 0 $start $reference zero steps]
    }

    # neighbour above a band that counts at or below the target; without one,
    # the step comes from the search's count of band 14 or band 1
    if {$kept <= $target && $band < $top} {
        set neighbour [expr {$band + 1}]
        set there [take_count $measure $neighbour $start $reference neighbour steps]
        set step [expr {abs($there - $kept)}]
        if {abs($there - $target) < abs($kept - $target)} {
            set band $neighbour
        }
    } elseif {$band == $top} {
        set step [expr {abs($previous_kept - $kept)}]
    } else {
        set step [expr {abs($rejected - $kept)}]
    }
    set searched $band

    # amplitude trim, re-count and one move of a band when the count is off
    # by more than half the step
    set amp [trim $measure $band steps]
    set value [take_count $measure $band $amp $reference recount steps]
    set move 0
    if {$value <= $target && 2 * ($target - $value) > $step && $band < $top} {
        set move 1
    } elseif {$value > $target && 2 * ($value - $target) > $step && $band > 0} {
        set move -1
    }
    if {$move != 0} {
        incr band $move
        set amp [trim $measure $band steps]
        set value [take_count $measure $band $amp $reference final steps]
    }

    # reach test and amp_ok at the final codes
    set ok [dict get [point $measure $band $amp level] ok]
    set reasons {}
    if {abs($value - $target) > $reach} {
        lappend reasons "count $value outside $target +- $reach"
    }
    if {!$ok} {
        lappend reasons "amp_ok low"
    }
    return [dict create band $band amp $amp count $value searched $searched step $step \
        move $move amp_ok [expr {$ok ? 1 : 0}] cal_err [expr {[llength $reasons] > 0}] \
        reason [join $reasons {, }] steps $steps]
}

# START-UP CODE
# starts is a command prefix called with an amplitude code that tells whether
# the tank starts there. It must start at high, and a tank that starts at one
# code starts at every higher one. The two codes just above low are tried
# first, because the safe code has lain at the bottom of the range or one
# above it at every corner run, and the rest is halved.

proc calibration::lowest_start {starts low high} {
    variable codes
    if {![string is entier -strict $low] || $low < -1 || $low >= $codes - 1} {
        error "calibration: lower bound must be a code from -1 to [expr {$codes - 2}], got '$low'"
    }
    check_code "upper bound" $high
    if {$high <= $low} {
        error "calibration: upper bound $high is not above the lower bound $low"
    }
    for {set tries 0} {$tries < 2 && $high - $low > 1} {incr tries} {
        if {[{*}$starts [expr {$low + 1}]]} {
            return [expr {$low + 1}]
        }
        incr low
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$starts $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# BAND FIGURES
# edges is a dict from band to {low high}: the band's frequencies at the two
# ends of the pump's range.

proc calibration::check_edges {edges} {
    if {[dict size $edges] == 0} {
        error "calibration: no band edges"
    }
    dict for {band pair} $edges {
        check_code band $band
        if {[llength $pair] != 2} {
            error "calibration: band $band needs a low and a high edge, got '$pair'"
        }
        lassign $pair low high
        check_positive "low edge of band $band" $low
        check_positive "high edge of band $band" $high
        if {$high <= $low} {
            error "calibration: band $band tunes the wrong way or not at all ($low to $high)"
        }
    }
}

# Run of adjacent bands, each overlapping the next, that holds the centre.
proc calibration::chain {edges center} {
    check_edges $edges
    check_positive center $center
    set start ""
    foreach band [lsort -integer [dict keys $edges]] {
        lassign [dict get $edges $band] low high
        if {$low <= $center && $center <= $high} {
            set start $band
            break
        }
    }
    if {$start eq ""} {
        return {}
    }
    set bands [list $start]
    set band $start
    while {[dict exists $edges [expr {$band - 1}]]
           && [lindex [dict get $edges [expr {$band - 1}]] 1] >= [lindex [dict get $edges $band] 0]} {
        incr band -1
        set bands [linsert $bands 0 $band]
    }
    set band $start
    while {[dict exists $edges [expr {$band + 1}]]
           && [lindex [dict get $edges [expr {$band + 1}]] 0] <= [lindex [dict get $edges $band] 1]} {
        incr band
        lappend bands $band
    }
    return $bands
}

proc calibration::span {edges bands} {
    if {[llength $bands] == 0} {
        error "calibration: no band chain to take a span from"
    }
    set low Inf
    set high 0.0
    foreach band $bands {
        lassign [dict get $edges $band] first last
        set low [expr {min($low, $first)}]
        set high [expr {max($high, $last)}]
    }
    return [list $low $high]
}

# Smallest overlap of adjacent bands, as a share of the lower band's span,
# over the pairs whose overlap (or gap) meets the range. A gap is negative.
proc calibration::overlap {edges from to} {
    check_edges $edges
    check_positive "range start" $from
    check_positive "range end" $to
    if {$to <= $from} {
        error "calibration: overlap range $from to $to is empty"
    }
    set worst ""
    set pair ""
    foreach band [lsort -integer [dict keys $edges]] {
        set upper [expr {$band + 1}]
        if {![dict exists $edges $upper]} {
            continue
        }
        lassign [dict get $edges $band] low high
        set next_low [lindex [dict get $edges $upper] 0]
        set bottom [expr {min($high, $next_low)}]
        set top [expr {max($high, $next_low)}]
        if {$top < $from || $bottom > $to} {
            continue
        }
        set share [expr {($high - $next_low) / ($high - $low) * 100.0}]
        if {$worst eq "" || $share < $worst} {
            set worst $share
            set pair [list $band $upper]
        }
    }
    if {$worst eq ""} {
        error "calibration: no pair of measured bands meets $from to $to"
    }
    return [list $worst $pair]
}

# Tuning reach of one band about vmid against half the step to each
# neighbour plus one count. A band at the end of the table takes the step on
# its other side.
proc calibration::reach {below middle above step_down step_up} {
    variable window
    foreach {what value} [list "frequency below vmid" $below "vmid frequency" $middle \
            "frequency above vmid" $above "lower step" $step_down "upper step" $step_up] {
        check_positive $what $value
    }
    set one_count [expr {100.0 / $window}]
    set down [expr {($middle - $below) / $middle * 100.0}]
    set up [expr {($above - $middle) / $middle * 100.0}]
    set need_down [expr {$step_down / $middle * 50.0 + $one_count}]
    set need_up [expr {$step_up / $middle * 50.0 + $one_count}]
    return [dict create down_pct $down up_pct $up need_down_pct $need_down need_up_pct $need_up \
        margin_pct [expr {min($down - $need_down, $up - $need_up)}]]
}

# Lock point on a tuning curve given as {vctrl frequency} pairs in rising
# vctrl: the first segment that holds the target, and its slope.
proc calibration::lock_point {curve target} {
    check_positive target $target
    if {[llength $curve] < 2} {
        error "calibration: a tuning curve needs two points, got [llength $curve]"
    }
    set previous ""
    foreach point $curve {
        if {[llength $point] != 2} {
            error "calibration: tuning point '$point' is not a vctrl and a frequency"
        }
        lassign $point v f
        check_positive "tuning frequency at $v V" $f
        if {$previous ne ""} {
            lassign $previous v0 f0
            if {$v <= $v0} {
                error "calibration: tuning curve is not in rising vctrl ($v0 then $v)"
            }
            if {($f0 - $target) * ($f - $target) <= 0 && $f != $f0} {
                set slope [expr {($f - $f0) / ($v - $v0)}]
                return [list [expr {$v0 + ($target - $f0) / $slope}] $slope]
            }
        }
        set previous $point
    }
    return {}
}
