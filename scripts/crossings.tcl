set config crossings/arbgyr_crossings.toml
set benches {pfd pump bias peakdet dividers spur}
set corners {ss_cold ff_hot ss_rc_low ff_rc_high}
set parallel 2
set out build/crossings

file mkdir $out
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}

# RUNS
# Two signoff sim runs at a time, each in its own folder. A run that fails
# is recorded and the rest go on.
set running 0
set results [dict create]

proc start {} {
    global queue running config out
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job bench corner
    set folder [file join $out ${bench}_$corner]
    file delete -force $folder
    set log [open [file join $out ${bench}_$corner.log] w]
    set pipe [open "|signoff sim $config $bench --corner $corner --out $folder 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $log $bench $corner]
    incr running
    puts "crossings: started $bench at $corner"
}

proc finish {pipe log bench corner} {
    global running results queue parallel
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [expr {[catch {close $pipe}] ? "failed" : "ran"}]
    close $log
    dict set results [list $bench $corner] $status
    incr running -1
    puts "crossings: $bench at $corner $status"
    if {[llength $queue]} {
        start
    }
    if {$running == 0} {
        set ::done 1
    }
}

while {$running < $parallel && [llength $queue]} {
    start
}
vwait done

# SUMMARY
# The figures that each bench printed, with the run's status. A run that
# stopped before its figures shows the last lines of its log instead.
set handle [open [file join $out summary.txt] w]
set failures 0
foreach bench $benches {
    foreach corner $corners {
        set status [dict get $results [list $bench $corner]]
        set command [file join $out ${bench}_$corner spec $bench $corner command.log]
        set figures {}
        if {[file exists $command]} {
            set text [read [set file [open $command]]]
            close $file
            foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
                lappend figures "$name=$value"
            }
        }
        if {$status ne "ran"} {
            incr failures
            set text [read [set file [open [file join $out ${bench}_$corner.log]]]]
            close $file
            lappend figures "log: [join [lrange [split [string trim $text] \n] end-3 end] { | }]"
        }
        puts $handle "$bench $corner $status [join $figures { }]"
    }
}
close $handle
puts "crossings: [expr {[dict size $results] - $failures}] runs ran, $failures failed; figures in [file join $out summary.txt]"
