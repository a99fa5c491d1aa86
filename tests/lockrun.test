package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib lockrun.tcl]

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1)}]

# A 1 GHz tank whose rising crossings fall on whole nanoseconds, and the
# current into a node of capacitance c on the ramp of the bench (hold to
# 30 ns, 40 mV up over 20 ns, back down over 20 ns), with a DC part and a
# ripple at twice the tank frequency.
proc ramp_wave {c {dc 50e-9} {ripple 20e-6}} {
    global pi
    set times {}
    set vd {}
    set current {}
    for {set k 0} {$k <= 70000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend vd [expr {0.2 * sin(2 * $pi * 1e9 * $t)}]
        set slope 0.0
        if {$t > 30e-9 && $t <= 50e-9} {
            set slope 2e6
        } elseif {$t > 50e-9} {
            set slope -2e6
        }
        lappend current [expr {$dc + $c * $slope + $ripple * sin(4 * $pi * 1e9 * $t)}]
    }
    list $times $vd $current
}

test ramp-1.1 {a 168 fF load under DC current and ripple} -body {
    lassign [ramp_wave 168e-15] times vd current
    lockrun::ramp_capacitance $times $vd $current 30e-9 20e-9 0.04
} -match within -result {168e-15 1e-15}

test ramp-1.2 {twice the load reads twice} -body {
    lassign [ramp_wave 336e-15] times vd current
    lockrun::ramp_capacitance $times $vd $current 30e-9 20e-9 0.04
} -match within -result {336e-15 1e-15}

test ramp-1.3 {current of the wrong sign fails} -body {
    lassign [ramp_wave -168e-15] times vd current
    lockrun::ramp_capacitance $times $vd $current 30e-9 20e-9 0.04
} -returnCodes error -match glob -result {*not a positive one*}

test ramp-1.4 {a run that stops before the falling ramp fails} -body {
    lassign [ramp_wave 168e-15] times vd current
    lockrun::ramp_capacitance [lrange $times 0 50000] [lrange $vd 0 50000] [lrange $current 0 50000] 30e-9 20e-9 0.04
} -returnCodes error -match glob -result {*fewer than three oscillator cycles*}

test ramp-1.5 {a garbled current fails} -body {
    lassign [ramp_wave 168e-15] times vd current
    lset current 100 nan
    lockrun::ramp_capacitance $times $vd $current 30e-9 20e-9 0.04
} -returnCodes error -match glob -result {*not a finite number*}

# A 1 GHz tank starting at zero phase, rising through zero at whole ns.
proc tank {stop} {
    global pi
    set times {}
    set vd {}
    for {set k 0} {$k * 5e-12 <= $stop} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend times $t
        lappend vd [expr {sin(2 * $pi * 1e9 * $t)}]
    }
    list $times $vd
}

test phase-1.1 {an edge 0.3 ns after a crossing} -body {
    lassign [tank 30e-9] times vd
    lockrun::phase_delay $times $vd 20.3e-9
} -match within -result {0.3e-9 1e-13}

test phase-1.2 {an edge 0.8 ns after a crossing} -body {
    lassign [tank 30e-9] times vd
    lockrun::phase_delay $times $vd 12.8e-9
} -match within -result {0.8e-9 1e-13}

test phase-1.3 {an edge after the last whole cycle fails} -body {
    lassign [tank 30e-9] times vd
    lockrun::phase_delay $times $vd 29.5e-9
} -returnCodes error -match glob -result {*no oscillator cycle*}

test phase-1.4 {a garbled edge fails} -body {
    lassign [tank 30e-9] times vd
    lockrun::phase_delay $times $vd 20.x
} -returnCodes error -match glob -result {*not a finite number*}

# Ten reference cycles from 10 ns, divider edges with the given errors, and
# an oscillator of 20 cycles a reference period.
proc reference_edges {} {
    set edges {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend edges [expr {10e-9 + $k * 20e-9}]
    }
    return $edges
}

proc divider_edges {errors} {
    set edges {}
    foreach t [reference_edges] error $errors {
        lappend edges [expr {$t + $error}]
    }
    return $edges
}

proc oscillator_edges {} {
    set edges {}
    for {set k 0} {$k < 230} {incr k} {
        lappend edges [expr {0.5e-9 + $k * 1e-9}]
    }
    return $edges
}

set shrinking {-200e-12 -280e-12 -240e-12 -180e-12 -120e-12 -80e-12 -40e-12 -10e-12 10e-12 20e-12 15e-12}

