#!/usr/bin/env tclsh
# Estimated area of each cell from its devices, scaled by the packing of the
# drawn oscillator core.
#
# Usage: tclsh scripts/area_estimate.tcl DRAWN_AREA_UM2 [NETLIST_FOLDER]
#        (default folder build/cells, after make netlist)

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 1 || [llength $argv] > 2
        || ![string is double -strict [lindex $argv 0]] || [lindex $argv 0] <= 0} {
    puts stderr "area_estimate: give the drawn core's area in um2"
    exit 1
}
set drawn [lindex $argv 0]
set folder [file join $root build cells]
if {[llength $argv] == 2} {
    set folder [lindex $argv 1]
}

# DEVICE AREA
# A MOS finger counts its gate and a 0.29 um diffusion on each side, a MIM
# its plate and a resistor its body with 2 um of contact head at each end.
proc device_area {line} {
    set line [string tolower $line]
    set w 0.0
    set l 0.0
    set nf 1
    regexp {\mw=([0-9.e+-]+)} $line -> w
    regexp {\ml=([0-9.e+-]+)} $line -> l
    regexp {\mnf=([0-9]+)} $line -> nf
    if {[regexp {__[np]fet_} $line]} {
        return [expr {$w * ($l + 0.58 * (1.0 + 1.0 / $nf))}]
    }
    if {[regexp {__cap_mim} $line]} {
        return [expr {$w * $l}]
    }
    if {[regexp {__res_} $line]} {
        return [expr {$w * ($l + 4.0)}]
    }
    return 0.0
}

proc cell_area {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set total 0.0
    foreach line [split $text \n] {
        if {[string match -nocase x* $line]} {
            set total [expr {$total + [device_area $line]}]
        }
    }
    return $total
}

set cells [lsort [glob -nocomplain [file join $folder *.spice]]]
if {![llength $cells]} {
    puts stderr "area_estimate: no netlists in $folder (run make netlist)"
    exit 1
}
set areas [dict create]
foreach path $cells {
    dict set areas [file rootname [file tail $path]] [cell_area $path]
}
if {![dict exists $areas vco_core] || [dict get $areas vco_core] <= 0} {
    puts stderr "area_estimate: no devices found in vco_core"
    exit 1
}
set packing [expr {$drawn / [dict get $areas vco_core]}]

# REPORT
puts [format "packing of the drawn core: %.2f (drawn %.0f um2 over %.0f um2 of devices)" \
    $packing $drawn [dict get $areas vco_core]]
set sum 0.0
dict for {cell devices} $areas {
    if {$cell eq "vco_core"} {
        continue
    }
    set estimate [expr {$devices * $packing}]
    set sum [expr {$sum + $estimate}]
    puts [format "%-10s %8.0f um2 of devices  %8.0f um2 estimated" $cell $devices $estimate]
}
puts [format "undrawn cells together: %.0f um2 estimated" $sum]
