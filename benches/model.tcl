source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib noise.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [bench::path model loop.tcl]
source [bench::path benches lib logic_checks.tcl]

bench::setup
noise::setup
set corner [bench::corner]
set divide 20
set references {47.5e6 50e6 52.5e6}
set window 64

# SETTINGS
set table_run 20e-9             ;# vmid table, frequency only
set tune_run 25e-9
set amp_run 40e-9               ;# the swing settles more slowly at low codes
set tune_offsets {-0.4 -0.2 0.2 0.4}
set cold_stop 30e-6
set cold_step 20e-12            ;# edge error below 20 ps for the 100 ps test
set settle_limit 100e-12

set start_code [blocks::logic_reset AMP START]
set icp_code [blocks::logic_reset ICP CODE]

# BLOCKS
set filter [blocks::filter filter]
set vmid [dict get $filter vmid]
set pump [blocks::pump pump $icp_code $vmid]
set sweep [dict get $pump sweep]
set pfd [blocks::pfd pfd 50e6]

# OSCILLATOR: VMID TABLE
# Every band at vmid and the search's start code
set points {}
for {set band 0} {$band < 16} {incr band} {
    lappend points [dict create band $band amp $start_code vc $vmid]
}
set start_table [dict create]
foreach point [noise::sweep table $points $table_run] band {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    if {[dict get $point frequency] <= 0} {
        error "model: band $band does not oscillate at vmid and amplitude code $start_code"
    }
    dict set start_table $band $point
}

