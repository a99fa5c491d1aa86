package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib blocks.tcl]
set pi [expr {acos(-1)}]

customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}
customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# HAND-WORKED LOOP
# With C2 = 0 and no lag, |G| = (a / w^2) sqrt(1 + (w RC1)^2), a = Icp Kvco / (N C1).
# Icp 100 uA, Kvco 100 MHz/V, N 10, C1 1 nF and R 1 kOhm give a = 1e12 and
# RC1 = 1 us, so w^2 = (1 + sqrt 5) / 2 * 1e12: fc = 202.449 kHz, and the
# margin is atan(1.27202) = 51.827 deg. A 10 MHz reference adds a lag of
# w T / 2 = 3.644 deg.

test loop-1.1 {unity-gain frequency of the hand-worked loop} -body {
    lindex [fit::crossover 1e15 100e-6 100e6 1e3 1e-9 0 10] 0
} -match relative -result {202448.7 1e-4}

test loop-1.2 {phase margin of the hand-worked loop} -body {
    lindex [fit::crossover 1e15 100e-6 100e6 1e3 1e-9 0 10] 1
} -match within -result {51.827 0.01}

test loop-1.3 {the sampling lag lowers the margin and leaves fc} -body {
    lassign [fit::crossover 10e6 100e-6 100e6 1e3 1e-9 0 10] fc margin
    list [expr {abs($fc / 202448.7 - 1) < 1e-4}] [format %.2f $margin]
} -result {1 48.18}

test loop-1.4 {twice the pump current moves fc by the loop's own law} -body {
    # a = 2e12: w^2 = (4 + sqrt(16 + 16)) / 2 * 1e12
    lindex [fit::crossover 1e15 200e-6 100e6 1e3 1e-9 0 10] 0
} -match relative -result [list [expr {sqrt((4 + sqrt(32)) / 2 * 1e12) / (2 * $pi)}] 1e-4]

test loop-1.5 {the landed filter at 50 MHz gives the plan's 1.75 MHz and 58.7 deg} -body {
    lassign [fit::crossover 50e6 55e-6 140e6 30e3 13.6e-12 0.70e-12 20] fc margin
    list [expr {abs($fc / 1.75e6 - 1) < 0.05}] [expr {abs($margin - 58.7) < 1.5}]
} -result {1 1}

test loop-2.1 {a garbled pump current fails} -body {
    fit::crossover 50e6 55u 140e6 30e3 13.6e-12 0.70e-12 20
} -returnCodes error -match glob -result {*must be a positive number*}

test loop-2.2 {a negative C2 fails} -body {
    fit::crossover 50e6 55e-6 140e6 30e3 13.6e-12 -1e-12 20
} -returnCodes error -match glob -result {*C2 must be zero or positive*}

test loop-2.3 {a loop with no crossing fails} -body {
    fit::crossover 50e6 1e-12 1 30e3 13.6e-12 0.70e-12 20
} -returnCodes error -match glob -result {*does not cross unity*}

# CURVES

test curve-1.1 {value and slope of a parabola through its own points} -body {
    # f = 1e9 + 150e6 (v - 0.9) - 50e6 (v - 0.9)^2
    set curve {}
    foreach v {0.5 0.7 0.9 1.1 1.3} {
        lappend curve $v [expr {1e9 + 150e6 * ($v - 0.9) - 50e6 * ($v - 0.9) ** 2}]
    }
    lassign [fit::local $curve 1.0] value slope
    list [format %.6g $value] [format %.6g $slope]
} -result {1.0145e+09 1.4e+08}

test curve-1.2 {lock point of a rising curve} -body {
    fit::solve {0.5 0.94e9 0.9 1.0e9 1.3 1.06e9} 1.03e9
} -match within -result {1.1 1e-6}

test curve-1.3 {a target beyond the curve is not reached} -body {
    fit::solve {0.5 0.94e9 0.9 1.0e9 1.3 1.06e9} 1.07e9
} -result {}

test curve-1.4 {a curve that falls back in x fails} -body {
    fit::solve {0.5 0.94e9 0.9 1.0e9 0.8 1.06e9} 1.0e9
} -returnCodes error -match glob -result {*does not rise in x*}

test curve-1.5 {pump current is the mean of up and down} -body {
    fit::pump_current {0.5 50e-6 54e-6 0.9 54e-6 56e-6 1.3 52e-6 50e-6} 0.9
} -match relative -result {55e-6 1e-9}

test curve-1.6 {a pump sweep with a missing column fails} -body {
    fit::pump_current {0.5 50e-6 0.9 54e-6 1.3 52e-6 0.4} 0.9
} -returnCodes error -match glob -result {*triples*}

# WORST CASE

proc case_of {name fc margin} {
    dict create name $name reached 1 fc $fc margin $margin
}

test worst-1.1 {lowest bandwidth and margin, first order} -body {
    lassign [fit::worst [list [case_of a 1.2e6 55] [case_of b 2.0e6 52]] 1e6 3e6] bandwidth margin
    list [dict get $bandwidth name] [dict get $margin name]
} -result {a b}

test worst-1.2 {lowest bandwidth and margin, other order} -body {
    lassign [fit::worst [list [case_of b 2.0e6 52] [case_of a 1.2e6 55]] 1e6 3e6] bandwidth margin
    list [dict get $bandwidth name] [dict get $margin name]
} -result {a b}

test worst-1.3 {a bandwidth near the upper limit is worse than one in the middle} -body {
    lassign [fit::worst [list [case_of mid 1.7e6 55] [case_of top 2.9e6 55]] 1e6 3e6] bandwidth
    dict get $bandwidth name
} -result top

