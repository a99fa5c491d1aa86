# One ngspice process kept open in pipe mode, so that a bench can decide
# its next point from the last one while the kit's models load once.

namespace eval session {
    variable channel ""
    variable log ""
    variable name ""
    variable marker "@session-done"
}

# Lines that void a run. A transient stopped by a breakpoint reports a
# requested pause, which is not an error.
proc session::check_line {line {paused 0}} {
    if {[regexp {pause requested|simulation interrupted} $line]} {
        return
    }
    # ngspice names the pause after the last message of the operating
    # point's gmin stepping, which had succeeded.
    if {$paused && [regexp {^doAnalyses: } $line]} {
        return
    }
    if {[regexp -nocase {^\s*(error|fatal)} $line]
        || [regexp {Timestep too small|singular matrix|doAnalyses: |non-existent node|no such command|is not available|[Cc]an't find|[Uu]nknown (command|vector)} $line]
        || [regexp {^\s*(\S+)\s+failed!?\s*$} $line]
        || [regexp {meas.*\s(\S+) failed} $line]} {
        error "session: ngspice reported '$line' (log $session::log)"
    }
}

proc session::start {run_name deck_text} {
    variable channel
    variable log
    variable name
    if {$channel ne ""} {
        error "session: $name is still open"
    }
    set name $run_name
    set deck [bench::write_deck $name $deck_text]
    set log [file join $bench::dir $name.log]
    set here [pwd]
    cd $bench::dir
    set status [catch {open "|/usr/bin/time -f {@cpu %U %S} ngspice -p [list $deck] 2>@1" r+} handle]
    cd $here
    if {$status} {
        error "session: ngspice did not start: $handle"
    }
    set channel $handle
    fconfigure $channel -buffering line -translation lf
    set handle [open $log w]
    close $handle
    return [command "echo @session-open"]
}

# Sends one command and returns what ngspice printed for it. The marker
# echoed after each command tells where its output ends.
proc session::command {text} {
    variable channel
    variable log
    variable marker
    if {$channel eq ""} {
        error "session: no ngspice session is open"
    }
    if {[string first \n $text] >= 0} {
        error "session: one command a call, got '$text'"
    }
    append_log "> $text"
    puts $channel $text
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            set lines [join $lines \n]
            append_log "$lines\n(end of output)"
            close_quietly
            error "session: ngspice ended during '$text' (log $log)"
        }
        if {$line eq $marker} {
            break
        }
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        lappend lines $line
    }
    set output [join $lines \n]
    append_log $output
    set paused [expr {[regexp {condition met: stop} $output] && [regexp {simulation interrupted} $output]}]
    foreach line $lines {
        check_line $line $paused
    }
    return $output
}

proc session::append_log {text} {
    variable log
    set handle [open $log a]
    puts $handle $text
    close $handle
}

proc session::close_quietly {} {
    variable channel
    catch {close $channel}
    set channel ""
}

# Ends the session and adds its CPU time to the bench's own.
proc session::finish {} {
    variable channel
    variable log
    if {$channel eq ""} {
        error "session: no ngspice session is open"
    }
    puts $channel quit
    flush $channel
    set rest [read $channel]
    append_log $rest
    set status [catch {close $channel} message]
    set channel ""
    if {$status && ![regexp {^@cpu } $message]} {
        error "session: ngspice exited with an error: $message (log $log)"
    }
    if {![regexp -line {^@cpu ([0-9.]+) ([0-9.]+)$} "$rest\n$message" -> user system]} {
        error "session: no CPU time at the end of the session (log $log)"
    }
    set bench::cpu [expr {$bench::cpu + $user + $system}]
    return [expr {$user + $system}]
}

# Value of a scalar vector or expression, as ngspice prints it.
proc session::value {expression} {
    set output [command "print $expression"]
    if {![regexp {=\s*(\S+)\s*$} [string trim $output] -> value]
        || ![string is double -strict $value]} {
        error "session: no value for '$expression' in '$output'"
    }
    return $value
}
