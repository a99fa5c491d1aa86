package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib bench.tcl]
set cases [file join $root tests cases]

# SIGNALS

set pi [expr {acos(-1)}]

proc sine {frequency phase step stop {offset 0.0} {amplitude 1.0}} {
    global pi
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

# Square wave with linear edges of the given width, centered on the edge times,
# so that the crossings of the half level fall exactly on them.
proc square {period duty count {width 0.1}} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$k * $period}]
        set fall [expr {$rise + $duty * $period}]
        lappend times [expr {$rise - $width / 2}] [expr {$rise + $width / 2}]
        lappend values 0.0 1.0
        lappend times [expr {$fall - $width / 2}] [expr {$fall + $width / 2}]
        lappend values 1.0 0.0
    }
    return [list $times $values]
}

proc near {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return "length [llength $actual], expected [llength $expected]"
    }
    foreach e $expected a $actual {
        if {abs($e - $a) > $tolerance} {
            return "got $a, expected $e"
        }
    }
    return ok
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[near $value $actual $tolerance] eq "ok"}
}}}

# CROSSINGS

test crossings-1.1 {rising zero crossings of a sine with a known phase} -body {
    lassign [sine 10e6 0.3 1e-9 300e-9] times values
    set expected {}
    for {set k 1} {$k <= 3} {incr k} {
        lappend expected [expr {($k - 0.3 / (2 * $pi)) / 10e6}]
    }
    near $expected [measure::crossings $times $values 0.0 rise] 1e-12
} -result ok

test crossings-1.2 {falling zero crossings sit half a period after the rising ones} -body {
    lassign [sine 10e6 0.3 1e-9 300e-9] times values
    set expected {}
    for {set k 0} {$k < 3} {incr k} {
        lappend expected [expr {($k + 0.5 - 0.3 / (2 * $pi)) / 10e6}]
    }
    near $expected [measure::crossings $times $values 0.0 fall] 1e-12
} -result ok

test crossings-1.3 {crossings of a level other than zero} -body {
    measure::crossings {0 1 2 3} {0 10 0 10} 2.5 rise
} -match near -result {{0.25 2.25} 1e-15}

test crossings-1.4 {falling crossing of a level other than zero} -body {
    measure::crossings {0 1 2 3} {0 10 0 10} 2.5 fall
} -match near -result {1.75 1e-15}

test crossings-1.5 {a sample on the level counts once as a rise and once as a fall} -body {
    list [measure::crossings {0 1 2 3 4} {0 1 2 1 0} 2 rise] \
        [measure::crossings {0 1 2 3 4} {0 1 2 1 0} 2 fall]
} -result {2.0 2.0}

test crossings-1.6 {a waveform that never crosses gives no crossing} -body {
    measure::crossings {0 1 2} {0 0.5 0.2} 1.0 rise
} -result {}

test crossings-2.1 {unequal lengths} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times but 2 values*}

test crossings-2.2 {unequal lengths, values longer} -body {
    measure::crossings {0 1} {0 1 2} 0.5 rise
} -returnCodes error -match glob -result {*2 times but 3 values*}

test crossings-2.3 {a single sample} -body {
    measure::crossings {0} {1} 0.5 rise
} -returnCodes error -match glob -result {*at least two samples*}

test crossings-2.4 {empty lists} -body {
    measure::crossings {} {} 0.5 rise
} -returnCodes error -match glob -result {*at least two samples*}

test crossings-2.5 {a value that is not a number} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*'x'*not a finite number*}

