#!/usr/bin/env tclsh
# Plots of a loop bench run: lock transient and band table.
#
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is a loop bench folder of signoff, for example
# build/signoff/arbgyr.sim.loop/spec/loop/tt. gnuplot draws the PNG files.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER"
    exit 2
}
lassign $argv run out
file mkdir $out
set work [file join $root build plots]
file mkdir $work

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