test worst-1.4 {cases that reach no lock point are left out, none at all fails} -body {
    fit::worst [list [dict create name x reached 0]] 1e6 3e6
} -returnCodes error -match glob -result {*no case reaches*}

# FILTER FIT
# Admittance of R 30 kOhm, C1 13.6 pF, C2 0.70 pF at 1 kHz and 10 MHz

proc admittance {frequency r c1 c2} {
    set w [expr {2 * acos(-1) * $frequency}]
    set x [expr {1.0 / ($w * $c1)}]
    set d [expr {$r * $r + $x * $x}]
    list [expr {$r / $d}] [expr {$w * $c2 + $x / $d}]
}

test filter-1.1 {R, C1 and C2 come back from their admittance} -body {
    lassign [admittance 1e3 30e3 13.6e-12 0.70e-12] low_re low_im
    lassign [admittance 1e7 30e3 13.6e-12 0.70e-12] high_re high_im
    set filter [blocks::fit_filter 1e3 $low_re $low_im 1e7 $high_re $high_im]
    list [format %.4g [dict get $filter r]] [format %.4g [dict get $filter c1]] [format %.4g [dict get $filter c2]]
} -result {3e+04 1.36e-11 7e-13}

test filter-1.2 {a resistor a tenth as long is seen as such} -body {
    lassign [admittance 1e3 3e3 13.6e-12 0.70e-12] low_re low_im
    lassign [admittance 1e7 3e3 13.6e-12 0.70e-12] high_re high_im
    format %.4g [dict get [blocks::fit_filter 1e3 $low_re $low_im 1e7 $high_re $high_im] r]
} -result 3000

test filter-1.3 {an admittance that is not a number fails} -body {
    blocks::fit_filter 1e3 0 nan 1e7 3e-5 4e-5
} -returnCodes error -match glob -result {*not a number*}

# PHASE ERROR AND SETTLING

proc edges {period count {offsets {}}} {
    set reference {}
    set divider {}
    for {set k 0} {$k < $count} {incr k} {
        lappend reference [expr {$k * $period}]
        set offset [expr {$k < [llength $offsets] ? [lindex $offsets $k] : 0.0}]
        lappend divider [expr {$k * $period + $offset}]
    }
    list $reference $divider
}

test phase-1.1 {errors of a divider late, then early} -body {
    lassign [edges 20e-9 4 {1e-9 -2e-9 0 0}] reference divider
    set result {}
    foreach {edge error} [fit::phase_errors $reference $divider] {
        lappend result [format %.3g $error]
    }
    set result
} -result {1e-09 -2e-09 0 0}

test phase-1.2 {settled after the last error of 100 ps or more} -body {
    # 300 ps, 150 ps, 99 ps, then 50 ps: settled at the third edge
    lassign [edges 20e-9 20 {300e-12 150e-12 99e-12 50e-12}] reference divider
    fit::settled_at $reference $divider 100e-12
} -match within -result {40e-9 1e-15}

test phase-1.3 {an error late in the run leaves the settling unproven} -body {
    lassign [edges 20e-9 20] reference divider
    lset divider 15 [expr {[lindex $divider 15] - 200e-12}]
    fit::settled_at $reference $divider 100e-12
} -result {}

test phase-1.4 {edges out of order fail} -body {
    fit::phase_errors {0 20e-9 10e-9} {0 20e-9}
} -returnCodes error -match glob -result {*do not rise*}

# AMPLITUDE TRIM SEARCH
# Swing rising 20 mV a code from 100 mV, against a 205 mV threshold: the
# lowest code at or above it is 6, reached through codes 7, 3, 5 and 6.
proc run_trim {bands swing} {
    set searches [fit::trim_start $bands]
    set visited {}
    while {[llength [set next [fit::trim_next $searches]]]} {
        foreach {band code} $next {
            lappend visited $band $code
            set searches [fit::trim_record $searches $band $code [{*}$swing $band $code] 0.205]
        }
    }
    return [list $visited [lmap band $bands {fit::trimmed $searches $band}]]
}
proc rising {band code} {expr {0.1 + 0.02 * $code}}
proc two_bands {band code} {expr {$band == 8 ? 0.1 + 0.02 * $code : 0.02 * $code}}

test trim-1.1 {the search visits the calibration's codes and ends on the lowest code above the threshold} -body {
    run_trim 8 rising
} -result {{8 7 8 3 8 5 8 6} 6}

test trim-1.2 {bands searched in step keep their own results in either order} -body {
    list [lindex [run_trim {8 9} two_bands] 1] [lindex [run_trim {9 8} two_bands] 1]
} -result {{6 11} {11 6}}

test trim-1.3 {a swing that never reaches the threshold ends at 16} -body {
    lindex [run_trim 8 {apply {{band code} {expr {0.01}}}}] 1
} -result 16

test trim-1.4 {a missing peak fails} -body {
    fit::trim_record [fit::trim_start 8] 8 7 "" 0.205
} -returnCodes error -match glob -result {*not a swing}

test trim-1.5 {a garbled peak fails} -body {
    fit::trim_record [fit::trim_start 8] 8 7 0.2x 0.205
} -returnCodes error -match glob -result {*not a swing}

test trim-1.6 {a code out of turn fails} -body {
    fit::trim_record [fit::trim_start 8] 8 3 0.3 0.205
} -returnCodes error -match glob -result {*not the next step*}

test trim-1.7 {an unfinished search has no trimmed code} -body {
    fit::trimmed [fit::trim_record [fit::trim_start 8] 8 7 0.3 0.205] 8
} -returnCodes error -match glob -result {*has not ended}

cleanupTests
