package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib noise.tcl]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib corner_fit.tcl]
set pi [expr {acos(-1)}]

customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}

# SYNTHETIC RUNS
# A 1 GHz sine sampled every 2 ps whose phase follows phase(t); plus and
# minus runs get opposite phase or frequency moves.
proc wave {stop phase} {
    set time {}
    set vd {}
    set f 1e9
    for {set i 0} {$i * 2e-12 <= $stop} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend time $t
        lappend vd [expr {sin(2 * acos(-1) * $f * $t + [{*}$phase $t])}]
    }
    return [dict create time $time vd $vd]
}

proc phase_step {at size t} {
    expr {$t >= $at ? $size : 0.0}
}

proc frequency_step {from to shift t} {
    set inside [expr {min(max($t, $from), $to) - $from}]
    expr {2 * acos(-1) * $shift * $inside}
}

set settled [dict create period 1e-9 frequency 1e9 reference 20e-9]

# KICKS
# The first kick of the plus run carries -q (the signs alternate from -1), so
# a plus run that steps its phase by +dphi reads an ISF of -dphi / q.

test kick-1.1 {a phase step of known size and sign gives its ISF} -body {
    set q $noise::kick_charge
    set events [list [dict create kind kick node outp time 10.25e-9]]
    set plus [wave 14e-9 {phase_step 10.25e-9 0.01}]
    set minus [wave 14e-9 {phase_step 10.25e-9 -0.01}]
    lassign [noise::analyse $events 14e-9 $settled $plus $minus] isf
    lindex [dict get $isf outp] 1
} -match relative -result [list [expr {-0.01 / 0.2e-15}] 0.01]

test kick-1.2 {the kick's place in its cycle} -body {
    set events [list [dict create kind kick node outp time 10.25e-9]]
    set plus [wave 14e-9 {phase_step 10.25e-9 0.01}]
    set minus [wave 14e-9 {phase_step 10.25e-9 -0.01}]
    lassign [noise::analyse $events 14e-9 $settled $plus $minus] isf
    lindex [dict get $isf outp] 0
} -match relative -result {0.25 0.01}

test kick-1.3 {the second kick's sign is undone} -body {
    set events [list [dict create kind kick node outp time 10.25e-9] \
        [dict create kind kick node outp time 14.5e-9]]
    set phase {apply {{t} {expr {($t >= 10.25e-9 ? 0.01 : 0.0) + ($t >= 14.5e-9 ? -0.02 : 0.0)}}}}
    set minus {apply {{t} {expr {($t >= 10.25e-9 ? -0.01 : 0.0) + ($t >= 14.5e-9 ? 0.02 : 0.0)}}}}
    lassign [noise::analyse $events 18e-9 $settled [wave 18e-9 $phase] [wave 18e-9 $minus]] isf
    lindex [dict get $isf outp] 3
} -match relative -result [list [expr {-0.02 / 0.2e-15}] 0.01]

test kick-2.1 {runs that drifted apart by half a cycle fail} -body {
    set events [list [dict create kind kick node outp time 10.25e-9]]
    set plus [wave 14e-9 {phase_step 10.25e-9 2.0}]
    set minus [wave 14e-9 {phase_step 10.25e-9 -2.0}]
    noise::analyse $events 14e-9 $settled $plus $minus
} -returnCodes error -match glob -result {*drifted apart*}

# STEPS
# A step of level L that raises the plus run's frequency by df and lowers the
# minus run's by as much reads a sensitivity of df / L.

test step-1.1 {a frequency step of known size and sign gives its sensitivity} -body {
    set events [list [dict create kind step node vctrl time 5e-9 stop 15e-9]]
    set plus [wave 17e-9 {frequency_step 5e-9 15e-9 1e6}]
    set minus [wave 17e-9 {frequency_step 5e-9 15e-9 -1e6}]
    lassign [noise::analyse $events 17e-9 $settled $plus $minus] isf sensitivity
    dict get $sensitivity vctrl
} -match relative -result [list [expr {1e6 / 2e-3}] 0.02]

test step-1.2 {a lowered frequency reads a negative sensitivity} -body {
    set events [list [dict create kind step node tref time 5e-9 stop 15e-9]]
    set plus [wave 17e-9 {frequency_step 5e-9 15e-9 -1e6}]
    set minus [wave 17e-9 {frequency_step 5e-9 15e-9 1e6}]
    lassign [noise::analyse $events 17e-9 $settled $plus $minus] isf sensitivity
    dict get $sensitivity tref
} -match relative -result [list [expr {-1e6 / 2e-8}] 0.02]

