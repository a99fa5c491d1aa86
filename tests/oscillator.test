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

# Detector waves over 60 ns: the margin apk - athr is a ramp of the given
# slope (V/s) from its value at time zero, with a 20 ns strobe ripple.
proc detector {margin slope {ripple 0.0}} {
    set times {}
    set peaks {}
    set thresholds {}
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend peaks [expr {1.0 + $margin + $slope * $t + $ripple * sin(2 * acos(-1) * $t / 20e-9)}]
        lappend thresholds 1.0
    }
    return [dict create time $times apk $peaks athr $thresholds]
}

test margins-1.1 {window means of a ramp, earlier first} -body {
    lmap value [oscillator::margins [detector 0.010 1e5] 60e-9] {format %.4f $value}
} -result {0.0130 0.0150}

test margins-1.2 {the strobe ripple falls out of the means} -body {
    lmap value [oscillator::margins [detector -0.004 0.0 0.02] 60e-9] {format %.4f $value}
} -result {-0.0040 -0.0040}

test margins-2.1 {a wave without the threshold fails} -body {
    oscillator::margins [dict remove [detector 0.01 0.0] athr] 60e-9
} -returnCodes error -match glob -result {*no athr*}

test margins-2.2 {a run shorter than two windows fails} -body {
    oscillator::margins [detector 0.01 0.0] 30e-9
} -returnCodes error -match glob -result {*two windows*}

test margins-2.3 {a garbled sample fails} -body {
    set wave [detector 0.01 0.0]
    dict set wave athr [lreplace [dict get $wave athr] 5 5 nan]
    oscillator::margins $wave 60e-9
} -returnCodes error -match glob -result {*not a finite number*}

test decision-1.1 {a margin five times its last change has settled} -body {
    oscillator::decision_settled 0.010 0.0125
} -result 1

test decision-1.2 {a margin three times its last change has not} -body {
    oscillator::decision_settled 0.008 0.012
} -result 0

test decision-1.3 {falling margins, settled and not} -body {
    list [oscillator::decision_settled 0.0120 0.0105] [oscillator::decision_settled 0.012 0.008]
} -result {1 0}

test decision-1.4 {negative margins, both orders} -body {
    list [oscillator::decision_settled -0.010 -0.0125] [oscillator::decision_settled -0.012 -0.008]
} -result {1 0}

test decision-1.5 {a margin that changed sign has not settled} -body {
    oscillator::decision_settled -0.002 0.003
} -result 0

test decision-2.1 {a garbled margin fails} -body {
    oscillator::decision_settled 0.01 abc
} -returnCodes error -match glob -result {*not a finite number*}

# A point's wave over 60 ns in 10 ps steps: a tank of the given peak at a
# frequency that moves by chirp (Hz/s) from 1 GHz, and a detector margin that
# ramps by slope (V/s) from its value at time zero.
proc point_wave {peak chirp margin slope {rate 0.0}} {
    set times {}
    set values {}
    set peaks {}
    set thresholds {}
    set phase 0.0
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 10e-12}]
        set phase [expr {$phase + 2 * acos(-1) * (1e9 + $chirp * $t) * 10e-12}]
        lappend times $t
        lappend values [expr {$peak * exp($rate * $t) * sin($phase + 0.3)}]
        lappend peaks [expr {1.0 + $margin + $slope * $t}]
        lappend thresholds 1.0
    }
    return [dict create time $times vd $values apk $peaks athr $thresholds]
}

proc judged {wave decision} {
    set result [oscillator::judge $wave 60e-9 $decision]
    return [list [format %.4f [expr {[dict get $result frequency] / 1e9}]] \
        [format %.3f [dict get $result peak]] [dict get $result dead] [dict get $result settled]]
}

test judge-1.1 {a steady 1 GHz tank of 150 mV has settled} -body {
    judged [point_wave 0.15 0.0 0.01 0.0] 0
} -result {1.0000 0.150 0 1}

test judge-1.2 {a tank 0.2 % faster in its last window has not settled} -body {
    judged [point_wave 0.15 1e14 0.01 0.0] 0
} -result {1.0050 0.150 0 0}

