namespace eval logiccheck {
    variable divide 20
    variable window 64
}

# TABLE

# Count of a 64-cycle window at vmid, before the +-1 of a real count
proc logiccheck::vmid_count {table band amp fref} {
    variable divide
    variable window
    set frequency [loopmodel::table_frequency $table $band $amp [dict get $table vmid]]
    return [expr {$window * $frequency / ($divide * $fref)}]
}

# Lowest amplitude code at or above the detector threshold, 16 for none
proc logiccheck::lowest_ok {table band} {
    set threshold [expr {[dict get $table threshold_mv] / 1e3}]
    for {set code 0} {$code < 16} {incr code} {
        if {[loopmodel::table_swing $table $band $code] >= $threshold} {
            return $code
        }
    }
    return 16
}

# Distance from the target, in counts, of a band at its own trimmed code
proc logiccheck::trimmed_distance {table band fref} {
    variable window
    set code [expr {min(15, [lowest_ok $table $band])}]
    return [expr {abs([vmid_count $table $band $code $fref] - $window)}]
}

# WAVEFORMS

proc logiccheck::codes {result time} {
    list [loopmodel::bus_at $result {band3 band2 band1 band0} $time] \
         [loopmodel::bus_at $result {amp3 amp2 amp1 amp0} $time]
}

# Last release of rst_n
proc logiccheck::reset_end {result} {
    set ends [loopmodel::edges $result rst_n 1]
    if {[llength $ends] == 0} {
        error "logiccheck: rst_n never rose"
    }
    return [lindex $ends end]
}

# Largest distance from each of the last ten reference edges (the final one
# left out) to its nearest divider edge, and the reference edges less the
# divider edges in the last microsecond before tstop.
proc logiccheck::lock_quality {result tstop} {
    set reference [loopmodel::edges $result ref 1]
    set divider [loopmodel::edges $result div 1]
    if {[llength $reference] < 11 || [llength $divider] == 0} {
        error "logiccheck: too few edges to judge lock"
    }
    set worst 0.0
    foreach edge [lrange $reference end-10 end-1] {
        set nearest Inf
        foreach other $divider {
            if {abs($other - $edge) < abs($nearest)} {
                set nearest [expr {$other - $edge}]
            }
        }
        set worst [expr {max($worst, abs($nearest))}]
    }
    set from [expr {$tstop - 1e-6}]
    set difference 0
    foreach edge $reference {
        if {$edge >= $from} { incr difference }
    }
    foreach edge $divider {
        if {$edge >= $from} { incr difference -1 }
    }
    return [list $worst $difference]
}

# Reference edges less divider edges between two times: the cycles that the
# divider lost
proc logiccheck::net_slip {result from to} {
    set slip 0
    foreach edge [loopmodel::edges $result ref 1] {
        if {$edge >= $from && $edge < $to} { incr slip }
    }
    foreach edge [loopmodel::edges $result div 1] {
        if {$edge >= $from && $edge < $to} { incr slip -1 }
    }
    return $slip
}

# LISTED MISSES

# The listed misses of a file with one Tcl list a line: the case, the exact
# text of the one check expected to fail, and the reason. Blank lines and
# lines starting with # are skipped.
proc logiccheck::read_misses {path} {
    if {[catch {open $path} handle]} {
        error "logiccheck: no list of misses: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle

    set misses {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "logiccheck: $path line $number is not a case, a check and a reason: $line"
        }
        lassign $line case check reason
        foreach field [list $case $check $reason] {
            if {[string trim $field] eq ""} {
                error "logiccheck: $path line $number has an empty field: $line"
            }
        }
        foreach miss $misses {
            if {[dict get $miss case] eq $case} {
                error "logiccheck: $path line $number lists case $case a second time"
            }
        }
        lappend misses [dict create case $case check $check reason $reason line $number]
    }
    return $misses
}

# A case's failed checks split into those that count and the listed one, and
# the listed check if it did not fail
proc logiccheck::sort_failures {misses case messages} {
    set listed {}
    foreach miss $misses {
        if {[dict get $miss case] eq $case} {
            set listed [dict get $miss check]
        }
    }
    set counted {}
    set matched {}
    foreach message $messages {
        if {$listed ne "" && $message eq $listed && $matched eq ""} {
            set matched $message
        } else {
            lappend counted $message
        }
    }
    set passed [expr {$listed ne "" && $matched eq "" ? $listed : ""}]
    return [dict create counted $counted listed $matched passed $passed]
}

# Listed cases that the bench did not run
proc logiccheck::unknown_cases {misses cases} {
    set unknown {}
    foreach miss $misses {
        if {[dict get $miss case] ni $cases} {
            lappend unknown [dict get $miss case]
        }
    }
    return $unknown
}
