package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

# PROBES

# Passes from a threshold code up, and keeps every code it was asked for.
proc threshold_probe {threshold code} {
    global asked
    lappend asked $code
    return [expr {$code >= $threshold}]
}

proc search {threshold top {guess ""}} {
    global asked
    set asked {}
    set code [measure::lowest_passing [list threshold_probe $threshold] $top $guess]
    return [list $code $asked]
}

# RESULTS

test lowest_passing-1 {halving finds every threshold, and none above the top} -body {
    set wrong {}
    for {set threshold 0} {$threshold <= 16} {incr threshold} {
        if {[lindex [search $threshold 15] 0] != $threshold} {
            lappend wrong $threshold
        }
    }
    set wrong
} -result {}

test lowest_passing-2 {every guess finds every threshold} -body {
    set wrong {}
    for {set guess 0} {$guess <= 15} {incr guess} {
        for {set threshold 0} {$threshold <= 16} {incr threshold} {
            if {[lindex [search $threshold 15 $guess] 0] != $threshold} {
                lappend wrong [list $guess $threshold]
            }
        }
    }
    set wrong
} -result {}

test lowest_passing-3 {halving takes the middle code first and at most five trials} -body {
    set most 0
    for {set threshold 0} {$threshold <= 16} {incr threshold} {
        set asked [lindex [search $threshold 15] 1]
        set most [expr {max($most, [llength $asked])}]
    }
    list [lindex [search 9 15] 1] $most
} -result {{7 11 9 8} 5}

test lowest_passing-4 {a guess one code off takes three trials either way} -body {
    list [lindex [search 8 15 9] 1] [lindex [search 8 15 7] 1] [lindex [search 8 15 8] 1]
} -result {{9 8 7} {7 8} {8 7}}

test lowest_passing-5 {the steps from a guess double after the first two} -body {
    lindex [search 0 15 15] 1
} -result {15 14 13 11 7 0}

test lowest_passing-6 {the answer was probed, no code twice, none outside the range} -body {
    set bad {}
    foreach guess {"" 0 5 15} {
        for {set threshold 0} {$threshold <= 15} {incr threshold} {
            set asked [lindex [search $threshold 15 $guess] 1]
            if {$threshold ni $asked || [llength [lsort -unique $asked]] != [llength $asked]
                || [lindex [lsort -integer $asked] 0] < 0 || [lindex [lsort -integer $asked] end] > 15} {
                lappend bad [list $guess $threshold $asked]
            }
        }
    }
    set bad
} -result {}

test lowest_passing-7 {a smaller range} -body {
    list [lindex [search 2 3] 0] [lindex [search 4 3 1] 0]
} -result {2 4}

# BAD INPUT

test lowest_passing-8 {a guess above the top fails} -body {
    measure::lowest_passing {threshold_probe 3} 15 16
} -returnCodes error -match glob -result {*above the top code*}

test lowest_passing-9 {a garbled guess or top fails} -body {
    list [catch {measure::lowest_passing {threshold_probe 3} 15 seven}] \
        [catch {measure::lowest_passing {threshold_probe 3} 15 -1}] \
        [catch {measure::lowest_passing {threshold_probe 3} x}]
} -result {1 1 1}

proc unsure_probe {code} {
    return maybe
}

test lowest_passing-10 {a probe that gives no pass or fail voids the search} -body {
    measure::lowest_passing unsure_probe 15
} -returnCodes error -match glob -result {*gave 'maybe'*}

test lowest_passing-11 {a probe that fails voids the search} -body {
    measure::lowest_passing {error "no waveform"} 15 4
} -returnCodes error -result {no waveform}

cleanupTests