test judge-1.3 {a tank 0.2 % slower in its last window has not settled} -body {
    judged [point_wave 0.15 -1e14 0.01 0.0] 0
} -result {0.9950 0.150 0 0}

test judge-1.4 {a settled tank with a detector still moving has not decided} -body {
    list [lindex [judged [point_wave 0.15 0.0 0.01 -2e5] 1] 3] [lindex [judged [point_wave 0.15 0.0 0.01 -2e5] 0] 3]
} -result {0 1}

test judge-1.5 {a settled tank with a steady detector has decided, either sign} -body {
    list [lindex [judged [point_wave 0.15 0.0 0.01 0.0] 1] 3] [lindex [judged [point_wave 0.15 0.0 -0.01 0.0] 1] 3]
} -result {1 1}

test judge-1.6 {a kick that dies away is dead and settled, whatever its crossings} -body {
    judged [point_wave 0.2 0.0 0.01 0.0 -1e8] 0
} -result {1.0000 0.004 1 1}

test recent-1.1 {the recent wave starts at the last sample before its start} -body {
    set wave [oscillator::recent [dict create time {0 1 2 3 4} vd {5 6 7 8 9}] 2.5]
    list [dict get $wave time] [dict get $wave vd]
} -result {{2 3 4} {7 8 9}}

test recent-1.2 {a start before the first sample keeps the whole wave} -body {
    dict get [oscillator::recent [dict create time {1 2 3} vd {4 5 6}] 0.5] time
} -result {1 2 3}

test recent-1.3 {the judgement of the recent wave is that of the whole wave} -body {
    set wave [point_wave 0.15 5e13 0.01 -1e5]
    expr {[oscillator::judge $wave 60e-9 1] eq [oscillator::judge [oscillator::recent $wave [expr {60e-9 - 2 * 20e-9}]] 60e-9 1]}
} -result 1

test recent-2.1 {a garbled start fails} -body {
    oscillator::recent [dict create time {0 1 2} vd {0 1 2}] abc
} -returnCodes error -match glob -result {*not a finite number*}

test judge-2.1 {a wave without the tank voltage fails} -body {
    oscillator::judge [dict remove [point_wave 0.15 0.0 0.01 0.0] vd] 60e-9 0
} -returnCodes error -match glob -result {*key "vd" not known*}

test judge-2.2 {a garbled end time fails} -body {
    oscillator::judge [point_wave 0.15 0.0 0.01 0.0] abc 0
} -returnCodes error -match glob -result {*not a finite number*}

test point-2.1 {a point asked for an unknown purpose fails} -body {
    oscillator::point 3 8 0.9 swing
} -returnCodes error -match glob -result {*count or level*}


# LOGIC'S READ TIMES
# The strobe and read settings are saved and put back around each test.

proc with_reads {references cycles script} {
    set saved [list $oscillator::reads $oscillator::limit]
    set ::env(SIGNOFF_VDD) 1.8
    oscillator::read_at $references $cycles
    set status [catch {uplevel 1 $script} result]
    lassign $saved oscillator::reads oscillator::limit
    return -code $status $result
}

# amp_ok over 350 ns in 0.1 ns steps, high between the given times
proc latch_wave {rise {fall 1.0} {stop 350e-9}} {
    set times {}
    set levels {}
    for {set k 0} {$k * 0.1e-9 <= $stop * (1 + 1e-9)} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend levels [expr {$t >= $rise && $t < $fall ? 1.8 : 0.0}]
    }
    return [dict create time $times amp_ok $levels]
}

test reads-1.1 {sixteen cycles of each reference, a flop's delay later} -body {
    with_reads {47.5e6 52.5e6} 16 {
        list [format %.3f [expr {[dict get $oscillator::reads 47.5e6] * 1e9}]] \
            [format %.3f [expr {[dict get $oscillator::reads 52.5e6] * 1e9}]] \
            [format %.3f [expr {$oscillator::limit * 1e9}]]
    }
} -result {336.859 304.779 341.859}

test reads-1.2 {regular strobes end a strobe period before the first read} -body {
    with_reads {50e6 47.5e6} 16 {
        set edges [lmap t [oscillator::strobes] {format %.4f [expr {$t * 1e9}]}]
        list [lindex $edges 0] [lindex $edges end-2] [lrange $edges end-1 end] [llength $edges]
    }
} -result {5.0173 285.0173 {320.0173 336.8594} 17}

