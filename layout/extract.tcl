set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set work [file join $out extract]
file delete -force $work
file mkdir $work
cd $work

# FLAT COPY
# Fingers merge only where they meet in one cell, so the core is flattened
# before extraction.
gds readonly false
gds read [file join $out vco_core.gds]
load vco_core
select top cell
flatten vco_core_flat
load vco_core_flat
cellname delete vco_core
cellname rename vco_core_flat vco_core

# EXTRACTION
# Capacitance only, every wire capacitor kept; parallel fingers of one
# model, length and four nets become one device with the summed width.
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge none
ext2spice -o fingers.spice
ext2spice merge aggressive
ext2spice -o merged.spice

# JUNCTIONS AND FINGERS
# A merged device carries one finger's drain and source area and perimeter
# times M, which misstates the junctions of a node shared by several devices
# (outp by 8 % in the first cut). Each merged device gets the sums of its own
# fingers instead, and is written as the schematic writes it, total width with
# nf fingers.
proc devices {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set list {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} \
                $line -> d g s b model rest]} {
            set values [dict create m 1]
            foreach {key value} [regsub -all {=} $rest " "] {dict set values [string tolower $key] $value}
            lappend list [list $line $d $g $s $b $model $values]
        }
    }
    return [list $text $list]
}

# ext2spice writes a large value with a SPICE suffix (1.29936k)
proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $suffix]]
    return [expr {$value * $scale}]
}

proc group {d g s b model values} {
    return [list $model [dict get $values l] $g $b [lsort [list $d $s]]]
}

lassign [devices fingers.spice] - fingers
set groups [dict create]
foreach device $fingers {
    lassign $device - d g s b model values
    set key [group $d $g $s $b $model $values]
    foreach {name field} [list width w $d,area ad $d,perimeter pd $s,area as $s,perimeter ps] {
        set value [number [dict get $values $field]]
        set old [expr {[dict exists $groups $key $name] ? [dict get $groups $key $name] : 0.0}]
        dict set groups $key $name [expr {$old + $value}]
    }
}

lassign [devices merged.spice] text merged
foreach device $merged {
    lassign $device line d g s b model values
    set key [group $d $g $s $b $model $values]
    if {![dict exists $groups $key]} {error "merged device without fingers: $line"}
    set m [expr {int([number [dict get $values m]])}]
    set sums [dict get $groups $key]
    set share [expr {$d eq $s ? 2.0 : 1.0}]
    set fixed [dict create w [dict get $sums width] \
        ad [expr {[dict get $sums $d,area] / $share}] pd [expr {[dict get $sums $d,perimeter] / $share}] \
        as [expr {[dict get $sums $s,area] / $share}] ps [expr {[dict get $sums $s,perimeter] / $share}]]
    set new $line
    dict for {name value} $fixed {
        regsub "\\m$name=\\S+" $new "$name=[format %.6g $value]" new
    }
    regsub {\s+M=\S+} $new "" new
    append new " nf=$m"
    set text [string map [list $line $new] $text]
}
set file [open [file join $out vco_core.merged.spice] w]
puts -nonewline $file $text
close $file
quit -noprompt
