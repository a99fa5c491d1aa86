namespace eval fit {
    variable window 64      ;# reference cycles of a calibration count
}

proc fit::check_positive {what args} {
    foreach value $args {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "fit: $what must be a positive number, got '$value'"
        }
    }
}

# LOOP EQUATIONS
# G(s) = Icp Kvco Z(s) / (N s) exp(-s T/2), with Kvco in Hz/V, the filter
# Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))) and the
# pump's sampling lag of half a reference period. Complex values are {re im}.

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::open_loop {frequency fref icp kvco r c1 c2 n} {
    set w [expr {2 * acos(-1) * $frequency}]
    set total [expr {$c1 + $c2}]
    set numerator [list 1.0 [expr {$w * $r * $c1}]]
    set denominator [cmul [list 0.0 [expr {$w * $total}]] [list 1.0 [expr {$w * $r * $c1 * $c2 / $total}]]]
    set z [cdiv $numerator $denominator]
    set g [cdiv [cmul [list [expr {$icp * $kvco / $n}] 0.0] $z] [list 0.0 $w]]
    set lag [expr {-$w / (2.0 * $fref)}]
    return [cmul $g [list [expr {cos($lag)}] [expr {sin($lag)}]]]
}

# Unity-gain frequency in Hz and phase margin in degrees
proc fit::crossover {fref icp kvco r c1 c2 n} {
    check_positive "loop parameters" $fref $icp $kvco $r $c1 $n
    if {![string is double -strict $c2] || $c2 < 0} {
        error "fit: C2 must be zero or positive, got '$c2'"
    }
    set low 2.0
    set high [expr {log10($fref / 2)}]
    foreach end {low high} {
        lassign [open_loop [expr {10 ** [set $end]}] $fref $icp $kvco $r $c1 $c2 $n] re im
        set magnitude($end) [expr {hypot($re, $im)}]
    }
    if {$magnitude(low) <= 1 || $magnitude(high) >= 1} {
        error "fit: the loop gain does not cross unity between 100 Hz and fref/2"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2}]
        lassign [open_loop [expr {10 ** $middle}] $fref $icp $kvco $r $c1 $c2 $n] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fc [expr {10 ** (($low + $high) / 2)}]
    lassign [open_loop $fc $fref $icp $kvco $r $c1 $c2 $n] re im
    set margin [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
    return [list $fc $margin]
}

# CURVES
# A curve is a flat list {x y x y ...} with x rising.

proc fit::check_curve {what curve} {
    if {[llength $curve] < 4 || [llength $curve] % 2} {
        error "fit: $what needs at least two points of x and y"
    }
    set last -Inf
    foreach {x y} $curve {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fit: $what has '$x $y' where numbers belong"
        }
        if {$x <= $last} {
            error "fit: $what does not rise in x at $x"
        }
        set last $x
    }
}

# Value and slope at x of the parabola through the three points nearest x;
# two points give a straight line. x must lie inside the curve.
proc fit::local {curve x} {
    set count [expr {[llength $curve] / 2}]
    if {$x < [lindex $curve 0] || $x > [lindex $curve end-1]} {
        error "fit: $x lies outside the curve ([lindex $curve 0] to [lindex $curve end-1])"
    }
    if {$count == 2} {
        lassign $curve x0 y0 x1 y1
        set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
        return [list [expr {$y0 + $slope * ($x - $x0)}] $slope]
    }
    set nearest 0
    for {set i 0} {$i < $count} {incr i} {
        if {abs([lindex $curve [expr {2 * $i}]] - $x) < abs([lindex $curve [expr {2 * $nearest}]] - $x)} {
            set nearest $i
        }
    }
    set first [expr {max(0, min($count - 3, $nearest - 1))}]
    lassign [lrange $curve [expr {2 * $first}] [expr {2 * $first + 5}]] x0 y0 x1 y1 x2 y2
    set value 0.0
    set slope 0.0
    foreach {xa ya xb xc} [list $x0 $y0 $x1 $x2 $x1 $y1 $x0 $x2 $x2 $y2 $x0 $x1] {
        set d [expr {($xa - $xb) * ($xa - $xc)}]
        set value [expr {$value + $ya * ($x - $xb) * ($x - $xc) / $d}]
        set slope [expr {$slope + $ya * (2 * $x - $xb - $xc) / $d}]
    }
    return [list $value $slope]
}

