source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib noise.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [bench::path model loop.tcl]
source [bench::path benches lib logic_checks.tcl]
source [file join [file dirname [info script]] lib corner_fit.tcl]

bench::setup
noise::setup

# SETTINGS
set cold_stops {22e-6 30e-6}   ;# a start not proven locked by the first runs again to the second
set cold_step 20e-12            ;# edge error below 20 ps for the 100 ps test
set settle_limit 100e-12

# CALIBRATION AND CASES
set calibration [cornerfit::run model]
foreach name {filter vmid pump sweep pfd threshold icp_code measured table cases} {
    set $name [dict get $calibration $name]
}
lassign [fit::worst $cases 1e6 3e6] bandwidth_case margin_case
set unreached 0
foreach case $cases {
    if {![dict get $case reached]} {
        incr unreached
    }
}
bench::report_cpu calibration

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
    tmax_s $cold_step]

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
    foreach cold_stop $cold_stops {
        set result [loopmodel::run $bench::dir $name [dict merge $model [dict create fref_hz $fref tstop_s $cold_stop]]]
        set start [logiccheck::reset_end $result]
        set flag [loopmodel::first_edge $result lock 1 $start]
        set settled_at [fit::settled_at [lrange [loopmodel::edges $result ref 1] 0 end-1] \
            [loopmodel::edges $result div 1] $settle_limit]
        if {$flag ne "" && $settled_at ne ""} break
    }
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
    bench::report ${name}_stop_us [expr {$cold_stop * 1e6}]
    lassign [logiccheck::codes $result [expr {$cold_stop - 1e-9}]] band amp
    bench::report ${name}_band $band %s
    bench::report ${name}_amp $amp %s
    bench::report ${name}_us [expr {$time * 1e6}]
    set lock_time [expr {max($lock_time, $time)}]
    bench::report_cpu $name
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
# A case that reaches no lock point rails vctrl and has no bandwidth at all
if {$unreached > 0} {
    bench::report bandwidth_mhz 0
} else {
    bench::report bandwidth_mhz [expr {[dict get $bandwidth_case fc] / 1e6}]
}
bench::report bandwidth_reached_mhz [expr {[dict get $bandwidth_case fc] / 1e6}]
bench::report phase_margin_deg [dict get $margin_case margin]
bench::report lock_time_us [expr {$lock_time * 1e6}]
bench::report_cpu model
