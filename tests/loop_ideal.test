package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# IDEAL LOOP

# The bounds come from a continuous-time estimate of the same loop (2 ns
# step, 0.76 us to stay within 100 ps, 10 ps over the last ten cycles) and
# from the pre-step and step limits of the loop bench.
test loop-1.1 {ideal loop settles a 2 ns phase step} -setup {
    set outdir [file join /tmp arbgyr-loop-ideal-[pid]]
} -body {
    set output [exec [info nameofexecutable] [file join $root model loop_ideal.tcl] $outdir]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set result {}
    foreach {name low high} {
        prestep_error_ps 0 10
        step_ns 1.95 2.00
        settle_us 0.6 0.9
        phase_error_ps 0 30
    } {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {!([dict get $figures $name] >= $low && [dict get $figures $name] <= $high)} {
            lappend result "$name [dict get $figures $name] outside $low to $high"
        }
    }
    set result
} -cleanup {
    file delete -force $outdir
} -result {}

cleanupTests
