package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib loopdeck.tcl]

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1)}]

# A tank of frequency f and differential peak amplitude over 60 ns at 5 ps,
# its common mode at 0.7 V, with the detector output given as a constant.
proc tank {f amplitude amp_ok} {
    global pi
    set time {}
    set vd {}
    set cm {}
    set ok {}
    for {set k 0} {$k <= 12000} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend time $t
        lappend vd [expr {$amplitude * sin(2 * $pi * $f * $t)}]
        lappend cm 0.7
        lappend ok $amp_ok
    }
    dict create time $time vd $vd amp_ok $ok cm $cm
}

# Square waves of 100 ps edges on a 10 ps grid, rising at each time of edges
# and high for half of 20 ns.
proc square {time edges} {
    set values {}
    set i 0
    foreach t $time {
        while {$i + 1 < [llength $edges] && [lindex $edges [expr {$i + 1}]] <= $t} {
            incr i
        }
        set rise [lindex $edges $i]
        set v 0.0
        if {$t >= $rise && $t < $rise + 10e-9} {
            set v [expr {min(1.8, 1.8 * ($t - $rise) / 100e-12)}]
        } elseif {$t >= $rise + 10e-9 && $t < $rise + 10.1e-9} {
            set v [expr {1.8 * (1 - ($t - $rise - 10e-9) / 100e-12)}]
        }
        lappend values $v
    }
    return $values
}

# Reference edges from 10 ns every 20 ns, 2 ns late from 200 ns on; the
# divider at offset from the reference's first phase throughout, so that it
# does not follow the step. The run ends at 400 ns.
proc lock_wave {offset} {
    set time {}
    for {set k 0} {$k <= 40000} {incr k} {
        lappend time [expr {$k * 10e-12}]
    }
    set reference {}
    set divider {}
    for {set k 0} {$k < 20} {incr k} {
        set rise [expr {10e-9 + $k * 20e-9}]
        lappend divider [expr {$rise + $offset}]
        if {$rise >= 200e-9} {
            set rise [expr {$rise + 2e-9}]
        }
        lappend reference $rise
    }
    dict create time $time ref [square $time $reference] div [square $time $divider]
}

# Rising edges of a reference PWL in ns: after the first point, each edge
# is four points (rise, top, fall, bottom).
proc rises {pwl} {
    regexp {^pwl\((.*)\)$} $pwl -> body
    set edges {}
    foreach {rise low top high fall high2 bottom low2} [lrange $body 2 end] {
        lappend edges [format %.4f [expr {$rise * 1e9}]]
    }
    return $edges
}

# OSCILLATION

test oscillation-1.1 {a 1 GHz tank of 300 mV reads its frequency, peak, detector and level} -body {
    lassign [loopdeck::oscillation [tank 1e9 0.3 1.8] 20e-9] frequency peak ok level
    list [format %.5f [expr {$frequency / 1e9}]] [format %.3f $peak] $ok [format %.2f $level]
} -result {1.00000 0.300 1 0.70}

test oscillation-1.2 {twice the frequency reads twice} -body {
    lindex [loopdeck::oscillation [tank 2e9 0.3 1.8] 20e-9] 0
} -match within -result {2e9 2e5}

test oscillation-1.3 {a tank under 50 mV reads no frequency, and a low detector fails} -body {
    lrange [loopdeck::oscillation [tank 1e9 0.02 0.0] 20e-9] 0 2
} -match glob -result {0.0 0.02* 0}

test oscillation-1.4 {a wave with no differential voltage fails} -body {
    set wave [tank 1e9 0.3 1.8]
    dict unset wave vd
    loopdeck::oscillation $wave 20e-9
} -returnCodes error -match glob -result {*vd*}

test oscillation-1.5 {a garbled sample fails} -body {
    set wave [tank 1e9 0.3 1.8]
    dict set wave vd [lreplace [dict get $wave vd] 100 100 x]
    loopdeck::oscillation $wave 20e-9
} -returnCodes error -match glob -result {*}

# TUNING LINE

test tuning-1.1 {three points on 333 MHz/V meet 1 GHz at 0.9 V} -body {
    lassign [loopdeck::tuning_line {0.6 0.9e9 0.9 1.0e9 1.2 1.1e9} 1e9] slope vctrl
    list [format %.1f [expr {$slope / 1e6}]] [format %.4f $vctrl]
} -result {333.3 0.9000}

test tuning-1.2 {the points in the other order, and a higher target} -body {
    lassign [loopdeck::tuning_line {1.2 1.1e9 0.9 1.0e9 0.6 0.9e9} 1.05e9] slope vctrl
    list [format %.1f [expr {$slope / 1e6}]] [format %.4f $vctrl]
} -result {333.3 1.0500}

