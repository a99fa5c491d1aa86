source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] .. .. model loop.tcl]

namespace eval agreement {
    variable release 0.5e-6         ;# written through the registers in manual mode
    variable step_at 5.5e-6         ;# after the acquisition from an unaligned phase
    variable settle 1.6e-6
    variable max_step 5e-12
}

proc agreement::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Largest difference of two phase-step responses, as a share of the step in
# percent. Each response is taken from its own mean error over the last ten
# cycles before the step and compared cycle by cycle from the first reference
# edge after it, over the transistor run's cycles.
proc agreement::compare {transistor_before transistor_after model_before model_after step} {
    foreach {name values} [list "transistor errors before the step" $transistor_before \
            "transistor errors after the step" $transistor_after \
            "model errors before the step" $model_before "model errors after the step" $model_after] {
        if {[llength $values] < 10} {
            error "agreement: $name hold fewer than ten cycles"
        }
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "agreement: $name hold '$value', not a number"
            }
        }
    }
    if {![string is double -strict $step] || $step == 0} {
        error "agreement: the step '$step' is not a non-zero number"
    }
    if {[llength $model_after] < [llength $transistor_after]} {
        error "agreement: the model gives [llength $model_after] cycles after the step, the transistor run [llength $transistor_after]"
    }
    set model_base [mean [lrange $model_before end-9 end]]
    set transistor_base [mean [lrange $transistor_before end-9 end]]
    set worst 0.0
    foreach t_error $transistor_after m_error [lrange $model_after 0 [expr {[llength $transistor_after] - 1}]] {
        set worst [expr {max($worst, abs(($m_error - $model_base) - ($t_error - $transistor_base)))}]
    }
    return [expr {$worst / abs($step) * 100}]
}

# The model on the loop bench's own presets and its measured step, with the
# pump, filter and phase detector measured at this corner. transistor holds
# band, amp, vctrl, curve {vctrl Hz ...}, fref, step (s), and the phase errors
# before and after the step. Prints the model's figures and agreement_pct.
proc agreement::report {transistor} {
    variable release
    variable step_at
    variable settle
    variable max_step
    set start_code [blocks::logic_reset AMP START]
    foreach key {band amp icp_code vctrl curve fref step before after} {
        if {![dict exists $transistor $key]} {
            error "agreement: the loop bench passed no $key"
        }
    }
    set fref [dict get $transistor fref]
    set icp_code [dict get $transistor icp_code]
    set target [expr {20 * $fref}]
    set vctrl [dict get $transistor vctrl]
    set step [dict get $transistor step]
    set after [dict get $transistor after]

    # BLOCKS
    set filter [blocks::filter agreement_filter]
    set pump [blocks::pump agreement_pump $icp_code [dict get $filter vmid]]
    set pfd [blocks::pfd agreement_pfd $fref]

    # OSCILLATOR
    # The bench's tuning points, scaled so that the preset lands on the target
    # as it did in the transistor loop. Every band carries the same curve,
    # because manual mode drives only the preset band.
    fit::check_curve "tuning curve" [dict get $transistor curve]
    set scale [expr {$target / [lindex [fit::local [dict get $transistor curve] $vctrl] 0]}]
    set freq {}
    foreach {v f} [dict get $transistor curve] {
        lappend freq [format %.6g $v] [format %.6g [expr {$f * $scale / 1e9}]]
    }
    set lines [list "source loop bench presets at [bench::corner], tuning scaled to the transistor loop's lock point" \
        "corner [bench::corner]" "vmid $vctrl" "threshold_mv 10" "amp_ref [dict get $transistor amp]"]
    for {set band 0} {$band < 16} {incr band} {
        lappend lines "freq $band [join $freq { }]" "swing $band 0 100 15 100"
    }
    set path [file join $bench::dir agreement.table]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set table [loopmodel::read_table $path]

    # MODEL RUN
    set codes [dict get $pump codes]
    set current [lindex $codes $icp_code]
    set icp_ua {}
    foreach value $codes {
        lappend icp_ua [expr {$value * 1e6}]
    }
    set pump_up {}
    set pump_dn {}
    foreach {v up dn} [dict get $pump sweep] {
        lappend pump_up $v [expr {max(0.0, $up / $current)}]
        lappend pump_dn $v [expr {max(0.0, $dn / $current)}]
    }
    set events [list [list write [expr {$release - 0.3e-6}] CTRL 0x02] \
        [list write [expr {$release - 0.2e-6}] BAND [dict get $transistor band]] \
        [list write [expr {$release - 0.15e-6}] ICP $icp_code] \
        [list write [expr {$release - 0.1e-6}] AMP [expr {($start_code << 4) | [dict get $transistor amp]}]] \
        [list write $release CTRL 0x06]]
    set params [dict create table $table fref_hz $fref r_ohm [dict get $filter r] \
        c1_f [dict get $filter c1] c2_f [dict get $filter c2] vmid_v $vctrl \
        preset_ohm [dict get $filter preset] icp_ua $icp_ua pump_up $pump_up pump_dn $pump_dn \
        pfd_reset_s [expr {max(10e-12, [dict get $pfd pulse] - 20e-12)}] \
        ref_steps [list [list $step_at $step]] events $events \
        tstop_s [expr {$step_at + $settle + 50e-9}] tmax_s $max_step]
    loopmodel::build $bench::dir
    set result [loopmodel::run $bench::dir agreement $params]

    # COMPARISON
    set before {}
    set model_after {}
    set edges [fit::phase_errors [lrange [loopmodel::edges $result ref 1] 0 end-1] [loopmodel::edges $result div 1]]
    foreach {edge error} $edges {
        if {$edge < $step_at} {
            lappend before $error
        } else {
            lappend model_after $error
        }
    }
    set agreement [compare [dict get $transistor before] $after $before $model_after $step]
    set model_base [mean [lrange $before end-9 end]]
    set prestep [measure::worst_abs [lrange $before end-9 end]]
    set wander 0.0
    foreach error [lrange $before end-9 end] {
        set wander [expr {max($wander, abs($error - $model_base))}]
    }
    if {$wander > 10e-12} {
        error "agreement: the model still moved [format %.1f [expr {$wander * 1e12}]] ps in the ten cycles before the step"
    }
    bench::report model_prestep_error_ps [expr {$prestep * 1e12}]
    bench::report model_phase_error_ps [expr {[measure::worst_abs [lrange $model_after end-9 end]] * 1e12}]
    bench::report model_icp_ua [expr {$current * 1e6}]
    bench::report model_kvco_mhz_per_v [expr {[lindex [fit::local [dict get $transistor curve] $vctrl] 1] * $scale / 1e6}]
    bench::report agreement_pct $agreement
}
