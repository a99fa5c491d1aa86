# Shared procedures for the ngspice benches
#
# A bench script runs inside a signoff run folder ($SIGNOFF_DIR) and writes
# plain ngspice decks there. Every deck includes the corner's model header and
# the cell netlist that signoff hands over, never the kit's own .lib.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable dir ""
    variable header ""
    variable netlist ""
    variable cpu 0.0
    variable started [clock milliseconds]
}

# ENVIRONMENT

proc bench::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: environment variable $name is not set (run the bench through signoff sim)"
    }
    return $::env($name)
}

proc bench::setup {} {
    variable dir
    variable header
    variable netlist
    set dir [need_env SIGNOFF_DIR]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    foreach path [list $dir $header $netlist] {
        if {![file exists $path]} {
            error "bench: $path does not exist"
        }
    }

    # One thread a run, as signoff itself sets it. Unlike signoff's own
    # set-up, the model parameter check stays on, because a device on a kit
    # bin that fails it simulates with nonsense parameters.
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=15"
    puts $handle "set ngbehavior=hsa"
    close $handle
}

proc bench::corner {} {
    return [need_env SIGNOFF_CORNER]
}

proc bench::vdd {} {
    return [need_env SIGNOFF_VDD]
}

proc bench::temperature {} {
    return [need_env SIGNOFF_TEMP]
}

proc bench::path {args} {
    variable root
    return [file join $root {*}$args]
}

# DECKS

# Lines that include the models and the cells; the block decks above the cells
# are named relative to the project.
proc bench::includes {args} {
    variable header
    variable netlist
    set lines [list ".include $header" ".include $netlist"]
    foreach block $args {
        lappend lines ".include [path $block]"
    }
    return [join $lines \n]
}

# Kit inverters that carry static codes and clocks into the IP. The subcircuit
# is copied out of the kit's cell netlist into the run folder at run time.
proc bench::kit_cells {names} {
    variable dir
    set source [file join [need_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open $source]
    set text [read $handle]
    close $handle

    set out [file join $dir kit_cells.spice]
    set handle [open $out w]
    foreach name $names {
        set full sky130_fd_sc_hd__$name
        set start [string first ".subckt $full " $text]
        if {$start < 0} {
            close $handle
            error "bench: kit cell $full not found in $source"
        }
        set stop [string first ".ends" $text $start]
        puts $handle [string range $text $start [expr {$stop + 4}]]
    }
    close $handle
    return ".include $out"
}

proc bench::write_deck {name text} {
    variable dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# RUNNING NGSPICE

# Runs one deck in batch mode and returns its output. Any ngspice error, a
# non-zero exit or a failed measure that the caller did not expect stops the
# bench, so that signoff sees a failed run rather than a stale value.
proc bench::ngspice {name text {may_fail {}}} {
    variable dir
    set deck [write_deck $name $text]
    set log [file join $dir $name.log]
    # Run inside the run folder, so that ngspice reads its .spiceinit there
    # and files that a deck writes land beside it.
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr /usr/bin/time -f "@cpu %U %S" ngspice -b $deck >& $log} message]
    cd $here
    return [check_run $deck $log $status $message $may_fail]
}

# Runs several decks side by side, one ngspice process each, and returns their
# outputs in order. Each run is checked as bench::ngspice checks one.
proc bench::ngspice_all {jobs} {
    variable dir
    set runs {}
    set here [pwd]
    cd $dir
    foreach {name text} $jobs {
        set deck [write_deck $name $text]
        set log [file join $dir $name.log]
        # A pipe opened for writing with its output sent to the log, so that
        # the processes run together and close waits for each.
        set channel [open "|/usr/bin/time -f {@cpu %U %S} ngspice -b $deck >& $log" w]
        lappend runs [list $deck $log $channel]
    }
    cd $here
    set outputs {}
    set failure {}
    foreach run $runs {
        lassign $run deck log channel
        set status [catch {close $channel} message]
        if {[catch {check_run $deck $log $status $message {}} output]} {
            if {$failure eq {}} {
                set failure $output
            }
            continue
        }
        lappend outputs $output
    }
    if {$failure ne {}} {
        error $failure
    }
    return $outputs
}

proc bench::check_run {deck log status message may_fail} {
    variable cpu
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "bench: ngspice failed on $deck: $message (log $log)"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]
            || [regexp {Timestep too small|singular matrix|doAnalyses: |non-existent node} $line]} {
            error "bench: ngspice reported '$line' in $log"
        }
        if {[regexp {^\s*(\S+)\s+failed!?} $line -> measure] || [regexp {meas.*\s(\S+) failed} $line -> measure]} {
            if {$measure ni $may_fail} {
                error "bench: measure $measure failed in $log"
            }
        }
    }
    if {![regexp -line {^@cpu ([0-9.]+) ([0-9.]+)$} $output -> user system]} {
        error "bench: no CPU time for $deck in $log"
    }
    set cpu [expr {$cpu + $user + $system}]
    return $output
}

# Figures that a deck echoes as "@fig NAME VALUE".
proc bench::figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^@fig\s+(\S+)\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "bench: figure $name is not a number: '$value'"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc bench::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "bench: the deck printed no figure $name"
    }
    return [dict get $figures $name]
}

# Reads a wrdata file into a dict of columns: time and each vector, in order.
proc bench::read_wrdata {path names} {
    if {![file exists $path]} {
        error "bench: waveform file $path is missing"
    }
    set handle [open $path]
    set time {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $count} {
            close $handle
            error "bench: $path has a line with [llength $fields] fields, expected [expr {2 * $count}]"
        }
        lappend time [lindex $fields 0]
        for {set i 0} {$i < $count} {incr i} {
            lappend column($i) [lindex $fields [expr {2 * $i + 1}]]
        }
    }
    close $handle
    if {[llength $time] == 0} {
        error "bench: waveform file $path holds no data"
    }
    set result [dict create time $time]
    for {set i 0} {$i < $count} {incr i} {
        dict set result [lindex $names $i] $column($i)
    }
    return $result
}

# REPORTING

proc bench::report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

# Wall time since the bench started, s
proc bench::elapsed {} {
    variable started
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc bench::report_cpu {prefix} {
    variable cpu
    report ${prefix}_cpu_s $cpu %.1f
    report ${prefix}_wall_s [elapsed] %.1f
}
