set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches lib measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh model/loop_ideal.tcl OUTDIR"
    exit 2
}
set settle_threshold 100e-12 ;# the lock rows' limit on phase error

# Values of the deck's .param lines, with SPICE scale suffixes
proc deck_parameters {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $value -> number suffix]
            || ![string is double -strict $number]} {
            continue
        }
        if {$suffix ne ""} {
            set number [expr {$number * [dict get $scale [string tolower $suffix]]}]
        }
        dict set result [string tolower $name] $number
    }
    return $result
}

proc parameter {parameters name} {
    if {![dict exists $parameters $name]} {
        error "loop_ideal: the deck sets no numeric .param $name"
    }
    return [dict get $parameters $name]
}

# RUN

set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
set handle [open [file join $here loop_ideal.spice]]
set deck [read $handle]
close $handle
set parameters [deck_parameters $deck]
set tstep [parameter $parameters tstep]
set tstop [parameter $parameters tstop]
set period [expr {1.0 / [parameter $parameters fref]}]

# No kit model is needed, so ngspice runs here rather than under signoff.
# numdgt keeps wrdata's time column finer than the sub-picosecond steps.
set handle [open [file join $outdir .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ngbehavior=hsa"
puts $handle "set numdgt=15"
close $handle

cd $outdir
set bench::dir $outdir
set output [bench::ngspice loop_ideal $deck]
bench::figure [bench::figures $output] steps ;# the control block ran to its end

# EDGES AND PHASE ERROR

set waves [bench::read_wrdata [file join $outdir loop_ideal.data] {ref div vctrl}]
set times [dict get $waves time]
if {[lindex $times end] < $tstop * (1 - 1e-9)} {
    error "loop_ideal: the run stopped at [lindex $times end] s, before $tstop s"
}
set divider [measure::crossings $times [dict get $waves div] 0.5 rise]

# A reference edge in the last half period may have its divider edge beyond
# the end of the run, so it is left out.
set reference {}
foreach edge [measure::crossings $times [dict get $waves ref] 0.5 rise] {
    if {$edge < $tstop - $period / 2} {
        lappend reference $edge
    }
}
set errors [measure::phase_errors $reference $divider]

set before {}
set after {}
set after_edges {}
foreach edge $reference offset $errors {
    if {$edge < $tstep} {
        lappend before $offset
    } else {
        lappend after $offset
        lappend after_edges $edge
    }
}
if {[llength $after] == 0} {
    error "loop_ideal: no reference edge after the step"
}

# FIGURES

set prestep [measure::worst_abs [measure::last_cycles $before 10]]
set step [expr {[lindex $after 0] - [lindex $before end]}]
set final [measure::worst_abs [measure::last_cycles $errors 10]]
set index [measure::settled $after $settle_threshold]
if {$index < 0} {
    error "loop_ideal: the phase error never stays below [expr {$settle_threshold * 1e12}] ps after the step"
}
set settle [expr {[lindex $after_edges $index] - [lindex $after_edges 0]}]

bench::report prestep_error_ps [expr {$prestep * 1e12}]
bench::report step_ns [expr {$step * 1e9}]
bench::report phase_error_ps [expr {$final * 1e12}]
bench::report settle_us [expr {$settle * 1e6}]
bench::report_cpu model_loop