test reads-1.3 {the strobe source holds the read strobes narrower than the regular ones} -body {
    with_reads {50e6} 16 {
        set text [oscillator::strobe_source 1.8]
        regexp {pwl\((.*)\)} $text -> values
        set values [split $values]
        list [lindex $values 2] [lrange $values end-7 end]
    }
} -result {5.0173e-09 {3.200173e-07 0 3.201143e-07 1.8 3.269203e-07 1.8 3.270173e-07 0}}

test reads-1.4 {without read times the strobe is the regular pulse} -body {
    set saved $oscillator::reads
    set oscillator::reads [dict create]
    set text [oscillator::strobe_source 1.8]
    set oscillator::reads $saved
    set text
} -result {vdet det_src 0 pulse(0 1.8 5.0173n 97p 97p 9.903e-9 20e-9)}

test reads-2.1 {a garbled reference fails} -body {
    with_reads {50e6 abc} 16 {}
} -returnCodes error -match glob -result {*reference must be a positive number*}

test latched-1.1 {amp_ok rising at 100 ns is read high from the strobe at 105 ns on} -body {
    with_reads {47.5e6} 16 {
        set levels [oscillator::latched [latch_wave 100e-9 1.0 200e-9]]
        list [llength $levels] [lsearch $levels 1] [lsort -unique [lrange $levels 5 end]]
    }
} -result {10 5 1}

test held-1.1 {amp_ok held high over two and three strobes, not over four} -body {
    with_reads {47.5e6} 16 {
        set wave [latch_wave 100e-9 1.0 152e-9]
        list [oscillator::held $wave 2] [oscillator::held $wave 3] [oscillator::held $wave 4]
    }
} -result {1 1 -1}

test held-1.2 {a latch that toggles holds nothing, a low one holds 0} -body {
    with_reads {47.5e6} 16 {
        list [oscillator::held [latch_wave 80e-9 120e-9 132e-9] 2] [oscillator::held [latch_wave 200e-9 1.0 132e-9] 2]
    }
} -result {-1 0}

test held-2.1 {a wave without amp_ok fails} -body {
    with_reads {47.5e6} 16 {
        oscillator::held [dict remove [latch_wave 100e-9] amp_ok] 2
    }
} -returnCodes error -match glob -result {*amp_ok*}

# A detector wave over 60 ns with a steady margin and amp_ok high between the
# given times
proc decided_wave {margin rise {fall 1.0}} {
    set wave [detector $margin 0.0]
    dict set wave amp_ok [lmap t [dict get $wave time] {expr {$t >= $rise && $t < $fall ? 1.8 : 0.0}}]
    return $wave
}

test early-1.1 {a settled margin ends a point once the latch agrees over two strobes, either sign} -body {
    with_reads {47.5e6} 16 {
        list [oscillator::decided_early [decided_wave 0.01 1.0] 60e-9 1] \
            [oscillator::decided_early [decided_wave -0.01 30e-9] 60e-9 1] \
            [oscillator::decided_early [decided_wave -0.01 50e-9] 60e-9 1]
    }
} -result {1 1 0}

test early-1.2 {a latch against the margin's sign does not end a point} -body {
    with_reads {47.5e6} 16 {
        list [oscillator::decided_early [decided_wave 0.01 30e-9] 60e-9 1] \
            [oscillator::decided_early [decided_wave -0.01 1.0] 60e-9 1]
    }
} -result {0 0}

test early-1.3 {risen amp_ok ends an unsettled margin only after three strobes on the passing side} -body {
    with_reads {47.5e6} 16 {
        list [oscillator::decided_early [decided_wave -0.01 10e-9] 60e-9 0] \
            [oscillator::decided_early [decided_wave -0.01 30e-9] 60e-9 0] \
            [oscillator::decided_early [decided_wave 0.01 10e-9] 60e-9 0]
    }
} -result {1 0 0}