# Where a rising curve reaches y, or "" when it never does inside its range
proc fit::solve {curve y} {
    check_curve curve $curve
    set low [lindex $curve 0]
    set high [lindex $curve end-1]
    set f_low [lindex [local $curve $low] 0]
    set f_high [lindex [local $curve $high] 0]
    if {($f_low - $y) * ($f_high - $y) > 0} {
        return ""
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {([lindex [local $curve $middle] 0] - $y) * ($f_low - $y) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Pump current at v, the mean of up and down, from a sweep {v up dn ...}
proc fit::pump_current {sweep v} {
    if {[llength $sweep] < 6 || [llength $sweep] % 3} {
        error "fit: a pump sweep needs triples of vctrl, up and down current"
    }
    set up {}
    set dn {}
    foreach {x a b} $sweep {
        lappend up $x $a
        lappend dn $x $b
    }
    check_curve "pump sweep" $up
    return [expr {([lindex [local $up $v] 0] + [lindex [local $dn $v] 0]) / 2}]
}

# LOCK POINTS
# A case is a dict: name, fref, band, vctrl, kvco, icp, fc, margin. The band
# that calibration keeps is the one whose vmid frequency at its trimmed code
# lies nearest the target in counts, each count exact to +-1, so at a hand-off
# both neighbours can be kept anywhere within a count of the midpoint.

proc fit::case {name fref band curve ftarget sweep filter n} {
    set vctrl [solve $curve $ftarget]
    if {$vctrl eq ""} {
        return [dict create name $name fref $fref band $band reached 0]
    }
    set kvco [lindex [local $curve $vctrl] 1]
    set icp [pump_current $sweep $vctrl]
    if {!($kvco > 0)} {
        error "fit: band $band has no positive gain at $vctrl V"
    }
    lassign [crossover $fref $icp $kvco [dict get $filter r] [dict get $filter c1] [dict get $filter c2] $n] fc margin
    return [dict create name $name fref $fref band $band reached 1 vctrl $vctrl kvco $kvco \
        icp $icp fc $fc margin $margin]
}

# Cases at the three references and at every hand-off between adjacent
# bands inside 0.95 to 1.05 GHz, +- one count. curves maps a band to its
# tuning curve at the trimmed code (Hz over V), vmid to each band's vmid
# frequency at that code.
proc fit::cases {curves vmid sweep filter n references {low 0.95e9} {high 1.05e9}} {
    variable window
    set bands [lsort -integer [dict keys $vmid]]
    set result {}
    foreach fref $references {
        set target [expr {$n * $fref}]
        set best ""
        foreach band $bands {
            if {$best eq "" || abs([dict get $vmid $band] - $target) < abs([dict get $vmid $best] - $target)} {
                set best $band
            }
        }
        if {![dict exists $curves $best]} {
            error "fit: band $best, nearest the target at [expr {$fref / 1e6}] MHz, has no tuning curve"
        }
        lappend result [case ref[format %.1f [expr {$fref / 1e6}]] $fref $best [dict get $curves $best] $target $sweep $filter $n]
    }
    foreach band [lrange $bands 0 end-1] {
        set upper [expr {$band + 1}]
        if {![dict exists $vmid $upper]} continue
        set middle [expr {([dict get $vmid $band] + [dict get $vmid $upper]) / 2}]
        if {$middle < $low * (1 - 1.0 / $window) || $middle > $high * (1 + 1.0 / $window)} continue
        foreach kept [list $band $upper] {
            if {![dict exists $curves $kept]} {
                error "fit: band $kept, at the hand-off near [format %.4g [expr {$middle / 1e9}]] GHz, has no tuning curve"
            }
            foreach count {-1 0 1} {
                set target [expr {$middle * (1 + double($count) / $window)}]
                lappend result [case handoff${band}_${kept}_$count [expr {$target / $n}] $kept \
                    [dict get $curves $kept] $target $sweep $filter $n]
            }
        }
    }
    return $result
}

# The case whose bandwidth lies nearest a limit or beyond it (on a log scale),
# and the case with the least margin
proc fit::worst {cases low high} {
    set bandwidth ""
    set margin ""
    foreach case $cases {
        if {![dict get $case reached]} continue
        set fc [dict get $case fc]
        set room [expr {min(log($fc / $low), log($high / $fc))}]
        if {$bandwidth eq "" || $room < [lindex $bandwidth 0]} {
            set bandwidth [list $room $case]
        }
        if {$margin eq "" || [dict get $case margin] < [dict get $margin margin]} {
            set margin $case
        }
    }
    if {$bandwidth eq ""} {
        error "fit: no case reaches its lock point"
    }
    return [list [lindex $bandwidth 1] $margin]
}

# PHASE ERROR OF A MODEL RUN

# Divider edge less reference edge at each reference edge, the nearest
# divider edge on either side, as a flat list {edge error ...}
proc fit::phase_errors {reference divider} {
    foreach {what edges} [list reference $reference divider $divider] {
        if {[llength $edges] < 2} {
            error "fit: fewer than two $what edges"
        }
        set last -Inf
        foreach edge $edges {
            if {![string is double -strict $edge] || $edge <= $last} {
                error "fit: $what edges do not rise at '$edge'"
            }
            set last $edge
        }
    }
    set result {}
    set j 0
    set count [llength $divider]
    foreach edge $reference {
        while {$j < $count - 1 && [lindex $divider [expr {$j + 1}]] <= $edge} {
            incr j
        }
        set best [expr {[lindex $divider $j] - $edge}]
        if {$j < $count - 1 && abs([lindex $divider [expr {$j + 1}]] - $edge) < abs($best)} {
            set best [expr {[lindex $divider [expr {$j + 1}]] - $edge}]
        }
        lappend result $edge $best
    }
    return $result
}

# Reference edge after the last one whose error reaches the limit, or ""
# when that edge is among the last ten (no proof that it stays inside)
proc fit::settled_at {reference divider limit} {
    set errors [phase_errors $reference $divider]
    set last -1
    set index 0
    foreach {edge error} $errors {
        if {abs($error) >= $limit} {
            set last $index
        }
        incr index
    }
    if {$last >= $index - 11} {
        return ""
    }
    return [lindex $reference [expr {$last + 1}]]
}

# AMPLITUDE TRIM SEARCH
# The binary search of the calibration over codes 0 to 15, for several bands
# in step. A search is a dict of band to {low high}, open while they differ
# by more than one. The trimmed code is high.

proc fit::trim_start {bands} {
    set searches [dict create]
    foreach band $bands {
        dict set searches $band [list -1 16]
    }
    return $searches
}

# Band and code of every open search
proc fit::trim_next {searches} {
    set result {}
    dict for {band bounds} $searches {
        lassign $bounds low high
        if {$high - $low > 1} {
            lappend result $band [expr {($low + $high) / 2}]
        }
    }
    return $result
}

proc fit::trim_record {searches band code peak threshold} {
    if {![dict exists $searches $band]} {
        error "fit: no trim search on band $band"
    }
    check_positive "the detector threshold" $threshold
    if {![string is double -strict $peak] || $peak < 0 || $peak == Inf} {
        error "fit: the peak of band $band at code $code is '$peak', not a swing"
    }
    lassign [dict get $searches $band] low high
    if {$high - $low <= 1 || $code != ($low + $high) / 2} {
        error "fit: code $code is not the next step of the search on band $band"
    }
    if {$peak >= $threshold} {
        set high $code
    } else {
        set low $code
    }
    dict set searches $band [list $low $high]
    return $searches
}

proc fit::trimmed {searches band} {
    if {[llength [trim_next [dict create $band [dict get $searches $band]]]]} {
        error "fit: the trim search on band $band has not ended"
    }
    return [lindex [dict get $searches $band] 1]
}
