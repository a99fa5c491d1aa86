namespace eval cornerfit {
    variable divide 20
    variable references {47.5e6 50e6 52.5e6}
    variable window 64

    # SETTINGS
    variable table_run 20e-9        ;# vmid table, frequency only
    variable tune_run 25e-9
    variable amp_run 40e-9          ;# the swing settles more slowly at low codes
    variable tune_offsets {-0.4 -0.2 0.2 0.4}
    variable rounds 4

    variable start_code ""
    variable icp_code ""
    variable vmid ""
    variable threshold ""
    variable start_table {}
    variable measured {}
}

proc cornerfit::nearest {frequencies target} {
    set best ""
    dict for {band frequency} $frequencies {
        if {$best eq "" || abs($frequency - $target) < abs([dict get $frequencies $best] - $target)} {
            set best $band
        }
    }
    return $best
}

# Bands that calibration can keep for a target in 0.95 to 1.05 GHz, one
# count either side
proc cornerfit::candidates {frequencies} {
    variable window
    set low [expr {0.95e9 * (1 - 1.0 / $window)}]
    set high [expr {1.05e9 * (1 + 1.0 / $window)}]
    set result {}
    for {set k 0} {$k <= 200} {incr k} {
        set target [expr {$low + $k / 200.0 * ($high - $low)}]
        set band [nearest $frequencies $target]
        if {$band ni $result} {
            lappend result $band
        }
    }
    return [lsort -integer $result]
}

proc cornerfit::start_frequencies {} {
    variable start_table
    set result [dict create]
    dict for {band point} $start_table {
        dict set result $band [dict get $point frequency]
    }
    return $result
}

# VMID TABLE
# Every band at vmid and the search's start code
proc cornerfit::vmid_table {} {
    variable start_code
    variable vmid
    variable table_run
    variable start_table
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        lappend points [dict create band $band amp $start_code vc $vmid]
    }
    set start_table [dict create]
    set band 0
    foreach point [noise::sweep table $points $table_run] {
        if {[dict get $point frequency] <= 0} {
            error "cornerfit: band $band does not oscillate at vmid and amplitude code $start_code"
        }
        dict set start_table $band $point
        incr band
    }
}

# TUNING AND AMPLITUDE
# Tuning over vmid +- 0.4 V at the start code, and the codes that the trim's
# binary search visits, which give the trimmed code itself.
proc cornerfit::measure_bands {bands} {
    variable vmid
    variable start_code
    variable tune_offsets
    variable tune_run
    variable amp_run
    variable measured
    variable threshold
    variable start_table
    set tunings [dict create]
    set codes [dict create]
    set points {}
    foreach band $bands {
        foreach offset $tune_offsets {
            lappend points [dict create band $band amp $start_code vc [expr {$vmid + $offset}]]
        }
    }
    set results [noise::sweep tune_[join $bands _] $points $tune_run]
    foreach band $bands {
        set tuning [dict create]
        foreach offset $tune_offsets {
            set results [lassign $results point]
            dict set tuning [expr {$vmid + $offset}] [dict get $point frequency]
        }
        dict set tuning $vmid [dict get $start_table $band frequency]
        dict set tunings $band $tuning
        dict set codes $band [dict create $start_code [dict get $start_table $band]]
    }

    # The bands' searches run in step, one session for each step
    set searches [fit::trim_start $bands]
    for {set round 0} {[llength [set next [fit::trim_next $searches]]]} {incr round} {
        set points {}
        foreach {band code} $next {
            lappend points [dict create band $band amp $code vc $vmid]
        }
        foreach {band code} $next point [noise::sweep amp_[join $bands _]_$round $points $amp_run] {
            dict set codes $band $code $point
            set searches [fit::trim_record $searches $band $code [dict get $point peak] $threshold]
        }
    }
    foreach band $bands {
        dict set measured $band [dict create tuning [dict get $tunings $band] \
            codes [dict get $codes $band] trimmed [fit::trimmed $searches $band]]
    }
}

# BAND TABLE
# Measured bands carry their own curves. Any other band takes the curves of
# the nearest measured band, scaled to its own vmid frequency and swing.
proc cornerfit::nearest_measured {band} {
    variable measured
    set best ""
    foreach other [dict keys $measured] {
        if {$best eq "" || abs($other - $band) < abs($best - $band)} {
            set best $other
        }
    }
    return $best
}

proc cornerfit::curve_text {points} {
    set text {}
    foreach {x y} $points {
        lappend text [format %.6g $x] [format %.6g $y]
    }
    return [join $text { }]
}