test crossings-2.6 {a value that is NaN} -body {
    measure::crossings {0 1 2} {0 NaN 1} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-2.7 {a value that is infinite} -body {
    measure::crossings {0 1 2} {0 Inf 1} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-2.8 {a time that is not a number} -body {
    measure::crossings {0 1e- 2} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*times*not a finite number*}

test crossings-2.9 {times that repeat} -body {
    measure::crossings {0 1 1 2} {0 1 0 1} 0.5 rise
} -returnCodes error -match glob -result {*not increasing*}

test crossings-2.10 {times that go back} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*not increasing*}

test crossings-2.11 {an edge that is neither rise nor fall} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-2.12 {a level that is not a number} -body {
    measure::crossings {0 1} {0 1} half rise
} -returnCodes error -match glob -result {*level*not a finite number*}

# FREQUENCY

test frequency-1.1 {sampled sine over all periods} -body {
    lassign [sine 37.5e6 1.1 100e-12 1e-6 0.9 0.9] times values
    expr {[measure::frequency $times $values 0.9] / 37.5e6}
} -match near -result {1.0 1e-9}

test frequency-1.2 {sampled sine over the last five periods} -body {
    lassign [sine 37.5e6 1.1 100e-12 1e-6 0.9 0.9] times values
    expr {[measure::frequency $times $values 0.9 5] / 37.5e6}
} -match near -result {1.0 1e-7}

test frequency-1.3 {the last cycles follow a change of period} -body {
    # period 10 for three cycles, then period 8
    set times {0 1 5 6 10 11 15 16 20 21 25 26 28 29 32 33 36 37 40 41 44 45}
    set values {0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1}
    list [measure::frequency $times $values 0.5 3] [measure::frequency $times $values 0.5]
} -match near -result [list [list 0.125 [expr {5 / 44.0}]] 1e-12]

test frequency-2.1 {more cycles asked for than the waveform holds} -body {
    lassign [sine 10e6 0.5 1e-9 250e-9] times values
    measure::frequency $times $values 0 3
} -returnCodes error -match glob -result {*needs 4 rising crossings*found 2*}

test frequency-2.2 {a flat waveform} -body {
    measure::frequency {0 1 2 3} {1 1 1 1} 0.5
} -returnCodes error -match glob -result {*needs 2 rising crossings*found 0*}

test frequency-2.3 {a single crossing} -body {
    measure::frequency {0 1 2 3} {0 1 1 1} 0.5
} -returnCodes error -match glob -result {*found 1*}

test frequency-2.4 {a negative cycle count} -body {
    measure::frequency {0 1 2 3} {0 1 0 1} 0.5 -1
} -returnCodes error -match glob -result {*cycles must be an integer*}

test frequency-2.5 {garbled samples} -body {
    measure::frequency {0 1 2 3} {0 1 0 1.0.1} 0.5
} -returnCodes error -match glob -result {*not a finite number*}

# PHASE ERRORS

proc edges {first period count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $period}]
    }
    return $result
}

proc shifted {edges offset} {
    set result {}
    foreach edge $edges {
        lappend result [expr {$edge + $offset}]
    }
    return $result
}

test phase-1.1 {a divider that lags by 37 ps reads +37 ps} -body {
    set reference [edges 10e-9 20e-9 12]
    measure::phase_errors $reference [shifted $reference 37e-12]
} -match near -result [list [lrepeat 12 37e-12] 1e-18]

test phase-1.2 {a divider that leads by 37 ps reads -37 ps} -body {
    set reference [edges 10e-9 20e-9 12]
    measure::phase_errors $reference [shifted $reference -37e-12]
} -match near -result [list [lrepeat 12 -37e-12] 1e-18]

test phase-1.3 {errors of both signs keep their order} -body {
    set reference {0 20e-9 40e-9 60e-9}
    set divider {-80e-12 20.02e-9 40e-9 59.9e-9}
    measure::phase_errors $reference $divider
} -match near -result {{-80e-12 20e-12 0 -100e-12} 1e-18}

test phase-1.4 {divider edges outside the reference span are ignored} -body {
    set reference [edges 100e-9 20e-9 5]
    set divider [edges 0.05e-9 20e-9 12]
    measure::phase_errors $reference $divider
} -match near -result [list [lrepeat 5 0.05e-9] 1e-18]

test phase-1.5 {a reference that advances by 2 ns makes the error jump by +2 ns} -body {
    set reference [concat [edges 0 20e-9 4] [edges 78e-9 20e-9 4]]
    set divider [edges 10e-12 20e-9 8]
    measure::phase_errors $reference $divider
} -match near -result {{10e-12 10e-12 10e-12 10e-12 2.01e-9 2.01e-9 2.01e-9 2.01e-9} 1e-18}

test phase-1.6 {an error just inside half a period} -body {
    measure::phase_errors {0 20e-9 40e-9} {9.9e-9 29.9e-9 49.9e-9}
} -match near -result {{9.9e-9 9.9e-9 9.9e-9} 1e-18}