test count-1.1 {a loop in lock counts right} -body {
    set result [lockrun::count_check [reference_edges] [divider_edges $shrinking] [oscillator_edges] 20 0.5e-9]
    list [dict get $result ok] [dict get $result divider_edges] [dict get $result fewest_cycles] \
        [dict get $result most_cycles] [format %.0f [expr {[dict get $result period_error] * 1e12}]]
} -result {1 11 20 20 80}

test count-1.2 {the worst period error is found where it lies, in either order} -body {
    set early [lreplace $shrinking 3 3 -400e-12]
    set late [lreplace $shrinking 7 7 200e-12]
    set a [dict get [lockrun::count_check [reference_edges] [divider_edges $early] [oscillator_edges] 20 0.5e-9] period_error]
    set b [dict get [lockrun::count_check [reference_edges] [divider_edges $late] [oscillator_edges] 20 0.5e-9] period_error]
    list [format %.0f [expr {$a * 1e12}]] [format %.0f [expr {$b * 1e12}]]
} -result {280 240}

test count-1.3 {one divider period a whole oscillator cycle long fails} -body {
    set errors {0 0 0 0 0 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9}
    set result [lockrun::count_check [reference_edges] [divider_edges $errors] [oscillator_edges] 20 0.5e-9]
    list [dict get $result ok] [dict get $result fewest_cycles] [dict get $result most_cycles] \
        [format %.0f [expr {[dict get $result period_error] * 1e12}]]
} -result {0 20 21 1000}

test count-1.9 {nineteen oscillator cycles in a period fails} -body {
    set oscillator [lsearch -all -inline -not -exact [oscillator_edges] [lindex [oscillator_edges] 75]]
    set result [lockrun::count_check [reference_edges] [divider_edges $shrinking] $oscillator 20 0.5e-9]
    list [dict get $result ok] [dict get $result fewest_cycles] [dict get $result most_cycles]
} -result {0 19 20}

test count-1.4 {twenty-one oscillator cycles in a period fails} -body {
    set oscillator [lsort -real [concat [oscillator_edges] 90.9e-9]]
    set result [lockrun::count_check [reference_edges] [divider_edges $shrinking] $oscillator 20 0.5e-9]
    list [dict get $result ok] [dict get $result most_cycles]
} -result {0 21}

test count-1.5 {an extra divider edge fails} -body {
    set divider [lsort -real [concat [divider_edges $shrinking] 65e-9]]
    set result [lockrun::count_check [reference_edges] $divider [oscillator_edges] 20 0.5e-9]
    list [dict get $result ok] [dict get $result divider_edges]
} -result {0 12}

test count-1.6 {a missing divider edge fails} -body {
    lockrun::count_check [reference_edges] [lreplace [divider_edges $shrinking] 4 4] [oscillator_edges] 20 0.5e-9
} -returnCodes error -match glob -result {*no divider edge within half a period*}

test count-1.7 {garbled edges fail} -body {
    lockrun::count_check [reference_edges] [lreplace [divider_edges $shrinking] 4 4 x] [oscillator_edges] 20 0.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

test count-1.8 {no oscillator edge fails} -body {
    lockrun::count_check [reference_edges] [divider_edges $shrinking] {} 20 0.5e-9
} -returnCodes error -match glob -result {*holds no edge*}

test correction-1.1 {an early divider slowed by a falling vctrl} -body {
    set result [lockrun::correction_check $shrinking 0.845 0.842 255e6 100e-12]
    list [dict get $result ok] [dict get $result first] [dict get $result last]
} -result {1 -200e-12 15e-12}

test correction-1.2 {vctrl's move is returned with its sign and not judged} -body {
    set result [lockrun::correction_check $shrinking 0.842 0.845 255e6 100e-12]
    list [dict get $result ok] [format %.4f [dict get $result vctrl_move]]
} -result {1 0.0030}

test correction-1.3 {a late divider corrected towards zero passes} -body {
    set late {}
    foreach error $shrinking {
        lappend late [expr {-$error}]
    }
    list [dict get [lockrun::correction_check $late 0.842 0.845 255e6 100e-12] ok] \
        [dict get [lockrun::correction_check {200e-12 150e-12 80e-12} 0.842 0.845 255e6 100e-12] ok]
} -result {1 1}

test correction-1.4 {an error that shrinks by less than half fails, in both signs} -body {
    list [dict get [lockrun::correction_check {-200e-12 -180e-12 -150e-12} 0.845 0.842 255e6 100e-12] ok] \
        [dict get [lockrun::correction_check {200e-12 180e-12 150e-12} 0.845 0.842 255e6 100e-12] ok]
} -result {0 0}

test correction-1.5 {a growing error fails} -body {
    dict get [lockrun::correction_check {-200e-12 -250e-12 -300e-12} 0.845 0.842 255e6 100e-12] ok
} -result 0

test correction-1.6 {an error thrown past zero by more than it started fails} -body {
    dict get [lockrun::correction_check {-200e-12 -100e-12 250e-12} 0.845 0.842 255e6 100e-12] ok
} -result 0

test correction-1.7 {a first error too small to test fails} -body {
    dict get [lockrun::correction_check {-20e-12 -10e-12 -5e-12} 0.845 0.842 255e6 100e-12] ok
} -result 0

test correction-1.8 {garbled errors fail} -body {
    lockrun::correction_check {-200e-12 abc} 0.845 0.842 255e6 100e-12
} -returnCodes error -match glob -result {*not a finite number*}

test correction-1.9 {a single error fails} -body {
    lockrun::correction_check {-200e-12} 0.845 0.842 255e6 100e-12
} -returnCodes error -match glob -result {*at least two*}

# Supply current of -3 mA in every cycle from the third on, -30 mA before.
proc supply {} {
    set times {}
    set current {}
    for {set k 0} {$k <= 2200} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend current [expr {$t < 50e-9 ? -30e-3 : -3e-3}]
    }
    list $times $current
}

