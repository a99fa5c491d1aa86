package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib tank.tcl]

set pi [expr {acos(-1)}]

# A tank voltage at an uneven step whose frequency moves from start to final
# with a time constant tau, as the slice ladder settles.
proc tank_wave {start final tau {stop 200e-9} {peak 0.3}} {
    global pi
    set times {}
    set values {}
    set phase 0.3
    set t 0.0
    set k 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [expr {$peak * sin($phase)}]
        set dt [expr {13e-12 + ($k % 3) * 1e-12}]
        set frequency [expr {$final + ($start - $final) * exp(-$t / $tau)}]
        set phase [expr {$phase + 2 * $pi * $frequency * $dt}]
        set t [expr {$t + $dt}]
        incr k
    }
    return [list $times $values]
}

proc relative {expected actual tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $actual, expected $expected"
}

# WINDOW FREQUENCY

test window-1.1 {a steady 0.95 GHz tank} -body {
    lassign [tank_wave 0.95e9 0.95e9 50e-9] times values
    relative 0.95e9 [tank::window_frequency $times $values 100e-9 150e-9] 1e-5
} -result ok

test window-1.2 {a tank at twice the frequency reads twice} -body {
    lassign [tank_wave 1.9e9 1.9e9 50e-9] times values
    relative 1.9e9 [tank::window_frequency $times $values 100e-9 150e-9] 1e-5
} -result ok

test window-1.3 {too few crossings read zero} -body {
    lassign [tank_wave 0.95e9 0.95e9 50e-9] times values
    tank::window_frequency $times $values 100e-9 105e-9
} -result 0.0

test window-1.4 {a flat wave reads zero} -body {
    tank::window_frequency {0 1e-9 2e-9 3e-9} {0.1 0.1 0.1 0.1} 0 3e-9
} -result 0.0

test window-2.1 {an empty window} -body {
    lassign [tank_wave 0.95e9 0.95e9 50e-9] times values
    tank::window_frequency $times $values 150e-9 100e-9
} -returnCodes error -match glob -result {*is empty*}

test window-2.2 {a garbled sample} -body {
    tank::window_frequency {0 1e-9 2e-9 3e-9} {-0.1 0.1x -0.1 0.1} 0 3e-9
} -returnCodes error -match glob -result {*not a finite number*}

test window-2.3 {times and values of different lengths} -body {
    tank::window_frequency {0 1e-9 2e-9} {-0.1 0.1} 0 2e-9
} -returnCodes error -match glob -result {*3 times but 2 values*}

# LAST WINDOWS

test last-1.1 {a tank that slows: earlier window first and higher} -body {
    lassign [tank_wave 0.97e9 0.95e9 50e-9 200e-9] times values
    lassign [tank::last_windows $times $values 50e-9] earlier later
    list [expr {$earlier > $later}] [relative 0.95e9 $later 2e-3]
} -result {1 ok}

test last-1.2 {a tank that speeds up: earlier window lower} -body {
    lassign [tank_wave 0.93e9 0.95e9 50e-9 200e-9] times values
    lassign [tank::last_windows $times $values 50e-9] earlier later
    expr {$earlier < $later}
} -result 1

test last-2.1 {a wave shorter than two windows} -body {
    lassign [tank_wave 0.95e9 0.95e9 50e-9 80e-9] times values
    tank::last_windows $times $values 50e-9
} -returnCodes error -match glob -result {*does not hold two windows*}

test last-2.2 {a window of no length} -body {
    lassign [tank_wave 0.95e9 0.95e9 50e-9 80e-9] times values
    tank::last_windows $times $values 0
} -returnCodes error -match glob -result {*must be positive*}

# AGREEMENT

test agree-1.1 {windows 1e-4 apart agree within 2e-4, in both orders} -body {
    list [tank::agree 1.0001e9 1.0e9 2e-4] [tank::agree 1.0e9 1.0001e9 2e-4]
} -result {1 1}

test agree-1.2 {windows 4e-4 apart do not agree within 2e-4, in both orders} -body {
    list [tank::agree 1.0004e9 1.0e9 2e-4] [tank::agree 1.0e9 1.0004e9 2e-4]
} -result {0 0}

test agree-1.3 {a dead window never agrees} -body {
    list [tank::agree 0.0 0.0 2e-4] [tank::agree 0.0 1e9 2e-4]
} -result {0 0}

test agree-1.4 {a settling tank agrees late but not early} -body {
    lassign [tank_wave 0.9517e9 0.95e9 50e-9 120e-9] times values
    set early [tank::agree {*}[tank::last_windows $times $values 50e-9] 2e-4]
    lassign [tank_wave 0.9517e9 0.95e9 50e-9 300e-9] times values
    set late [tank::agree {*}[tank::last_windows $times $values 50e-9] 2e-4]
    list $early $late
} -result {0 1}

test agree-2.1 {a garbled frequency} -body {
    tank::agree 1e9 1.0e9x 2e-4
} -returnCodes error -match glob -result {*not a finite number*}

# NEARER BAND

test nearer-1.1 {the nearer of two bands, in both orders} -body {
    list [tank::nearer 7 0.961e9 6 0.924e9 0.95e9 0.01] [tank::nearer 6 0.924e9 7 0.961e9 0.95e9 0.01]
} -result {7 7}

test nearer-1.2 {the other side of the target} -body {
    list [tank::nearer 10 0.921e9 11 0.9646e9 0.95e9 0.01] [tank::nearer 11 0.9646e9 10 0.921e9 0.95e9 0.01]
} -result {11 11}

test nearer-1.3 {distances closer than the margin are not decided} -body {
    tank::nearer 7 0.968e9 6 0.931e9 0.95e9 0.01
} -result {}