proc nearest {frequencies target} {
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
proc candidates {frequencies} {
    global window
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

proc start_frequencies {} {
    global start_table
    set result [dict create]
    dict for {band point} $start_table {
        dict set result $band [dict get $point frequency]
    }
    return $result
}

# DETECTOR THRESHOLD
# At the frequency and common mode of the band nearest 1 GHz
set point [dict get $start_table [nearest [start_frequencies] 1e9]]
set threshold [blocks::threshold threshold [dict get $point frequency] [dict get $point cm]]

# OSCILLATOR: TUNING AND AMPLITUDE OF THE CANDIDATES
# Tuning over vmid +- 0.4 V at the start code, and the codes that the trim's
# binary search visits, which give the trimmed code itself.
set measured [dict create]
proc measure_bands {bands} {
    global vmid start_code tune_offsets tune_run amp_run measured threshold start_table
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
proc nearest_measured {band} {
    global measured
    set best ""
    foreach other [dict keys $measured] {
        if {$best eq "" || abs($other - $band) < abs($best - $band)} {
            set best $other
        }
    }
    return $best
}

proc curve_text {points} {
    set text {}
    foreach {x y} $points {
        lappend text [format %.6g $x] [format %.6g $y]
    }
    return [join $text { }]
}

proc write_table {path} {
    global measured start_table start_code vmid threshold corner
    set lines [list "source model bench at $corner on this run's netlists; bands [join [lsort -integer [dict keys $measured]] {, }] measured, others scaled from the nearest of them" \
        "corner $corner" "vmid [format %.6g $vmid]" "threshold_mv [format %.6g [expr {$threshold * 1e3}]]" "amp_ref $start_code"]
    for {set band 0} {$band < 16} {incr band} {
        set source [nearest_measured $band]
        set data [dict get $measured $source]
        set own [dict get $start_table $band]
        set reference [dict get $start_table $source]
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
            error "model: band $source oscillates at fewer than two tuning points"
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

set table_path [file join $bench::dir bands.table]
set missing [candidates [start_frequencies]]
for {set round 0} {$round < 4 && [llength $missing]} {incr round} {
    measure_bands $missing
    write_table $table_path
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
    error "model: the candidate bands did not settle ([join $missing {, }] still missing)"
}

# LOOP: BANDWIDTH AND MARGIN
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
set vmid_trimmed [dict create]
dict for {band frequency} $trimmed {
    dict set vmid_trimmed $band $frequency
}
set cases [fit::cases $curves $vmid_trimmed $sweep $filter $divide $references]
lassign [fit::worst $cases 1e6 3e6] bandwidth_case margin_case
set unreached 0
foreach case $cases {
    if {![dict get $case reached]} {
        incr unreached
        puts stderr "model: case [dict get $case name] on band [dict get $case band] reaches no lock point within vmid +- 0.4 V"
    }
}

# NOISE AND JITTER
# The oscillator's noise is estimated once, at the 50 MHz lock point, and
# shaped by the loop of every case.
set nominal [lindex $cases 1]
if {![dict get $nominal reached]} {
    error "model: the 50 MHz reference reaches no lock point"
}
set noise_band [dict get $nominal band]
set noise_amp [expr {min(15, [dict get $measured $noise_band trimmed])}]
set noise_vctrl [dict get $nominal vctrl]
set settled [noise::settle_run settle $noise_band $noise_amp $noise_vctrl]
noise::classify $settled
noise::describe
lassign [noise::kick_run kicks $noise_band $noise_amp $noise_vctrl $settled] isf sensitivity
set device_table [noise::device_deck core_noise $settled]
noise::bias_deck bias_noise $noise_band $noise_amp $noise_vctrl $sensitivity
noise::pump_deck pump_noise $noise_vctrl $icp_code
set loops {}
foreach case $cases {
    if {[dict get $case reached]} {
        lappend loops [list [dict get $case name] [dict get $case fref] [dict get $case icp] [dict get $case kvco]]
    }
}
set folder [file join $bench::dir budget]
set duty [expr {[dict get $pfd pulse] * 50e6}]
noise::write_budget $folder $settled $isf $sensitivity $device_table $loops $filter $duty
set budget [noise::run_budget $folder]

# LOCK TIME
# Cold starts with the logic at both reference ends and at the hand-off with
# the slowest loop: the later of the lock flag and the phase error entering
# 100 ps for good, from the release of reset.
loopmodel::build $bench::dir
set icp_ua {}
foreach current [dict get $pump codes] {
    lappend icp_ua [expr {$current * 1e6}]
}
set reference_current [lindex [dict get $pump codes] $icp_code]
set pump_up {}
set pump_dn {}
foreach {v up dn} $sweep {
    lappend pump_up $v [expr {max(0.0, $up / $reference_current)}]
    lappend pump_dn $v [expr {max(0.0, $dn / $reference_current)}]
}
set model [dict create table $table r_ohm [dict get $filter r] c1_f [dict get $filter c1] \
    c2_f [dict get $filter c2] vmid_v $vmid preset_ohm [dict get $filter preset] \
    icp_ua $icp_ua pump_up $pump_up pump_dn $pump_dn \
    pfd_reset_s [expr {max(10e-12, [dict get $pfd pulse] - 20e-12)}] \
    tstop_s $cold_stop tmax_s $cold_step]

set starts [list lock475 47.5e6 lock525 52.5e6]
set slowest ""
foreach case $cases {
    if {[dict get $case reached] && [string match handoff* [dict get $case name]]} {
        if {$slowest eq "" || [dict get $case fc] < [dict get $slowest fc]} {
            set slowest $case
        }
    }
}
if {$slowest ne ""} {
    lappend starts lock_handoff [dict get $slowest fref]
}
set lock_time 0.0
foreach {name fref} $starts {
    set result [loopmodel::run $bench::dir $name [dict merge $model [dict create fref_hz $fref]]]
    set start [logiccheck::reset_end $result]
    set flag [loopmodel::first_edge $result lock 1 $start]
    set settled_at [fit::settled_at [lrange [loopmodel::edges $result ref 1] 0 end-1] \
        [loopmodel::edges $result div 1] $settle_limit]
    foreach signal {cal_err lol} {
        if {[loopmodel::first_edge $result $signal 1 $start] ne ""} {
            puts stderr "model: $signal rose in the cold start at [expr {$fref / 1e6}] MHz"
        }
    }
    if {$flag eq "" || $settled_at eq ""} {
        puts stderr "model: no lock within [expr {$cold_stop * 1e6}] us at [expr {$fref / 1e6}] MHz; the run length stands as its lock time"
        set time [expr {$cold_stop - $start}]
    } else {
        set time [expr {max($flag, $settled_at) - $start}]
    }
    lassign [logiccheck::codes $result [expr {$cold_stop - 1e-9}]] band amp
    bench::report ${name}_band $band %s
    bench::report ${name}_amp $amp %s
    bench::report ${name}_us [expr {$time * 1e6}]
    set lock_time [expr {max($lock_time, $time)}]
}

# FIGURES
bench::report vmid_v $vmid
bench::report filter_r_kohm [expr {[dict get $filter r] / 1e3}]
bench::report filter_c1_pf [expr {[dict get $filter c1] * 1e12}]
bench::report filter_c2_pf [expr {[dict get $filter c2] * 1e12}]
bench::report preset_ron_kohm [expr {[dict get $filter preset] / 1e3}]
bench::report icp_ua [expr {$reference_current * 1e6}]
bench::report pfd_reset_ps [expr {[dict get $pfd pulse] * 1e12}]
bench::report pfd_delay_ps [expr {[dict get $pfd delay] * 1e12}]
bench::report threshold_mv [expr {$threshold * 1e3}]
foreach band [lsort -integer [dict keys $measured]] {
    bench::report trimmed_amp_band$band [dict get $measured $band trimmed] %d
}
foreach case $cases {
    if {[dict get $case reached]} {
        set name [string map {. p} [dict get $case name]]
        bench::report ${name}_band [dict get $case band] %d
        bench::report ${name}_vctrl_v [dict get $case vctrl]
        bench::report ${name}_kvco_mhz_per_v [expr {[dict get $case kvco] / 1e6}]
        bench::report ${name}_fc_mhz [expr {[dict get $case fc] / 1e6}]
        bench::report ${name}_margin_deg [dict get $case margin]
    }
}
bench::report unreached_cases $unreached %d
dict for {name value} $budget {
    if {$name ne "jitter_ps" && ![string match jitter_*_ps $name] && ![string match fc_* $name]} {
        bench::report $name $value
    }
}
bench::report noise_band $noise_band %d
bench::report noise_amp $noise_amp %d
# A case that reaches no lock point rails vctrl and has no bandwidth at all
if {$unreached > 0} {
    bench::report bandwidth_mhz 0
} else {
    bench::report bandwidth_mhz [expr {[dict get $bandwidth_case fc] / 1e6}]
}
bench::report bandwidth_reached_mhz [expr {[dict get $bandwidth_case fc] / 1e6}]
bench::report phase_margin_deg [dict get $margin_case margin]
bench::report lock_time_us [expr {$lock_time * 1e6}]
bench::report jitter_ps [dict get $budget jitter_ps]
bench::report_cpu model
