set out [lindex $argv 0]
set corners [lrange $argv 1 end]
if {$out eq "" || [llength $corners] == 0} {
    puts stderr "usage: tclsh scripts/loop_transistors.tcl FOLDER CORNER..."
    exit 2
}

# Figures of the settling run, in the order of the summary
set names {phase_error_ps prestep_error_ps step_ns settle_ns agreement_pct power_mw
    loop_transistors_cpu_s preset_band preset_amp preset_vctrl_v divider_cycles_min divider_cycles_max}
set lock_limit 100.0            ;# ps, the lock row's limit

proc read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}

# SUMMARY
# A corner whose run stopped shows its exit status and the last lines of
# its bench's output; a missing figure reads "missing", never zero.
set lines [list "loop_transistors: whole loop on transistors (schematic), commit $commit"]
set failures 0
foreach corner $corners {
    set status [string trim [read_text [file join $out $corner.status]]]
    set figures [dict create]
    set command [read_text [file join $out $corner spec loop_transistors $corner command.log]]
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $command] {
        dict set figures $name $value
    }
    set cpu missing
    if {[regexp -line {^@cpu (\S+) (\S+)$} [read_text [file join $out $corner.time]] -> user system]} {
        set cpu [format %.0f [expr {$user + $system}]]
    }
    set fields [list "$corner:" "exit=[expr {$status eq "" ? "missing" : $status}]"]
    foreach name $names {
        lappend fields "$name=[expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}]"
    }
    lappend fields "run_cpu_s=$cpu"
    set locked no
    if {[dict exists $figures phase_error_ps] && [dict get $figures phase_error_ps] <= $lock_limit
            && [dict exists $figures divider_cycles_min] && [dict get $figures divider_cycles_min] == 20
            && [dict exists $figures divider_cycles_max] && [dict get $figures divider_cycles_max] == 20} {
        set locked yes
    }
    lappend fields "locked=$locked"
    lappend lines [join $fields { }]
    if {$status ne "0" || $locked ne "yes"} {
        incr failures
        foreach {label path} [list bench [file join $out $corner spec loop_transistors $corner command.log] \
                run [file join $out $corner.log]] {
            set tail [lrange [split [string trim [read_text $path]] \n] end-5 end]
            lappend lines "  $corner $label output: [join $tail { | }]"
        }
    }
}
set handle [open [file join $out summary.txt] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
puts "loop_transistors: [expr {[llength $corners] - $failures}] of [llength $corners] corners ran and locked; summary in [file join $out summary.txt]"