test step-2.1 {runs that end before the step fail} -body {
    set events [list [dict create kind step node vctrl time 5e-9 stop 15e-9]]
    noise::analyse $events 17e-9 $settled [wave 8e-9 {phase_step 1 0}] [wave 8e-9 {phase_step 1 0}]
} -returnCodes error -match glob -result {*too few for a slope}

test step-2.2 {a garbled run fails} -body {
    set events [list [dict create kind step node vctrl time 5e-9 stop 15e-9]]
    noise::analyse $events 17e-9 $settled [dict create time {0 1e-12 x} vd {0 1 0}] [wave 17e-9 {phase_step 1 0}]
} -returnCodes error -match glob -result {*not a finite number}

# SCHEDULE
# Kicks and static steps run in separate pairs of runs.

set noise::kicked {outp tpa}
set noise::static {tref}

test schedule-1.1 {kicks only, the run ends a whole spacing after the last} -body {
    lassign [noise::schedule $settled kick] events stop
    set tail [expr {($stop - [dict get [lindex $events end] time]) * 1e9}]
    list [llength $events] [lsort -unique [lmap event $events {dict get $event kind}]] \
        [expr {$tail >= 4 && $tail <= 8}]
} -result [list 40 kick 1]

test schedule-1.4 {successive kicks lie spacing cycles apart plus their phases} -body {
    lassign [noise::schedule $settled kick] events stop
    set first [dict get [lindex $events 0] time]
    set second [dict get [lindex $events 1] time]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    expr {($second - $first) * 1e9 - fmod(0.025 + $golden, 1.0) + 0.025}
} -match relative -result {4 1e-6}

test schedule-1.2 {steps only, vctrl and the DAC lines first} -body {
    lassign [noise::schedule $settled step] events stop
    lmap event $events {dict get $event node}
} -result {vctrl vband vamp tref}

test schedule-1.5 {steps start after the lead, kicks at once} -body {
    set kick [dict get [lindex [lindex [noise::schedule $settled kick] 0] 0] time]
    set step [dict get [lindex [lindex [noise::schedule $settled step] 0] 0] time]
    list [expr {$kick < 23e-9}] [expr {round(($step - 22e-9) * 1e9)}]
} -result [list 1 [expr {round($noise::step_lead * 1e9 + 5)}]]

test schedule-1.3 {steps last their window} -body {
    lassign [noise::schedule $settled step] events stop
    set event [lindex $events 0]
    expr {round(([dict get $event stop] - [dict get $event time]) * 1e9)}
} -result 10

test schedule-2.1 {an unknown kind fails} -body {
    noise::schedule $settled static
} -returnCodes error -match glob -result {*no event kind*}

# CANDIDATE BANDS
# Bands 10 MHz apart around 1 GHz; calibration keeps bands whose vmid
# frequency lies nearest some target in 0.95 to 1.05 GHz, one count either side.

proc ladder {order} {
    set result [dict create]
    foreach band $order {
        dict set result $band [expr {0.90e9 + 0.04e9 * $band}]
    }
    return $result
}

test candidates-1.1 {bands that some target in range lies nearest} -body {
    cornerfit::candidates [ladder {0 1 2 3 4 5}]
} -result {1 2 3 4}

test candidates-1.2 {the order of the table does not matter} -body {
    cornerfit::candidates [ladder {5 4 3 2 1 0}]
} -result {1 2 3 4}

test candidates-1.3 {nearest band to a target, either order} -body {
    list [cornerfit::nearest {3 1.00e9 4 1.04e9} 1.019e9] [cornerfit::nearest {4 1.04e9 3 1.00e9} 1.021e9]
} -result {3 4}

test nominal-1.1 {the 50 MHz case is the nominal one} -body {
    set calibration [dict create cases [list [dict create name ref47.5 reached 1] \
        [dict create name ref50.0 reached 1 band 8] [dict create name ref52.5 reached 0]]]
    dict get [cornerfit::nominal $calibration] band
} -result 8

test nominal-2.1 {an unreached 50 MHz case fails} -body {
    cornerfit::nominal [dict create cases [list [dict create name ref50.0 reached 0]]]
} -returnCodes error -match glob -result {*reaches no lock point}

test loops-1.1 {only reached cases shape the noise} -body {
    set calibration [dict create cases [list \
        [dict create name a reached 1 fref 47.5e6 icp 4e-5 kvco 2e8] \
        [dict create name b reached 0] \
        [dict create name c reached 1 fref 52.5e6 icp 4e-5 kvco 3e8]]]
    lmap loop [cornerfit::loops $calibration] {lindex $loop 0}
} -result {a c}

cleanupTests