test nearer-1.4 {without a margin every pair is decided, a tie to the first} -body {
    list [tank::nearer 7 0.968e9 6 0.931e9 0.95e9 0.0] [tank::nearer 7 0.95e9 6 0.95e9 0.95e9 0.0]
} -result {7 7}

test nearer-2.1 {a dead band} -body {
    tank::nearer 7 0.0 6 0.924e9 0.95e9 0.01
} -returnCodes error -match glob -result {*positive frequencies*}

test nearer-2.2 {a band that is not a code} -body {
    tank::nearer 7.5 0.961e9 6 0.924e9 0.95e9 0.01
} -returnCodes error -match glob -result {*must be an integer*}

# TRAPEZOIDAL STEP

test trap-1.1 {a 1 GHz tank at 30 steps a cycle reads low by about a third of a percent} -body {
    set read [tank::trap_frequency 1e9 1e-15 [expr {1.0 / 30e9}]]
    relative 0.99636 [expr {$read / 1e9}] 1e-4
} -result ok

test trap-1.2 {from 30 to 100 steps a cycle the reading rises, and comes back} -body {
    set coarse [expr {1.0 / 30e9}]
    set fine 1e-11
    set up [tank::trap_frequency 0.99636e9 $coarse $fine]
    set back [tank::trap_frequency $up $fine $coarse]
    list [relative 0.99967e9 $up 2e-5] [relative 0.99636e9 $back 1e-9]
} -result {ok ok}

test trap-1.3 {the same step changes nothing} -body {
    relative 0.95e9 [tank::trap_frequency 0.95e9 25e-12 25e-12] 1e-12
} -result ok

test trap-2.1 {a step of half a period or more} -body {
    tank::trap_frequency 1e9 0.5e-9 1e-11
} -returnCodes error -match glob -result {*cannot resolve*}

test trap-2.2 {a missing step} -body {
    tank::trap_frequency 1e9 {} 1e-11
} -returnCodes error -match glob -result {*not a finite number*}

test trap-2.3 {a negative frequency} -body {
    tank::trap_frequency -1e9 3e-11 1e-11
} -returnCodes error -match glob -result {*positive frequency*}

# CARRIED STATE

test carried-1.1 {nodes that match a pattern, in their order} -body {
    tank::carried {vdd outp xvco.xcore.g1p xband.n1 outn xpeak.apk} {outp outn xvco.xcore.* xpeak.*}
} -result {outp xvco.xcore.g1p outn xpeak.apk}

test carried-2.1 {no node matches} -body {
    tank::carried {vdd vctrl} {outp xpeak.*}
} -returnCodes error -match glob -result {*no node matches*}

test nodes-1.1 {node voltages from a display, currents left out} -body {
    tank::voltage_nodes "Here are the vectors currently active:\n\n    outp                : voltage, real, 1 long\n    vsupply#branch      : current, real, 1 long\n    xpeak.apk           : voltage, real, 1 long \[default scale\]\n"
} -result {outp xpeak.apk}

test nodes-2.1 {a display without voltages} -body {
    tank::voltage_nodes "Here are the vectors currently active:\n"
} -returnCodes error -match glob -result {*no node voltage*}

test deck-1.1 {one parameter and one initial condition a node, before .end} -body {
    tank::ic_deck "* title\nr1 a 0 1k\n.end" {a xpeak.apk}
} -result "* title\nr1 a 0 1k\n.param tank_ic_0=0\n.ic v(a)=\{tank_ic_0\}\n.param tank_ic_1=0\n.ic v(xpeak.apk)=\{tank_ic_1\}\n.end"

test deck-2.1 {a deck without .end} -body {
    tank::ic_deck "* title\nr1 a 0 1k\n" {a}
} -returnCodes error -match glob -result {*does not finish with .end*}

test deck-2.2 {lines after .end} -body {
    tank::ic_deck "* title\n.end\nr1 a 0 1k" {a}
} -returnCodes error -match glob -result {*does not finish with .end*}

test deck-2.3 {no node} -body {
    tank::ic_deck "* title\n.end" {}
} -returnCodes error -match glob -result {*no node*}

test aligned-1.1 {the last whole strobe period} -body {
    list [relative 40e-9 [tank::aligned 50e-9 20e-9] 1e-12] [relative 20e-9 [tank::aligned 30e-9 20e-9] 1e-12] \
        [relative 60e-9 [tank::aligned 79e-9 20e-9] 1e-12]
} -result {ok ok ok}

test aligned-1.2 {an end a rounding error short of a period counts as that period} -body {
    relative 40e-9 [tank::aligned [expr {40e-9 * (1 - 1e-12)}] 20e-9] 1e-12
} -result ok

test aligned-2.1 {a run shorter than one period} -body {
    tank::aligned 15e-9 20e-9
} -returnCodes error -match glob -result {*no whole period*}

test aligned-2.2 {a garbled end} -body {
    tank::aligned 40e-9x 20e-9
} -returnCodes error -match glob -result {*not a finite number*}

test printed-1.1 {values in the order asked, whatever the order printed} -body {
    tank::printed "v(b)\[12\] = 1.250000000000000e+00\nv(a)\[12\] = -2.5e-03\n" {v(a)[12] v(b)[12]}
} -result {-2.5e-03 1.250000000000000e+00}

test printed-2.1 {a value missing} -body {
    tank::printed "v(a)\[12\] = 1.0\n" {v(a)[12] v(b)[12]}
} -returnCodes error -match glob -result {*no value for v(b)\[12\]*}

test printed-2.2 {a garbled value} -body {
    tank::printed "v(a)\[12\] = 1.0x\n" {v(a)[12]}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