test decisions-1.1 {each reference reads the latch at its own time, in either order} -body {
    with_reads {52.5e6 47.5e6 50e6} 16 {
        set wave [latch_wave 315e-9 1.0 342e-9]
        set first [oscillator::decisions $wave]
        oscillator::read_at {47.5e6 50e6 52.5e6} 16
        set second [oscillator::decisions $wave]
        list [dict get $first 52.5e6] [dict get $first 50e6] [dict get $first 47.5e6] \
            [dict get $second 52.5e6] [dict get $second 50e6] [dict get $second 47.5e6]
    }
} -result {0 1 1 0 1 1}

test decisions-1.2 {a wave that ends before a read time gives no read} -body {
    with_reads {47.5e6 52.5e6} 16 {
        dict keys [oscillator::decisions [latch_wave 100e-9 1.0 320e-9]]
    }
} -result 52.5e6

test decisions-2.1 {a wave without amp_ok fails} -body {
    with_reads {47.5e6} 16 {
        oscillator::decisions [dict remove [latch_wave 100e-9] amp_ok]
    }
} -returnCodes error -match glob -result {*amp_ok*}

test ending-1.1 {how a point ended} -body {
    with_reads {47.5e6} 16 {
        list [oscillator::ending 0 1 60e-9] [oscillator::ending 1 1 100e-9] \
            [oscillator::ending 1 0 90e-9] [oscillator::ending 1 0 $oscillator::limit]
    }
} -result {count margin risen read}

test regular-1.1 {early ends stop half a strobe period before the first read} -body {
    with_reads {47.5e6 52.5e6} 16 {
        format %.3f [expr {[oscillator::regular_until] * 1e9}]
    }
} -result 294.779

test regular-1.2 {without read times a point may end up to its limit} -body {
    set saved [list $oscillator::reads $oscillator::limit]
    set oscillator::reads [dict create]
    set oscillator::limit 50e-9
    set result [oscillator::regular_until]
    lassign $saved oscillator::reads oscillator::limit
    set result
} -result 50e-9

# EXPECTED FREQUENCY
# Band 5 run at 0.5 and 0.9 V, with two codes at 0.9 V; band 6 only guessed.

proc with_points {script} {
    set saved [list $oscillator::cache $oscillator::guess]
    set oscillator::cache [dict create]
    foreach {key frequency} {{5 12 0.5000} 0.90e9 {5 12 0.9000} 1.00e9 {5 4 0.9000} 1.02e9 {4 12 1.3000} 2.0e9 {5 8 1.1000} 0.0} {
        dict set oscillator::cache $key [dict create frequency $frequency]
    }
    set oscillator::guess [dict create 5 0.7e9 6 0.95e9]
    set status [catch {uplevel 1 $script} result]
    lassign $saved oscillator::cache oscillator::guess
    return -code $status $result
}

proc ghz {value} {
    format %.4f [expr {$value / 1e9}]
}

test expected-1.1 {inside the points run, along the line between the highest at each vctrl} -body {
    with_points {ghz [oscillator::expected 5 0.7]}
} -result 0.9600

test expected-1.2 {above them, extrapolated along the top two} -body {
    with_points {ghz [oscillator::expected 5 1.3]}
} -result 1.1400

test expected-1.3 {below them, the lowest vctrl's frequency} -body {
    with_points {list [ghz [oscillator::expected 5 0.35]] [ghz [oscillator::expected 5 0.5]]}
} -result {0.9000 0.9000}

test expected-1.4 {a dead point and other bands play no part, a band with none takes its guess} -body {
    with_points {list [ghz [oscillator::expected 5 0.9]] [ghz [oscillator::expected 6 0.9]]}
} -result {1.0200 0.9500}

test expected-1.5 {a band run at one vctrl only keeps that frequency either side} -body {
    with_points {list [ghz [oscillator::expected 4 0.35]] [ghz [oscillator::expected 4 1.35]]}
} -result {2.0000 2.0000}

test expected-2.1 {a band with neither points nor a guess fails} -body {
    with_points {oscillator::expected 7 0.9}
} -returnCodes error -match glob -result {*no frequency guess for band 7*}

test expected-2.2 {a garbled vctrl fails} -body {
    with_points {oscillator::expected 5 abc}
} -returnCodes error -match glob -result {*vctrl*}

cleanupTests