test phase-2.1 {a missing divider cycle} -body {
    set reference [edges 0 20e-9 8]
    set divider [lreplace [shifted $reference 37e-12] 4 4]
    measure::phase_errors $reference $divider
} -returnCodes error -match glob -result {*no divider edge within half a period of the reference edge at 8*}

test phase-2.2 {a divider at half the reference rate} -body {
    measure::phase_errors [edges 0 20e-9 8] [edges 1e-9 40e-9 4]
} -returnCodes error -match glob -result {*no divider edge within half a period*}

test phase-2.3 {a divider edge exactly halfway between reference edges} -body {
    measure::phase_errors {0 20e-9} {10e-9 30e-9}
} -returnCodes error -match glob -result {*no divider edge within half a period*}

test phase-2.4 {no reference edge} -body {
    measure::phase_errors {} {1 2 3}
} -returnCodes error -match glob -result {*reference edges holds no edge*}

test phase-2.5 {no divider edge} -body {
    measure::phase_errors {1 2 3} {}
} -returnCodes error -match glob -result {*divider edges holds no edge*}

test phase-2.6 {a divider edge that is not a number} -body {
    measure::phase_errors {0 20e-9 40e-9} {0 2O.1e-9 40e-9}
} -returnCodes error -match glob -result {*not a finite number*}

test phase-2.7 {a single reference edge gives no period} -body {
    measure::phase_errors {0} {0}
} -returnCodes error -match glob -result {*at least two reference edges*}

test phase-2.8 {reference edges out of order} -body {
    measure::phase_errors {0 40e-9 20e-9} {0 20e-9 40e-9}
} -returnCodes error -match glob -result {*not increasing*}

test phase-2.9 {the divider stops before the last reference edge} -body {
    measure::phase_errors [edges 0 20e-9 6] [edges 1e-12 20e-9 5]
} -returnCodes error -match glob -result {*no divider edge*}

# WORST

test worst-1.1 {negative worst first} -body {
    measure::worst_abs {-80 20}
} -result 80.0

test worst-1.2 {negative worst last} -body {
    measure::worst_abs {20 -80}
} -result 80.0

test worst-1.3 {positive worst first} -body {
    measure::worst_abs {80 -20}
} -result 80.0

test worst-1.4 {positive worst last} -body {
    measure::worst_abs {-20 80}
} -result 80.0

test worst-1.5 {picoseconds} -body {
    measure::worst_abs {3e-12 -41e-12 40e-12 0}
} -result 4.1e-11

test worst-2.1 {empty} -body {
    measure::worst_abs {}
} -returnCodes error -match glob -result {*empty*}

test worst-2.2 {not a number} -body {
    measure::worst_abs {1 two 3}
} -returnCodes error -match glob -result {*'two'*}

test worst-2.3 {NaN} -body {
    measure::worst_abs {1 NaN}
} -returnCodes error -match glob -result {*not a finite number*}

# LAST CYCLES

test last-1.1 {the last three} -body {
    measure::last_cycles {1 2 3 4 5} 3
} -result {3 4 5}

test last-1.2 {all of them} -body {
    measure::last_cycles {1 2 3} 3
} -result {1 2 3}

test last-2.1 {fewer edges than asked} -body {
    measure::last_cycles {1 2 3} 4
} -returnCodes error -match glob -result {*last 4 edges of 3*}

test last-2.2 {no edge asked for} -body {
    measure::last_cycles {1 2 3} 0
} -returnCodes error -match glob -result {*at least 1*}

test last-2.3 {a count that is not a number} -body {
    measure::last_cycles {1 2 3} ten
} -returnCodes error -match glob -result {*integer*}

# POWER

test power-1.1 {a supply that delivers power reads positive} -body {
    measure::mean_power {0 1 2 3} {-2e-3 -2e-3 -2e-3 -2e-3} 1.8 0 3
} -match near -result {3.6e-3 1e-15}

test power-1.2 {a source that sinks current reads negative} -body {
    measure::mean_power {0 1 2 3} {2e-3 2e-3 2e-3 2e-3} 1.8 0 3
} -match near -result {-3.6e-3 1e-15}

