#!/usr/bin/env tclsh
# Plots of a loop bench run (lock transient and band table) or of a noise
# bench run (phase noise by source).
#
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER [RUN_NAME]
# RUN_FOLDER is a loop or noise bench folder of signoff, for example
# build/signoff/arbgyr.sim.loop/spec/loop/tt, and RUN_NAME names the run in
# the noise plot's title. gnuplot draws the PNG files.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER \[RUN_NAME\]"
    exit 2
}
lassign $argv run out name
file mkdir $out
set work [file join $root build plots]
file mkdir $work

# PHASE NOISE BY SOURCE
# The noise bench's budget writes each source's closed-loop spectrum at the
# worst lock point.
set spectra [file join $run budget spectra.txt]
if {[file exists $spectra]} {
    set handle [open $spectra]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![regexp {^# worst lock point (\S+),} [lindex $lines 0] -> worst]} {
        puts stderr "plots: $spectra does not name its lock point"
        exit 1
    }
    set columns [lindex $lines 1]
    if {[lrange $columns 0 1] ne {offset_hz total} || [llength $columns] < 3} {
        puts stderr "plots: $spectra has no column header"
        exit 1
    }
    set data [file join $work spectra.dat]
    set handle [open $data w]
    set count 0
    foreach line [lrange $lines 2 end] {
        if {[llength $line] != [llength $columns]} {
            close $handle
            puts stderr "plots: $spectra has a row of [llength $line] fields, expected [llength $columns]"
            exit 1
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                close $handle
                puts stderr "plots: $spectra holds '$field' where a number belongs"
                exit 1
            }
        }
        puts $handle $line
        incr count
    }
    close $handle
    if {$count < 10} {
        puts stderr "plots: $spectra holds $count offsets"
        exit 1
    }
    set corner [file tail [file normalize $run]]
    if {$name eq ""} {
        set name "noise bench, $corner"
    }
    set colours {black #1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
    set curves {}
    set index 0
    foreach column $columns {
        incr index
        if {$index == 1} continue
        set width [expr {$column eq "total" ? 2.5 : 1.2}]
        set colour [lindex $colours [expr {($index - 2) % [llength $colours]}]]
        lappend curves "'$data' using 1:$index with lines lw $width lc rgb '$colour' title '[string map {_ { }} $column]'"
    }
    set script [file join $work noise.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 720,480 font ',10'
set output '[file join $out phase_noise_$corner.png]'
set termoption noenhanced
set title \"Phase noise by source, estimate from device noise, closed loop at $worst\\n$name\"
set logscale x
set xrange \[1e4:2.5e7\]
set format x '%.0e'
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set yrange \[-180:*\]
set grid
set key outside right
plot [join $curves {, }]"
    close $handle
    exec gnuplot $script
    puts "plots: [file join $out phase_noise_$corner.png]"
    exit 0
}

# LOCK TRANSIENT
set wave [bench::read_wrdata [file join $run lock.txt] {ref div vctrl supply}]
set time [dict get $wave time]
set vdd 1.8
set reference [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise]
set divider [measure::crossings $time [dict get $wave div] [expr {$vdd / 2}] rise]
set paired {}
foreach t $divider {
    if {$t <= [lindex $reference end] + 10e-9} {
        lappend paired $t
    }
}
set errors [measure::phase_errors $reference $paired]

set handle [open [file join $work phase.dat] w]
foreach t $reference error $errors {
    puts $handle "[expr {$t * 1e6}] [expr {$error * 1e9}]"
}
close $handle

# Every 20th sample of vctrl is plenty for the plot.
set handle [open [file join $work vctrl.dat] w]
set index 0
foreach t $time v [dict get $wave vctrl] {
    if {$index % 20 == 0} {
        puts $handle "[expr {$t * 1e6}] $v"
    }
    incr index
}
close $handle

# BAND TABLE
set handle [open [file join $run command.log]]
set log [read $handle]
close $handle
set handle [open [file join $work bands.dat] w]
set count 0
foreach {-> band frequency} [regexp -all -inline -line {^f_band(\d+)_ghz = (\S+)$} $log] {
    puts $handle "$band $frequency"
    incr count
}
close $handle
if {$count < 2} {
    puts stderr "plots: $run/command.log holds $count band frequencies"
    exit 1
}

set script [file join $work plots.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 720,480 font ',10'
set output '[file join $out lock_tt.png]'
set multiplot layout 2,1 title 'Closed loop on transistors, tt (loop bench, schematic)'
set ylabel 'vctrl (V)'
unset xlabel
plot '[file join $work vctrl.dat]' using 1:2 with lines notitle
set ylabel 'phase error (ns)'
set xlabel 'time (us)'
plot '[file join $work phase.dat]' using 1:2 with linespoints pointsize 0.4 notitle
unset multiplot
set output '[file join $out bands_tt.png]'
set title 'Every third band at vctrl = vmid, amplitude code 8, tt (loop bench, schematic)'
set xlabel 'band code'
set ylabel 'frequency (GHz)'
set grid
plot '[file join $work bands.dat]' using 1:2 with linespoints notitle"
close $handle
exec gnuplot $script
puts "plots: [file join $out lock_tt.png] [file join $out bands_tt.png]"
