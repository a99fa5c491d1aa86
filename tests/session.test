package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib session.tcl]

# Each test opens its own session on an RC divider in a scratch folder.
set bench::dir [makeDirectory session_runs]
set rc "* rc divider\n.param r=1k\nv1 a 0 pulse(0.6 1 0.1n 10p 10p 1n 2n)\nr1 a b {r}\nr2 b 0 1k\nc1 b 0 1p\n.options noinit\n.end"

proc with_session {body} {
    global rc
    session::start rc $rc
    set status [catch {uplevel 1 $body} result options]
    if {$session::channel ne ""} {
        if {$status} {
            session::close_quietly
        } else {
            session::finish
        }
    }
    return -options $options $result
}

test session-1.1 {an operating point, then a parameter change after a reset} -body {
    with_session {
        session::command op
        set first [session::value v(b)]
        session::command "alterparam r=3k"
        session::command reset
        session::command op
        list [format %.3f $first] [format %.3f [session::value v(b)]]
    }
} -result {0.300 0.150}

test session-1.2 {a transient stopped at a breakpoint and resumed to its end} -body {
    with_session {
        session::command "stop when time > 0.5n"
        session::command "tran 1p 2n"
        set stopped [session::value {time[length(time) - 1]}]
        session::command "delete all"
        session::command resume
        list [expr {$stopped > 0.5e-9 && $stopped < 0.52e-9}] [session::value {time[length(time) - 1]}]
    }
} -result {1 2.000000e-09}

test session-1.3 {the session's CPU time is added to the bench's} -body {
    set before $bench::cpu
    session::start rc $rc
    session::command "tran 1p 2n"
    set used [session::finish]
    list [string is double -strict $used] [expr {$bench::cpu >= $before}]
} -result {1 1}

test session-2.1 {an unknown command voids the run} -body {
    with_session {
        session::command "frobnicate"
    }
} -returnCodes error -match glob -result {*no such command*}

test session-2.2 {a vector that does not exist} -body {
    with_session {
        session::command op
        session::value v(nowhere)
    }
} -returnCodes error -match glob -result {*not available*}

test session-2.3 {ngspice that ends in the middle of a command} -body {
    session::start rc $rc
    session::command quit
} -returnCodes error -match glob -result {*ngspice ended during 'quit'*}

test session-2.4 {a command sent with no session open} -body {
    session::command op
} -returnCodes error -match glob -result {*no ngspice session is open*}

test session-2.5 {two commands in one call} -body {
    with_session {
        session::command "op\nprint v(b)"
    }
} -returnCodes error -match glob -result {*one command a call*}

cleanupTests