test power-1.3 {a ramp of current with window ends between samples} -body {
    # 2 V times (1 + t) mA, mean over 0.5 to 3.5 is 6 mW
    measure::mean_power {0 1 2 3 4} {-1e-3 -2e-3 -3e-3 -4e-3 -5e-3} 2.0 0.5 3.5
} -match near -result {6e-3 1e-15}

test power-1.4 {a ramp of current over part of the data} -body {
    # mean of 2 V times (1 + t) mA over 2 to 4 is 8 mW, not the 6 mW of the whole
    measure::mean_power {0 1 2 3 4} {-1e-3 -2e-3 -3e-3 -4e-3 -5e-3} 2.0 2 4
} -match near -result {8e-3 1e-15}

test power-1.5 {voltage given per sample} -body {
    measure::mean_power {0 1 2 3} {-1 -1 -1 -1} {0 1 2 3} 1 3
} -match near -result {2.0 1e-15}

test power-1.6 {uneven steps} -body {
    # a burst of 10 mA over 1 of 4 units of time at 1 V
    measure::mean_power {0 1 1.001 2 2.001 4} {0 0 -10e-3 -10e-3 0 0} 1.0 0 4
} -match near -result {2.5e-3 1e-5}

test power-2.1 {a window that starts before the data} -body {
    measure::mean_power {0 1 2} {-1 -1 -1} 1 -0.5 2
} -returnCodes error -match glob -result {*outside the data*}

test power-2.2 {a window that ends after the data} -body {
    measure::mean_power {0 1 2} {-1 -1 -1} 1 0 2.5
} -returnCodes error -match glob -result {*outside the data*}

test power-2.3 {an empty window} -body {
    measure::mean_power {0 1 2} {-1 -1 -1} 1 1 1
} -returnCodes error -match glob -result {*empty*}

test power-2.4 {a window given backwards} -body {
    measure::mean_power {0 1 2} {-1 -1 -1} 1 2 1
} -returnCodes error -match glob -result {*empty*}

test power-2.5 {unequal lengths} -body {
    measure::mean_power {0 1 2} {-1 -1} 1 0 1
} -returnCodes error -match glob -result {*3 times but 2 values*}

test power-2.6 {a voltage list of the wrong length} -body {
    measure::mean_power {0 1 2} {-1 -1 -1} {1 1} 0 1
} -returnCodes error -match glob -result {*3 times but 2 voltages*}

test power-2.7 {a current that is not a number} -body {
    measure::mean_power {0 1 2} {-1 ? -1} 1 0 1
} -returnCodes error -match glob -result {*not a finite number*}

test power-2.8 {a voltage that is not a number} -body {
    measure::mean_power {0 1 2} {-1 -1 -1} vdd 0 1
} -returnCodes error -match glob -result {*voltage*not a finite number*}

# DUTY

test duty-1.1 {a 30 % square wave} -body {
    lassign [square 10.0 0.3 10] times values
    measure::duty $times $values 0.5 5 95
} -match near -result {0.30 1e-12}

test duty-1.2 {the complement of a 30 % square wave} -body {
    lassign [square 10.0 0.3 10] times values
    set inverted {}
    foreach value $values {
        lappend inverted [expr {1.0 - $value}]
    }
    measure::duty $times $inverted 0.5 5 95
} -match near -result {0.70 1e-12}

test duty-1.3 {a window that opens while high counts whole periods only} -body {
    lassign [square 10.0 0.3 10] times values
    measure::duty $times $values 0.5 21 80
} -match near -result {0.30 1e-12}

test duty-1.4 {a sine with an offset level} -body {
    # above 0.5 for a third of each period: sin(x) > 0.5 from pi/6 to 5 pi/6
    lassign [sine 1e6 0 1e-10 5e-6] times values
    measure::duty $times $values 0.5 0 5e-6
} -match near -result [list [expr {1 / 3.0}] 1e-6]

test duty-1.5 {the file written as a 30 % square wave} -body {
    set waves [bench::read_wrdata [file join $cases wave_good.data] {sine square}]
    measure::duty [dict get $waves time] [dict get $waves square] 0.9 0 100e-9
} -match near -result {0.30 1e-12}

test duty-2.1 {a window shorter than a period} -body {
    lassign [square 10.0 0.3 10] times values
    measure::duty $times $values 0.5 12 18
} -returnCodes error -match glob -result {*whole period*}

