package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib calibration.tcl]
source [file join $root benches lib oscillator.tcl]

# A tank voltage whose envelope moves exponentially with the given rate
# (1/s) from its value at time zero, 1 GHz unless told.
proc tank {peak rate {frequency 1e9} {offset 0.0}} {
    set times {}
    set values {}
    for {set k 0} {$k * 10e-12 <= 40e-9} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend values [expr {$offset + $peak * exp($rate * $t) * sin(2 * acos(-1) * $frequency * $t + 0.3)}]
    }
    return [dict create time $times vd $values]
}

test started-1.1 {a steady tank of 150 mV has started} -body {
    oscillator::started [tank 0.15 0.0]
} -result 1

test started-1.2 {a tank that grows through the robust swing has started} -body {
    oscillator::started [tank 0.002 2.0e8]
} -result 1

test started-1.3 {a kick that dies away has not started} -body {
    oscillator::started [tank 0.2 -2.5e7]
} -result 0

test started-1.4 {a steady tank below the robust swing has not started} -body {
    oscillator::started [tank 0.03 0.0]
} -result 0

test started-1.5 {a tank just above the robust swing but shrinking by a fifth a window} -body {
    oscillator::started [tank 0.12 -2.2e7]
} -result 0

test started-1.6 {a slow band at 0.42 GHz has started} -body {
    oscillator::started [tank 0.15 0.0 0.42e9]
} -result 1

test started-1.7 {a latched tank with a large offset has not started} -body {
    oscillator::started [tank 0.01 0.0 1e9 0.3]
} -result 0

test started-2.1 {a wave without its time} -body {
    oscillator::started [dict create vd {0 0.1 0}]
} -returnCodes error -match glob -result {*key "time" not known*}

test step-1.1 {fifty steps a cycle} -body {
    oscillator::time_step 1e9
} -result 2e-11

test code-1.1 {code bits reach the drivers inverted, most significant first} -body {
    set ::env(SIGNOFF_VDD) 1.8
    oscillator::code_commands b 5
} -result {{alterparam b3_level = 1.8} {alterparam b2_level = 0.0} {alterparam b1_level = 1.8} {alterparam b0_level = 0.0}}

cleanupTests
