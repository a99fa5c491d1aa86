package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib settling.tcl]

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Rising edges of an oscillator that starts at event, 1 % off 1 GHz, and
# closes on it with time constant tau (sign +1 starts low, -1 starts high).
proc edges {event tau sign {count 600}} {
    set result {}
    set t $event
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {1e9 * (1 - $sign * 0.01 * exp(-($t - $event) / $tau))}]
        set t [expr {$t + 1.0 / $f}]
        lappend result $t
    }
    return $result
}

# With windows of 20 cycles at 1 GHz the error falls below 1e-4 at
# tau * ln(100), and the time is the end of the window that first holds it.
test windows-1.1 {windows of a steady 1 GHz read 1 GHz and end every 20 ns} -body {
    set windows [settling::windows [edges 0.0 1e-12 1 100] 0.0 20]
    list [llength $windows] [format %.6f [expr {[lindex $windows 1 1] / 1e9}]] \
        [format %.3f [expr {([lindex $windows 2 0] - [lindex $windows 1 0]) * 1e9}]]
} -result {4 1.000000 20.000}

test windows-1.2 {edges before from are left out} -body {
    llength [settling::windows [edges 0.0 1e-12 1 100] 50.5e-9 10]
} -result 4

test windows-1.3 {a garbled edge fails} -body {
    set list [edges 0.0 50e-9 1 100]
    lset list 10 x
    settling::windows $list 0.0 20
} -returnCodes error -match glob -result {*not a finite number*}

test windows-1.4 {edges out of order fail} -body {
    set list [edges 0.0 50e-9 1 100]
    settling::windows [lreplace $list 10 11 [lindex $list 11] [lindex $list 10]] 0.0 20
} -returnCodes error -match glob -result {*increasing*}

test windows-1.5 {no edge fails} -body {
    settling::windows {} 0.0 20
} -returnCodes error -match glob -result {*no edge*}

test windows-1.6 {a count of zero fails} -body {
    settling::windows [edges 0.0 50e-9 1 100] 0.0 0
} -returnCodes error -match glob -result {*at least 1*}

test time-1.1 {a 50 ns time constant settles to 0.01 % after about 230 ns} -body {
    lindex [settling::time [settling::windows [edges 0.0 50e-9 1] 0.0 20] 0.0 1e-4] 0
} -match within -result {250e-9 15e-9}

test time-1.2 {twice the time constant takes twice as long} -body {
    lindex [settling::time [settling::windows [edges 0.0 100e-9 1 900] 0.0 20] 0.0 1e-4] 0
} -match within -result {470e-9 20e-9}

test time-1.3 {a start from above settles alike} -body {
    lindex [settling::time [settling::windows [edges 0.0 50e-9 -1] 0.0 20] 0.0 1e-4] 0
} -match within -result {250e-9 15e-9}

test time-1.4 {the time counts from the event} -body {
    set list [edges 300e-9 50e-9 1]
    lindex [settling::time [settling::windows $list 300e-9 20] 300e-9 1e-4] 0
} -match within -result {250e-9 15e-9}

test time-1.5 {the final frequency is the mean of the last three windows} -body {
    lindex [settling::time [settling::windows [edges 0.0 50e-9 1] 0.0 20] 0.0 1e-4] 1
} -match within -result {1e9 1e3}

test time-1.6 {a frequency that settles only at the end of the run fails} -body {
    settling::time [settling::windows [edges 0.0 100e-9 1 500] 0.0 20] 0.0 1e-4
} -returnCodes error -match glob -result {*too close to the end*}

test time-1.7 {a last window off the final frequency fails} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    lset windows end 1 [expr {[lindex $windows end 1] * 1.001}]
    settling::time $windows 0.0 1e-4
} -returnCodes error -match glob -result {*outside*}

test time-1.8 {fewer than six windows fail} -body {
    settling::time [settling::windows [edges 0.0 50e-9 1 100] 0.0 20] 0.0 1e-4
} -returnCodes error -match glob -result {*six*}

test time-1.9 {a garbled window fails} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    lset windows 3 {1e-7}
    settling::time $windows 0.0 1e-4
} -returnCodes error -match glob -result {*not {end frequency}*}

test time-1.10 {a tolerance of zero fails} -body {
    settling::time [settling::windows [edges 0.0 50e-9 1] 0.0 20] 0.0 0
} -returnCodes error -match glob -result {*not positive*}

# PROGRESS
# The number of windows still to run is what settling::time needs, and once
# it reads zero settling::time passes on the same windows.

test progress-1.1 {a run that has settled needs no more windows and agrees with time} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    set verdict [settling::progress $windows 1e-4]
    lassign [settling::time $windows 0.0 1e-4] settled final
    list [dict get $verdict more] [expr {[lindex $windows [dict get $verdict index] 0] == $settled}] \
        [expr {[dict get $verdict final] == $final}]
} -result {0 1 1}

test progress-1.2 {a run cut just after it settles asks for the windows it lacks} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    set index [dict get [settling::progress $windows 1e-4] index]
    set short [lrange $windows 0 [expr {$index + 3}]]
    set verdict [settling::progress $short 1e-4]
    list [dict get $verdict more] [catch {settling::time $short 0.0 1e-4}] \
        [catch {settling::time [lrange $windows 0 [expr {$index + 5}]] 0.0 1e-4}]
} -result {2 1 0}

test progress-1.3 {fewer than six windows ask for the rest of six} -body {
    dict get [settling::progress [settling::windows [edges 0.0 50e-9 1 100] 0.0 20] 1e-4] more
} -result 2

test progress-1.4 {a last window off the final asks for three more, from above or below} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    set results {}
    foreach factor {1.001 0.999} {
        set changed $windows
        lset changed end 1 [expr {[lindex $windows end 1] * $factor}]
        set verdict [settling::progress $changed 1e-4]
        lappend results [dict get $verdict more] [dict get $verdict index]
    }
    set results
} -result {3 -1 3 -1}

test progress-1.5 {a start from above needs as many windows as one from below} -body {
    set below [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    set above [settling::windows [edges 0.0 50e-9 -1] 0.0 20]
    expr {[dict get [settling::progress $below 1e-4] index] - [dict get [settling::progress $above 1e-4] index]}
} -match within -result {0 1}

test progress-1.6 {twice the time constant needs about twice the windows} -body {
    set fast [dict get [settling::progress [settling::windows [edges 0.0 50e-9 1] 0.0 20] 1e-4] index]
    set slow [dict get [settling::progress [settling::windows [edges 0.0 100e-9 1 900] 0.0 20] 1e-4] index]
    expr {double($slow) / $fast}
} -match within -result {2.0 0.15}

test progress-2.1 {a garbled window fails} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    lset windows 3 1 1e9x
    settling::progress $windows 1e-4
} -returnCodes error -match glob -result {*not a finite number*}

test progress-2.2 {a window without its frequency fails} -body {
    set windows [settling::windows [edges 0.0 50e-9 1] 0.0 20]
    lset windows 2 {1e-7}
    settling::progress $windows 1e-4
} -returnCodes error -match glob -result {*not {end frequency}*}

test progress-2.3 {a negative tolerance fails} -body {
    settling::progress [settling::windows [edges 0.0 50e-9 1] 0.0 20] -1e-4
} -returnCodes error -match glob -result {*not positive*}

test progress-2.4 {no window at all asks for six} -body {
    dict get [settling::progress {} 1e-4] more
} -result 6

cleanupTests