proc cornerfit::write_table {path source} {
    variable measured
    variable start_table
    variable start_code
    variable vmid
    variable threshold
    set corner [bench::corner]
    set lines [list "source $source bench at $corner on this run's netlists; bands [join [lsort -integer [dict keys $measured]] {, }] measured, others scaled from the nearest of them" \
        "corner $corner" "vmid [format %.6g $vmid]" "threshold_mv [format %.6g [expr {$threshold * 1e3}]]" "amp_ref $start_code"]
    for {set band 0} {$band < 16} {incr band} {
        set nearest [nearest_measured $band]
        set data [dict get $measured $nearest]
        set own [dict get $start_table $band]
        set reference [dict get $start_table $nearest]
        set scale [expr {[dict get $own frequency] / [dict get $reference frequency]}]
        set swing_scale [expr {[dict get $own peak] / [dict get $reference peak]}]
        set freq {}
        foreach v [lsort -real [dict keys [dict get $data tuning]]] {
            set f [dict get $data tuning $v]
            if {$f > 0} {
                lappend freq $v [expr {$f * $scale / 1e9}]
            }
        }
        if {[llength $freq] < 4} {
            error "cornerfit: band $nearest oscillates at fewer than two tuning points"
        }
        set swing {}
        set ratio {}
        foreach code [lsort -integer [dict keys [dict get $data codes]]] {
            set point [dict get $data codes $code]
            lappend swing $code [expr {[dict get $point peak] * $swing_scale * 1e3}]
            if {[dict get $point frequency] > 0} {
                lappend ratio $code [expr {[dict get $point frequency] / [dict get $reference frequency]}]
            }
        }
        lappend lines "freq $band [curve_text $freq]" "swing $band [curve_text $swing]"
        if {[llength $ratio] >= 4} {
            lappend lines "ampfreq $band [curve_text $ratio]"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# CALIBRATION AT THE CORNER
# Block runs, the vmid table, the candidate bands with their tuning and
# trims, the band table and a case at every reference and hand-off. The
# candidates are measured again from the trimmed frequencies until no new
# band turns up. source names the bench in the table's source line.
proc cornerfit::run {source} {
    variable start_code
    variable icp_code
    variable vmid
    variable threshold
    variable start_table
    variable measured
    variable rounds
    variable divide
    variable references

    set start_code [blocks::logic_reset AMP START]
    set icp_code [blocks::logic_reset ICP CODE]

    # BLOCKS
    set filter [blocks::filter filter]
    set vmid [dict get $filter vmid]
    set pump [blocks::pump pump $icp_code $vmid]
    set sweep [dict get $pump sweep]
    set pfd [blocks::pfd pfd 50e6]

    vmid_table

    # Detector threshold at the frequency and common mode of the band nearest 1 GHz
    set point [dict get $start_table [nearest [start_frequencies] 1e9]]
    set threshold [blocks::threshold threshold [dict get $point frequency] [dict get $point cm]]

    set measured [dict create]
    set table_path [file join $bench::dir bands.table]
    set missing [candidates [start_frequencies]]
    for {set round 0} {$round < $rounds && [llength $missing]} {incr round} {
        measure_bands $missing
        write_table $table_path $source
        set table [loopmodel::read_table $table_path]
        set trimmed [dict create]
        for {set band 0} {$band < 16} {incr band} {
            set code [expr {min(15, [logiccheck::lowest_ok $table $band])}]
            dict set trimmed $band [loopmodel::table_frequency $table $band $code $vmid]
        }
        set missing {}
        foreach band [candidates $trimmed] {
            if {![dict exists $measured $band]} {
                lappend missing $band
            }
        }
    }
    if {[llength $missing]} {
        error "cornerfit: the candidate bands did not settle ([join $missing {, }] still missing)"
    }

    # Each candidate's tuning at its trimmed code
    set curves [dict create]
    foreach band [dict keys $measured] {
        set code [expr {min(15, [dict get $measured $band trimmed])}]
        set curve {}
        foreach {v ghz} [dict get $table freq $band] {
            lappend curve $v [loopmodel::table_frequency $table $band $code $v]
        }
        dict set curves $band $curve
    }
    set cases [fit::cases $curves $trimmed $sweep $filter $divide $references]
    foreach case $cases {
        if {![dict get $case reached]} {
            puts stderr "cornerfit: case [dict get $case name] on band [dict get $case band] reaches no lock point within vmid +- 0.4 V"
        }
    }
    return [dict create filter $filter vmid $vmid pump $pump sweep $sweep pfd $pfd \
        threshold $threshold start_code $start_code icp_code $icp_code \
        measured $measured table $table trimmed $trimmed cases $cases]
}

# The 50 MHz case, where the oscillator's noise is estimated
proc cornerfit::nominal {calibration} {
    foreach case [dict get $calibration cases] {
        if {[dict get $case name] eq "ref50.0"} {
            if {![dict get $case reached]} {
                error "cornerfit: the 50 MHz reference reaches no lock point"
            }
            return $case
        }
    }
    error "cornerfit: no 50 MHz case"
}

proc cornerfit::trimmed_code {calibration band} {
    return [expr {min(15, [dict get $calibration measured $band trimmed])}]
}

# Lock points of every reached case, as {name fref icp kvco}
proc cornerfit::loops {calibration} {
    set loops {}
    foreach case [dict get $calibration cases] {
        if {[dict get $case reached]} {
            lappend loops [list [dict get $case name] [dict get $case fref] [dict get $case icp] [dict get $case kvco]]
        }
    }
    return $loops
}