test power-1.1 {power over the cycles after the first two} -body {
    lassign [supply] times current
    lockrun::cycle_power $times $current 1.8 [reference_edges] 2
} -match within -result {5.4e-3 1e-9}

test power-1.2 {counting the start changes it} -body {
    lassign [supply] times current
    expr {[lockrun::cycle_power $times $current 1.8 [reference_edges] 1] > 6e-3}
} -result 1

test power-1.3 {no whole cycle left fails} -body {
    lassign [supply] times current
    lockrun::cycle_power $times $current 1.8 [reference_edges] 10
} -returnCodes error -match glob -result {*no whole cycle*}

test power-1.4 {a garbled current fails} -body {
    lassign [supply] times current
    lset current 700 {}
    lockrun::cycle_power $times $current 1.8 [reference_edges] 2
} -returnCodes error -match glob -result {*not a finite number*}

# A settling tail that falls below 50 ps at its fifth error, then a flat run.
proc tail_errors {} {
    list -2e-9 -300e-12 120e-12 -80e-12 60e-12 45e-12 -30e-12 20e-12 -10e-12 5e-12 2e-12 1e-12
}

test held-1.1 {the errors end hold cycles after the first below the threshold} -body {
    dict get [lockrun::held_errors [tail_errors] 50e-12 3] errors
} -result {-2e-9 -300e-12 120e-12 -80e-12 60e-12 45e-12 -30e-12 20e-12}

test held-1.2 {a tail not yet held long enough is kept whole and not held} -body {
    set result [lockrun::held_errors [tail_errors] 50e-12 8]
    list [dict get $result held] [llength [dict get $result errors]]
} -result {0 12}

test held-1.3 {an error back above the threshold restarts the count, in both signs} -body {
    set result {}
    foreach sign {-1 1} {
        set short [lockrun::held_errors [list 10e-12 [expr {$sign * 60e-12}] 10e-12 10e-12] 50e-12 3]
        set long [lockrun::held_errors [list 10e-12 [expr {$sign * 60e-12}] 10e-12 10e-12 10e-12] 50e-12 3]
        lappend result [dict get $short held] [dict get $long held] [llength [dict get $long errors]]
    }
    set result
} -result {0 1 5 0 1 5}

test held-1.4 {a last error above the threshold is not held} -body {
    dict get [lockrun::held_errors {10e-12 10e-12 10e-12 -70e-12} 50e-12 2] held
} -result 0

test held-1.5 {twice the threshold holds earlier} -body {
    llength [dict get [lockrun::held_errors [tail_errors] 100e-12 3] errors]
} -result 6

test held-1.6 {a garbled error fails} -body {
    lockrun::held_errors {10e-12 x 10e-12} 50e-12 2
} -returnCodes error -match glob -result {*not a finite number*}

test held-1.7 {no error after the step fails} -body {
    lockrun::held_errors {} 50e-12 2
} -returnCodes error -match glob -result {*no phase error*}

test held-1.8 {a zero hold fails} -body {
    lockrun::held_errors [tail_errors] 50e-12 0
} -returnCodes error -match glob -result {*at least 1*}

cleanupTests
