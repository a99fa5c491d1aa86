#!/usr/bin/env tclsh
# Netlists each xschem leaf cell into build/cells/NAME.spice.
#
# Usage: tclsh scripts/netlist.tcl [CELL ...]   (default: every cells/*.sch)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build cells]
file mkdir $out

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
    puts stderr "netlist: PDK_ROOT does not hold sky130A"
    exit 1
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

# xschem fails now and then when HOME has no .xschem folder.
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

if {[llength $argv]} {
    set cells $argv
} else {
    set cells {}
    foreach path [lsort [glob -nocomplain [file join $root cells *.sch]]] {
        lappend cells [file rootname [file tail $path]]
    }
}
if {![llength $cells]} {
    puts stderr "netlist: no cells to netlist"
    exit 1
}

set failed 0
foreach cell $cells {
    set schematic [file join $root cells $cell.sch]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    if {![file exists $schematic]} {
        puts stderr "netlist: $schematic is missing"
        incr failed
        continue
    }
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $out -N $cell.spice $schematic 2>@1} message]} {
        puts stderr "netlist: xschem failed on $cell: $message"
        incr failed
        continue
    }
    if {![file exists $netlist]} {
        puts stderr "netlist: xschem wrote no netlist for $cell"
        incr failed
        continue
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $netlist has no .subckt $cell"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed > 0}]
