namespace eval bandstable {}

# READING THE LOG

proc bandstable::read_log {path} {
    if {![file exists $path]} {
        error "bands_table: no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set log [dict create points [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(vmid_v|start_amp_code) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "bands_table: $path line $number: $name is '$value', not a number"
            }
            dict set log $name $value
            continue
        }
        if {![string match "bands: point *" $line]} {
            continue
        }
        set pattern {^bands: point band (\d+) code (\d+) vctrl (\S+) f_ghz (\S+) swing_mv (\S+) amp_ok ([01]) decided ([01]) settled ([01])\s*$}
        if {![regexp $pattern $line -> band code vctrl ghz mv ok decided settled]} {
            error "bands_table: $path line $number: cannot read '$line'"
        }
        foreach value [list $vctrl $ghz $mv] {
            if {![string is double -strict $value] || $value < 0} {
                error "bands_table: $path line $number: '$value' is not a number of zero or more"
            }
        }
        if {$band > 15 || $code > 15} {
            error "bands_table: $path line $number: band $band or code $code is out of range"
        }
        set key [list $band $code $vctrl]
        if {[dict exists $log points $key]} {
            error "bands_table: $path line $number: band $band code $code at $vctrl V given twice"
        }
        dict set log points $key [dict create ghz $ghz mv $mv ok $ok decided $decided settled $settled]
    }
    foreach name {vmid_v start_amp_code} {
        if {![dict exists $log $name]} {
            error "bands_table: $path has no $name line"
        }
    }
    if {[dict size [dict get $log points]] == 0} {
        error "bands_table: $path has no 'bands: point' line"
    }
    return $log
}

# TABLE

proc bandstable::point {log band code vctrl} {
    dict for {key point} [dict get $log points] {
        lassign $key b c v
        if {$b == $band && $c == $code && abs($v - $vctrl) < 1e-6} {
            return $point
        }
    }
    return ""
}

# The vctrl of the band table, printed to four digits as vmid_v
proc bandstable::vmid {log reference} {
    set best ""
    dict for {key point} [dict get $log points] {
        lassign $key band code vctrl
        if {$code == $reference && ($best eq "" || abs($vctrl - [dict get $log vmid_v]) < abs($best - [dict get $log vmid_v]))} {
            set best $vctrl
        }
    }
    if {$best eq "" || abs($best - [dict get $log vmid_v]) > 1e-3} {
        error "bands_table: no point at code $reference lies at vmid_v [dict get $log vmid_v]"
    }
    return $best
}

# The band among those given that lies nearest, the lower one on a tie
proc bandstable::nearest {band bands} {
    set best ""
    foreach other $bands {
        if {$best eq "" || abs($other - $band) < abs($best - $band)} {
            set best $other
        }
    }
    return $best
}

# Threshold that puts the fewest settled points on the wrong side of amp_ok,
# midway between the two swings around it. Only points whose amp_ok the bench
# read at a settled decision count, since a point run for its count alone
# stops before the detector has decided. Returns the threshold, the count
# of points that disagree with it, and whether it lies between passing and
# failing points or only above or below all of them.
proc bandstable::threshold {log} {
    set points {}
    dict for {key point} [dict get $log points] {
        if {[dict get $point settled] && [dict get $point decided] && [dict get $point ghz] > 0} {
            lappend points [list [dict get $point mv] [dict get $point ok]]
        }
    }
    set points [lsort -real -index 0 $points]
    set high 0
    set low 0
    foreach point $points {
        if {[lindex $point 1]} {
            incr high
        } else {
            incr low
        }
    }
    if {[llength $points] == 0} {
        error "bands_table: no settled point with a decided amp_ok gives the threshold"
    }

    # With amp_ok the same at every point only a bound is known. The table
    # takes 1 mV beyond the last swing, so the model's trim ends as the bench's.
    if {$high == 0} {
        return [list [expr {[lindex $points end 0] + 1.0}] 0 above]
    }
    if {$low == 0} {
        return [list [expr {max(0.0, [lindex $points 0 0] - 1.0)}] 0 below]
    }

    # Threshold just above point k: the points up to k read low
    set best ""
    set wrong $high
    set below_ok 0
    set below_low 0
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] mv ok
        if {$ok} {
            incr below_ok
        } else {
            incr below_low
        }
        set next [lindex $points [expr {$k + 1}] 0]
        if {$next == $mv} {
            continue
        }
        set errors [expr {$below_ok + $low - $below_low}]
        if {$best eq "" || $errors < $wrong} {
            set wrong $errors
            set best [expr {($mv + $next) / 2.0}]
        }
    }
    return [list $best $wrong between]
}

