package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

set pi [expr {acos(-1)}]
set fref 47.5e6

# Samples at an uneven step, as a simulator writes them: a level, a drift, a
# tone at the reference and one at twice the reference.
proc ripple {amplitude {phase 0.4} {second 5e-3} {drift 1e5} {frequency 47.5e6}} {
    global pi
    set times {}
    set values {}
    for {set k 0} {$k < 20000} {incr k} {
        set t [expr {$k * 13e-12 + ($k % 3) * 2e-12}]
        lappend times $t
        lappend values [expr {0.9 + $drift * $t + $amplitude * sin(2 * $pi * $frequency * $t + $phase)
                              + $second * sin(2 * $pi * 2 * $frequency * $t)}]
    }
    return [list $times $values]
}

proc relative {expected actual tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $actual, expected $expected"
}

# FUNDAMENTAL

test fundamental-1.1 {tone at the reference on a drift, with its second harmonic} -body {
    lassign [ripple 2e-3] times values
    relative 2e-3 [measure::fundamental $times $values $fref 20e-9 8] 1e-4
} -result ok

test fundamental-1.2 {twice the tone reads twice the amplitude} -body {
    lassign [ripple 4e-3] times values
    relative 4e-3 [measure::fundamental $times $values $fref 20e-9 8] 1e-4
} -result ok

test fundamental-1.3 {the phase of the tone does not matter} -body {
    lassign [ripple 2e-3 1.9] times values
    relative 2e-3 [measure::fundamental $times $values $fref 20e-9 2] 1e-4
} -result ok

test fundamental-1.4 {a tone at twice the reference is not read at the reference} -body {
    lassign [ripple 0.0 0.0 5e-3] times values
    expr {[measure::fundamental $times $values $fref 20e-9 8] < 1e-8}
} -result 1

test fundamental-1.5 {a tone read at twice or half its frequency is far below its amplitude} -body {
    lassign [ripple 2e-3 0.4 0.0] times values
    list [expr {[measure::fundamental $times $values [expr {2 * $fref}] 20e-9 16] < 0.2e-3}] \
         [expr {[measure::fundamental $times $values [expr {$fref / 2}] 20e-9 4] < 0.2e-3}]
} -result {1 1}

test fundamental-1.6 {a drift alone has no fundamental} -body {
    lassign [ripple 0.0 0.0 0.0 3e5] times values
    expr {[measure::fundamental $times $values $fref 20e-9 8] < 1e-9}
} -result 1

test fundamental-2.1 {a window past the end of the data} -body {
    lassign [ripple 2e-3] times values
    measure::fundamental $times $values $fref 100e-9 8
} -returnCodes error -match glob -result {*outside the data*}

test fundamental-2.2 {one period cannot separate a drift from a tone} -body {
    lassign [ripple 2e-3] times values
    measure::fundamental $times $values $fref 20e-9 1
} -returnCodes error -match glob -result {*periods must be an integer of at least 2*}

test fundamental-2.3 {a garbled sample} -body {
    measure::fundamental {0 1e-9 2e-9 3e-9} {0.9 0.91 0.9x 0.9} 1e9 0 2
} -returnCodes error -match glob -result {*not a finite number*}

test fundamental-2.4 {no samples} -body {
    measure::fundamental {} {} $fref 0 2
} -returnCodes error -match glob -result {*at least two samples*}

test fundamental-2.5 {a frequency of zero} -body {
    lassign [ripple 2e-3] times values
    measure::fundamental $times $values 0 20e-9 2
} -returnCodes error -match glob -result {*frequency must be positive*}

test fundamental-2.6 {times that go back} -body {
    measure::fundamental {0 2e-9 1e-9 3e-9} {0.9 0.9 0.9 0.9} 1e9 0 2
} -returnCodes error -match glob -result {*not increasing*}

# SPUR

test spur-1.1 {1 mV at 50 MHz on 140 MHz/V} -body {
    relative -57.0774 [measure::fm_spur_dbc 140e6 1e-3 50e6] 1e-5
} -result ok

test spur-1.2 {twice the amplitude is 6.02 dB more} -body {
    set step [expr {[measure::fm_spur_dbc 140e6 2e-3 50e6] - [measure::fm_spur_dbc 140e6 1e-3 50e6]}]
    relative 6.0206 $step 1e-4
} -result ok

test spur-1.3 {the reference divides, so a lower reference gives a larger spur} -body {
    expr {[measure::fm_spur_dbc 140e6 1e-3 47.5e6] > [measure::fm_spur_dbc 140e6 1e-3 52.5e6]}
} -result 1

test spur-2.1 {no ripple has no spur level} -body {
    measure::fm_spur_dbc 140e6 0 47.5e6
} -returnCodes error -match glob -result {*positive gain, amplitude and frequency*}

test spur-2.2 {a garbled gain} -body {
    measure::fm_spur_dbc 140MHz 1e-3 47.5e6
} -returnCodes error -match glob -result {*not a finite number*}

# TUNING

# Band b sits at 0.73 GHz times 1.057 to the power b, so 0.95 GHz lies between
# bands 4 (0.911) and 5 (0.963) and nearer band 5.
proc table {band} {
    return [expr {0.73e9 * 1.057 ** $band}]
}

test band-1.1 {nearest band of a geometric table} -body {
    measure::nearest_band 2 [table 2] 13 [table 13] 0.95e9
} -result 5

test band-1.2 {the two bands in the other order} -body {
    measure::nearest_band 13 [table 13] 2 [table 2] 0.95e9
} -result 5

test band-1.3 {a target just above band 4 stays on band 4} -body {
    measure::nearest_band 2 [table 2] 13 [table 13] 0.92e9
} -result 4

test band-1.4 {targets beyond the table end on its first and last band} -body {
    list [measure::nearest_band 2 [table 2] 13 [table 13] 0.5e9] \
         [measure::nearest_band 2 [table 2] 13 [table 13] 2.5e9]
} -result {0 15}

test band-2.1 {a table that falls with the code} -body {
    measure::nearest_band 2 [table 13] 13 [table 2] 0.95e9
} -returnCodes error -match glob -result {*does not rise with the band code*}

test band-2.2 {the same band twice} -body {
    measure::nearest_band 4 [table 4] 4 [table 4] 0.95e9
} -returnCodes error -match glob -result {*two different bands*}

test band-2.3 {a band that did not oscillate} -body {
    measure::nearest_band 2 0 13 [table 13] 0.95e9
} -returnCodes error -match glob -result {*positive frequencies*}

test lock-1.1 {lock point and gain on a straight tuning line} -body {
    lassign [measure::secant_point 0.8 0.940e9 1.0 0.970e9 0.95e9] control gain
    list [relative 0.866667 $control 1e-5] [relative 150e6 $gain 1e-9]
} -result {ok ok}

test lock-1.2 {the two points in the other order} -body {
    lassign [measure::secant_point 1.0 0.970e9 0.8 0.940e9 0.95e9] control gain
    list [relative 0.866667 $control 1e-5] [relative 150e6 $gain 1e-9]
} -result {ok ok}

test lock-2.1 {a curve that falls with vctrl} -body {
    measure::secant_point 0.8 0.970e9 1.0 0.940e9 0.95e9
} -returnCodes error -match glob -result {*does not rise with the control voltage*}

test lock-2.2 {one control voltage twice} -body {
    measure::secant_point 0.9 0.970e9 0.9 0.940e9 0.95e9
} -returnCodes error -match glob -result {*two different control voltages*}

cleanupTests