test duty-2.2 {garbled samples} -body {
    measure::duty {0 1 2 3} {0 1 - 1} 0.5 0 3
} -returnCodes error -match glob -result {*not a finite number*}

test duty-2.3 {a window that is not a number} -body {
    lassign [square 10.0 0.3 10] times values
    measure::duty $times $values 0.5 5 end
} -returnCodes error -match glob -result {*not a finite number*}

# SETTLING

test settled-1.1 {settles after a late excursion} -body {
    measure::settled {5 3 1 0.5 2 0.5 0.2} 1
} -result 5

test settled-1.2 {negative errors settle the same way} -body {
    measure::settled {-5 -3 -1 -0.5 -2 -0.5 -0.2} 1
} -result 5

test settled-1.3 {an error equal to the threshold is not settled} -body {
    measure::settled {0.5 1.0 0.5} 1
} -result 2

test settled-1.4 {settled from the start} -body {
    measure::settled {0.1 -0.2} 1
} -result 0

test settled-1.5 {never settled} -body {
    measure::settled {0.1 5} 1
} -result -1

test settled-1.6 {never settled, the last error negative} -body {
    measure::settled {0.1 0.2 -5} 1
} -result -1

test settled-2.1 {empty} -body {
    measure::settled {} 1
} -returnCodes error -match glob -result {*empty*}

test settled-2.2 {not a number} -body {
    measure::settled {1 2 three} 1
} -returnCodes error -match glob -result {*'three'*}

# WAVEFORM FILES THROUGH THE MEASURES

test file-1.1 {frequency of the sine in a waveform file} -body {
    set waves [bench::read_wrdata [file join $cases wave_good.data] {sine square}]
    expr {[measure::frequency [dict get $waves time] [dict get $waves sine] 0.9] / 50e6}
} -match near -result {1.0 1e-9}

test file-1.2 {phase of the sine in a waveform file} -body {
    set waves [bench::read_wrdata [file join $cases wave_good.data] {sine square}]
    lindex [measure::crossings [dict get $waves time] [dict get $waves sine] 0.9 rise] 0
} -match near -result [list [expr {(1 - 0.25 / (2 * $pi)) * 20e-9}] 1e-12]

test file-2.1 {a waveform file cut inside a number} -body {
    set waves [bench::read_wrdata [file join $cases wave_cut_number.data] {sine square}]
    measure::frequency [dict get $waves time] [dict get $waves square] 0.9
} -returnCodes error -match glob -result {*not a finite number*}

test file-2.2 {a waveform file cut between numbers} -body {
    set waves [bench::read_wrdata [file join $cases wave_truncated.data] {sine square}]
    measure::frequency [dict get $waves time] [dict get $waves square] 0.9
} -returnCodes error -match glob -result {*line with 1 fields, expected 4*}

# TUNING

test lock_point-1 {linear curve gives the exact point and slope} -body {
    lassign [measure::lock_point {0.4 0.6 0.8 1.0} {0.90 0.95 1.00 1.05} 0.975] v k
    list [format %.4f $v] [format %.4f $k]
} -result {0.7000 0.2500}

test lock_point-2 {the bracket nearest the target is used on a bent curve} -body {
    lassign [measure::lock_point {0.4 0.6 0.8 1.0} {0.90 0.92 1.00 1.02} 0.96] v k
    list [format %.4f $v] [format %.4f $k]
} -result {0.7000 0.4000}

test lock_point-3 {a falling curve has no lock point} -body {
    measure::lock_point {0.4 0.6 0.8} {1.05 1.00 0.95} 1.0
} -returnCodes error -match glob -result {*does not rise through*}

test lock_point-4 {a target beyond the curve fails} -body {
    measure::lock_point {0.4 0.6 0.8} {0.90 0.95 1.00} 1.02
} -returnCodes error -match glob -result {*does not rise through*}

test lock_point-5 {garbled input fails} -body {
    measure::lock_point {0.4 0.6 x} {0.90 0.95 1.00} 0.92
} -returnCodes error -match glob -result {*not a finite number*}

test lock_point-6 {voltages out of order fail} -body {
    measure::lock_point {0.6 0.4 0.8} {0.90 0.95 1.00} 0.92
} -returnCodes error -match glob -result {*not increasing*}

cleanupTests