test tuning-1.3 {a falling curve gives a negative slope} -body {
    lindex [loopdeck::tuning_line {0.6 1.1e9 1.2 0.9e9} 1e9] 0
} -match within -result {-333.333e6 1e3}

test tuning-1.4 {one point fails} -body {
    loopdeck::tuning_line {0.9 1e9} 1e9
} -returnCodes error -match glob -result {*at least two*}

test tuning-1.5 {a garbled frequency fails} -body {
    loopdeck::tuning_line {0.6 0.9e9 0.9 abc} 1e9
} -returnCodes error -match glob -result {*}

test tuning-1.6 {points at one vctrl fail} -body {
    loopdeck::tuning_line {0.9 0.9e9 0.9 1.1e9} 1e9
} -returnCodes error -match glob -result {*share one vctrl*}

# REFERENCE

test reference-1.1 {edges every 20 ns, 2 ns late from the step on, none past stop} -body {
    rises [loopdeck::reference_pwl 5e-9 90e-9 40e-9]
} -result {5.0000 25.0000 47.0000 67.0000 87.0000}

test reference-1.2 {an edge on the step time is late} -body {
    lindex [rises [loopdeck::reference_pwl 5e-9 50e-9 25e-9]] 1
} -result 27.0000

test reference-1.3 {no step before Inf} -body {
    rises [loopdeck::reference_pwl 1e-9 50e-9 Inf]
} -result {1.0000 21.0000 41.0000}

# PHASE ERRORS

test errors-1.1 {a divider 50 ps late reads +50 ps before the step and the step after it} -body {
    set errors [loopdeck::lock_errors [lock_wave 50e-12] 200e-9]
    list [llength [dict get $errors before]] [llength [dict get $errors after]] \
        [format %.1f [expr {[lindex [dict get $errors before] end] * 1e12}]] \
        [format %.1f [expr {[lindex [dict get $errors after] 0] * 1e12}]]
} -result {10 10 50.0 -1950.0}

test errors-1.2 {a divider 50 ps early reads -50 ps} -body {
    set errors [loopdeck::lock_errors [lock_wave -50e-12] 200e-9]
    format %.1f [expr {[lindex [dict get $errors before] 0] * 1e12}]
} -result -50.0

test errors-1.3 {a later step time moves the split} -body {
    set errors [loopdeck::lock_errors [lock_wave 50e-12] 250e-9]
    list [llength [dict get $errors before]] [llength [dict get $errors after]]
} -result {12 8}

test errors-1.4 {a divider edge past the last reference cycle has no partner} -body {
    set wave [lock_wave 50e-12]
    set time [dict get $wave time]
    dict set wave ref [square $time {10e-9 30e-9 50e-9}]
    llength [dict get [loopdeck::lock_errors $wave 200e-9] errors]
} -result 3

test errors-1.5 {a wave with no divider fails} -body {
    set wave [lock_wave 50e-12]
    dict unset wave div
    loopdeck::lock_errors $wave 200e-9
} -returnCodes error -match glob -result {*div*}

# DIVIDER

test divider-1.1 {the first divider edge after 8 ns} -body {
    set wave [lock_wave 50e-12]
    dict set wave div [square [dict get $wave time] {5e-9 15e-9 35e-9}]
    format %.3f [expr {[loopdeck::first_divider_edge $wave 80e-9] * 1e9}]
} -result 15.050

test divider-1.2 {a divider with no edge after 8 ns fails} -body {
    set wave [lock_wave 50e-12]
    dict set wave div [square [dict get $wave time] {5e-9}]
    dict set wave div [lmap v [dict get $wave div] {expr {0.0}}]
    loopdeck::first_divider_edge $wave 80e-9
} -returnCodes error -match glob -result {*no edge in the first 80 ns*}

# INITIAL CONDITIONS

test ic-1.1 {the divider and the filter start from .ic, the tank from its kick} -body {
    set loopdeck::kick_cm 0.5
    set nodes [loopdeck::ic_nodes 0.85]
    list [lsearch -inline $nodes v(vctrl)=*] [lsearch -inline $nodes v(xpll.xlpf.nc1)=*] \
        [lsearch -inline $nodes v(xpll.outp)=*] [lsearch -inline $nodes v(xpll.outn)=*] \
        [lsearch -inline $nodes v(xpll.xdiv5.x0)=*] [lsearch -inline $nodes v(xpll.xdiv5.q0)=*] \
        [llength $nodes]
} -result {v(vctrl)=0.85 v(xpll.xlpf.nc1)=0.85 v(xpll.outp)=0.55 v(xpll.outn)=0.45 v(xpll.xdiv5.x0)=1.8 v(xpll.xdiv5.q0)=0.0 15}

cleanupTests