proc bandstable::bands {list} {
    if {[llength $list] == 1} {
        return "band $list"
    }
    return "bands [join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

proc bandstable::wrap {text} {
    set lines {}
    set line "#"
    foreach word $text {
        if {[string length "$line $word"] > 88} {
            lappend lines $line
            set line "#"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

proc bandstable::make {log corner run} {
    set reference [expr {int([dict get $log start_amp_code])}]
    set vmid [vmid $log $reference]

    # Every band at vmid and the start-up code
    for {set band 0} {$band < 16} {incr band} {
        set point [point $log $band $reference $vmid]
        if {$point eq "" || !([dict get $point ghz] > 0)} {
            error "bands_table: band $band has no oscillating point at code $reference and vctrl $vmid V"
        }
        set centre($band) [dict get $point ghz]
    }

    # Tuning shape of each band at the code with most vctrl points, and the
    # frequency and swing at every code run at vmid
    set tuned {}
    set trimmed {}
    for {set band 0} {$band < 16} {incr band} {
        set counts [dict create]
        set codes [dict create]
        dict for {key point} [dict get $log points] {
            lassign $key b code vctrl
            if {$b != $band || !([dict get $point ghz] > 0) || ![dict get $point settled]} continue
            if {abs($vctrl - $vmid) < 1e-6} {
                dict set codes $code $point
            } else {
                dict incr counts $code
            }
        }
        set best ""
        dict for {code count} $counts {
            if {[dict exists $codes $code] && ($best eq "" || $count > [dict get $counts $best])} {
                set best $code
            }
        }
        if {$best ne ""} {
            set middle [dict get $codes $best ghz]
            set shape [list $vmid 1.0]
            dict for {key point} [dict get $log points] {
                lassign $key b code vctrl
                if {$b == $band && $code == $best && abs($vctrl - $vmid) >= 1e-6 && [dict get $point ghz] > 0 && [dict get $point settled]} {
                    lappend shape $vctrl [expr {[dict get $point ghz] / $middle}]
                }
            }
            set shape [concat {*}[lsort -real -index 0 [lmap {x y} $shape {list $x $y}]]]
            set shapes($band) $shape
            lappend tuned $band
        }
        dict set codes $reference [point $log $band $reference $vmid]
        set measured($band) $codes
        if {[dict size $codes] > 1} {
            lappend trimmed $band
        }
    }
    if {[llength $tuned] == 0} {
        error "bands_table: no band was run at more than one vctrl"
    }
    if {[llength $trimmed] == 0} {
        error "bands_table: no band was run at more than one amplitude code"
    }

    lassign [threshold $log] threshold wrong where
    set unsettled 0
    dict for {key point} [dict get $log points] {
        if {![dict get $point settled]} {
            incr unsettled
        }
    }
    set note "Generated by scripts/bands_table.tcl from a bands bench log. Tuning shapes come from\
        [bands $tuned] and amplitude codes from [bands $trimmed]. Every other band takes the nearest of\
        these, scaled to its own frequency and swing at code $reference."
    if {$unsettled == 0} {
        append note " Every point had settled."
    } else {
        append note " $unsettled points that had not settled are left out except at code $reference."
    }
    switch $where {
        between {
            append note " The threshold puts $wrong settled points on the wrong side of their amp_ok."
        }
        above {
            append note " amp_ok was low at every point, so the threshold is only known to lie above\
                the largest swing, and the table puts it 1 mV above."
        }
        below {
            append note " amp_ok was high at every point, so the threshold is only known to lie below\
                the smallest swing, and the table puts it 1 mV below."
        }
    }
    set lines [concat [wrap $note] [list \
        "source $run" "corner $corner" "vmid [format %.6g $vmid]" [format "threshold_mv %.1f" $threshold] \
        "amp_ref $reference"]]

    for {set band 0} {$band < 16} {incr band} {
        set source [nearest $band $tuned]
        set freq "freq $band"
        foreach {vctrl ratio} $shapes($source) {
            append freq [format " %.6g %.6f" $vctrl [expr {$centre($band) * $ratio}]]
        }

        set source [nearest $band $trimmed]
        set codes $measured($source)
        set own [dict get $measured($band) $reference mv]
        set scale [expr {$own / [dict get $codes $reference mv]}]
        set swing "swing $band"
        set ampfreq "ampfreq $band"
        foreach code [lsort -integer [dict keys $codes]] {
            set point [dict get $codes $code]
            append swing [format " %d %.1f" $code [expr {[dict get $point mv] * $scale}]]
            append ampfreq [format " %d %.4f" $code [expr {[dict get $point ghz] / [dict get $codes $reference ghz]}]]
        }
        lappend lines $freq $swing $ampfreq
    }
    return [join $lines \n]
}

# COMMAND LINE

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/bands_table.tcl BANDS_LOG CORNER RUN_TEXT OUT"
        exit 2
    }
    lassign $argv path corner run out
    if {[catch {bandstable::make [bandstable::read_log $path] $corner $run} text]} {
        puts stderr $text
        exit 1
    }
    set handle [open $out w]
    puts $handle $text
    close $handle
}
