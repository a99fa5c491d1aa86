source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib session.tcl]
source [file join [file dirname [info script]] lib lockrun.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib agreement.tcl]

bench::setup
loopdeck::setup
foreach name {vdd fref divide ftarget tref step_delay max_step icp_code probe} {
    set $name [set loopdeck::$name]
}

# Loop timing: settle in lock, then a reference phase step
set tstep 0.8e-6
set tstop 2.4e-6
set settle_below 50e-12
set settle_hold 10              ;# reference cycles below settle_below
set check_cycles 5

# PRESETS AND ALIGNMENT
set presets [loopdeck::presets]
foreach {name key} {best_band band best_amp amp amp_peak swing curve curve kvco kvco} {
    set $name [dict get $presets $key]
}
set alignment [loopdeck::align $presets]
foreach name {closed_loop_point first_ref driver_delay divider_phase} {
    set $name [dict get $alignment $name]
}
set preset_vctrl [dict get $alignment vctrl]

# so the tuning input's capacitance is measured here at the preset and put
# back on vctrl there as a MIM capacitor. vctrl rises 40 mV over 20 ns and
# falls back; a 10 um MIM capacitor on the same ramp gives the kit's
# capacitance per area at this corner.
set ramp_start 30e-9
set ramp 20e-9
set ramp_swing 0.04
set mim_side 10

proc ramp_source {v0} {
    global ramp_start ramp ramp_swing
    return "pwl(0 $v0 $ramp_start $v0 [expr {$ramp_start + $ramp}] [expr {$v0 + $ramp_swing}] [expr {$ramp_start + 2 * $ramp}] $v0)"
}

set source [ramp_source $preset_vctrl]
set deck [join [list [loopdeck::open_loop_deck $source] \
    "vmim mim 0 $source" "xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=$mim_side l=$mim_side" \
    ".control" [loopdeck::code_levels b $best_band] [loopdeck::code_levels a $best_amp] "reset" \
    "save v(outp) v(outn) i(vvc) i(vmim)" "tran 10p [expr {$ramp_start + 2 * $ramp}] 0 $max_step" \
    "let vd = v(outp) - v(outn)" "let ivaractor = -i(vvc)" "let imim = -i(vmim)" \
    "wrdata varactor.txt vd ivaractor imim" ".endc" ".end"] \n]
bench::ngspice varactor $deck
set ramp_wave [bench::read_wrdata [file join $bench::dir varactor.txt] {vd varactor mim}]
set varactor_load [lockrun::ramp_capacitance [dict get $ramp_wave time] [dict get $ramp_wave vd] \
    [dict get $ramp_wave varactor] $ramp_start $ramp $ramp_swing]
set mim_load [lockrun::ramp_capacitance [dict get $ramp_wave time] [dict get $ramp_wave vd] \
    [dict get $ramp_wave mim] $ramp_start $ramp $ramp_swing]
set varactor_side [format %.2f [expr {$mim_side * sqrt($varactor_load / $mim_load)}]]
bench::report varactor_load_ff [expr {$varactor_load * 1e15}]
bench::report varactor_mim_side_um $varactor_side

# SETTLING RUN: DECK
# The oscillator core, its DACs, detector, buffer and dividers give way to the
# Verilog-A oscillator and XSPICE dividers; bias, phase detector, pump and
# filter stay transistors with their wire loads. The tuning curve measured
# above is scaled to pass through the frequency of the closed-loop deck at the
# first preset.
set edge_step 2e-12
set divider_base 100e-12
set settle_gate 10e-12

proc settling_loads {} {
    set keep {ibias iref vmid up upb dn dnb vctrl div_out ref_in}
    set handle [open [bench::path blocks pll.spice]]
    set text [read $handle]
    close $handle
    set lines {}
    foreach {line name node value} [regexp -all -inline -line {^(cw_\S+)\s+(\S+)\s+vss\s+(\S+)\s*$} $text] {
        if {$node in $keep} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {[llength $lines] != [llength $keep]} {
        error "loop: blocks/pll.spice gives wire loads for [llength $lines] of the [llength $keep] nets the settling run keeps"
    }
    return [join $lines \n]
}

proc settling_deck {reference pfd_enable divider_delay} {
    global vdd icp_code preset_vctrl curve closed_loop_point amp_peak varactor_side
    global max_step edge_step settle_gate
    set lines [list "arbgyr loop bench: settling run" [bench::includes] \
        [bench::kit_cells {inv_1 inv_2 inv_4}] ".options method=trap klu" \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd"]
    lappend lines [loopdeck::code_driver en en 1] [loopdeck::code_driver icp1 icp1 [expr {($icp_code >> 1) & 1}]] \
        [loopdeck::code_driver icp0 icp0 [expr {$icp_code & 1}]]
    lappend lines [loopdeck::code_driver preset preset 0] [loopdeck::code_driver presetb presetb 1]
    lappend lines [loopdeck::code_driver pfden pfd_en $pfd_enable]
    lappend lines [loopdeck::clock_driver ref ref_in $reference]

    lappend lines "* BIAS, PHASE DETECTOR, PUMP AND FILTER"
    lappend lines "xbias vdd 0 en ibias iref vmid bias"
    lappend lines "xpfd vdd 0 ref_in div_out pfd_en up upb dn dnb pfd"
    lappend lines "xcp vdd 0 up upb dn dnb ibias icp1 icp0 vctrl cp"
    lappend lines "xlpf 0 vctrl vmid preset presetb lpf"
    lappend lines [settling_loads]
    lappend lines "xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=$varactor_side l=$varactor_side"

    lappend lines "* OSCILLATOR"
    lassign $closed_loop_point v0 f0
    set scale [expr {$f0 / [loopmodel::interpolate $curve $v0]}]
    set points {}
    foreach {v f} $curve {
        lappend points [format %.6g $v] [format %.9g [expr {$f * $scale / 1e9}]]
    }
    lappend lines "Bftune ftune 0 V = pwl(v(vctrl), [join $points {, }])"
    lappend lines "vatarget atarget 0 [format %.6g $amp_peak]"
    lappend lines "Nosc ftune atarget outp outn envelope osc_fai"
    lappend lines ".model osc_fai osc_fai(fscale=1e9 tau=20n step=$max_step edge_step=$edge_step edge_window=[expr {2 * $max_step}])"

    lappend lines "* DIVIDERS"
    lappend lines "Aedge \[%vd(outp outn)\] \[osc_clk\] edge_bridge"
    lappend lines ".model edge_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)"
    lappend lines "Adiv2a osc_clk div_2 divide_by_2" "Adiv2b div_2 div_4 divide_by_2" \
        "Adiv5 div_4 div_5 divide_by_5" "Ainvert div_5 div_5b divider_inverter"
    # The last stage starts low at count 3, so that the divider's output is
    # low at the operating point and its first edge comes after 12 oscillator
    # cycles. From count 0 it starts high and the phase detector's operating
    # point holds a down pulse that drains the filter.
    lappend lines ".model divide_by_2 d_fdiv(div_factor=2 high_cycles=1 i_count=1 rise_delay=$settle_gate fall_delay=$settle_gate)"
    lappend lines ".model divide_by_5 d_fdiv(div_factor=5 high_cycles=2 i_count=3 rise_delay=$divider_delay fall_delay=$divider_delay)"
    lappend lines ".model divider_inverter d_inverter(rise_delay=$settle_gate fall_delay=$settle_gate)"
    lappend lines "Abridge \[div_5b\] \[div_drive\] divider_bridge"
    lappend lines ".model divider_bridge dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)"
    lappend lines "xdivider div_drive 0 0 vdrv vdrv div_out sky130_fd_sc_hd__inv_2"
    lappend lines ".ic v(vctrl)=$preset_vctrl v(xlpf.nc1)=$preset_vctrl"
    return [join $lines \n]
}

proc settling_control {name stop saves} {
    global max_step
    set vectors [join $saves { }]
    return [join [list ".control" "pre_osdi osc_fai.osdi" "save $vectors" "tran 10p $stop 0 $max_step" \
        "wrdata $name.txt $vectors" ".endc" ".end"] \n]
}

loopmodel::build_oscillator $bench::dir

# SETTLING RUN: DIVIDER DELAY
# The last divider stage takes the delay that puts the divider's edges at the
# oscillator phase measured in the transistor align run. A whole oscillator
# period more or less gives the same edges in lock, so the delay is fitted
# within one period.
set name settle_align
set stop 40e-9
bench::ngspice $name "[settling_deck $probe 0 $divider_base]\n[settling_control $name $stop {v(div_out) v(outp) v(outn)}]"
set wave [bench::read_wrdata [file join $bench::dir $name.txt] {div outp outn}]
set vd {}
foreach p [dict get $wave outp] n [dict get $wave outn] {
    lappend vd [expr {$p - $n}]
}
set model_div [loopdeck::first_divider_edge $wave $stop]
set model_phase [lockrun::phase_delay [dict get $wave time] $vd $model_div]
set model_period [expr {1.0 / $ftarget}]
set shift [expr {fmod($divider_phase - $model_phase + 2 * $model_period, $model_period)}]
set divider_delay [expr {$divider_base + $shift}]
set settle_first_ref [expr {$model_div + $shift - $driver_delay - 50e-12}]
bench::report model_divider_delay_ns [expr {$divider_delay * 1e9}]

# SETTLING RUN
# The run pauses at mid-cycle every check_cycles reference cycles from
# settle_hold cycles after the step, and ends once the error has stayed below
# settle_below for settle_hold cycles, or at tstop. Its figures are read up to
# that cycle whichever pause found it, so they do not depend on the checks.
set name settle
set deck [settling_deck [loopdeck::reference_pwl $settle_first_ref $tstop $tstep] 1 $divider_delay]
session::start $name "$deck\n.control\npre_osdi osc_fai.osdi\n.endc\n.end"
session::command "save v(ref_in) v(div_out) v(vctrl)"
set cycles_before [expr {int(ceil(($tstep - $settle_first_ref) / $tref))}]
set check [expr {$settle_first_ref + $step_delay + ($cycles_before + $settle_hold + 0.5) * $tref}]
session::command "stop when time > $check"
session::command "tran 10p $tstop 0 $max_step"
set pauses 0
while {1} {
    session::command "wrdata $name.txt v(ref_in) v(div_out) v(vctrl)"
    set wave [bench::read_wrdata [file join $bench::dir $name.txt] {ref div vctrl}]
    set end [lindex [dict get $wave time] end]
    set settling [loopdeck::lock_errors $wave $tstep]
    set held [lockrun::held_errors [dict get $settling after] $settle_below $settle_hold]
    if {[dict get $held held] || $end >= $tstop * (1 - 1e-6)} {
        break
    }
    set check [expr {$check + $check_cycles * $tref}]
    session::command "delete all"
    if {$check < $tstop} {
        session::command "stop when time > $check"
    }
    session::command resume
    incr pauses
}
session::finish
set before [dict get $settling before]
set after_step [dict get $held errors]
set step [expr {[lindex $before end] - [lindex $after_step 0]}]
bench::report settle_run_end_ns [expr {($end - $tstep) * 1e9}]
bench::report settle_run_held [dict get $held held] %d
bench::report settle_run_cycles_after [llength $after_step] %d

bench::report phase_error_ps [expr {[measure::worst_abs [measure::last_cycles [concat $before $after_step] 10]] * 1e12}]
bench::report prestep_error_ps [expr {[measure::worst_abs [measure::last_cycles $before 10]] * 1e12}]
bench::report step_ns [expr {$step * 1e9}]
set index [measure::settled $after_step 100e-12]
if {$index >= 0} {
    set settle_edge [lindex [dict get $settling reference] [expr {[llength $before] + $index}]]
    bench::report settle_ns [expr {($settle_edge - $tstep) * 1e9}]
}
bench::report vctrl_end_v [lindex [dict get $wave vctrl] end]

# TEN CYCLES ON TRANSISTORS
# The whole transistor loop from the same .ic, its reference a tenth of the
# step late from the first edge on. The count holds when each divider period
# is the reference period within half an oscillator period, which a cycle
# more or less would double.
set ten_offset [expr {$step_delay / 10}]
set ten_first [expr {$first_ref + $ten_offset}]
set ten_last [expr {$ten_first + 10 * $tref}]
set ten_stop [expr {$ten_last + 3e-9}]
set control [join [list ".control" \
    "save v(ref_in) v(div_out) v(vctrl) i(vsupply) v(xpll.outp) v(xpll.outn)" \
    "tran 10p $ten_stop 0 $max_step" "let vd = v(xpll.outp) - v(xpll.outn)" \
    "wrdata ten.txt v(ref_in) v(div_out) v(vctrl) i(vsupply) vd" ".endc" ".end"] \n]
bench::ngspice ten "[loopdeck::loop_deck $best_band $best_amp [loopdeck::reference_pwl $ten_first [expr {$ten_last + $tref / 2}] Inf] 1 $preset_vctrl]\n$control"
set wave [bench::read_wrdata [file join $bench::dir ten.txt] {ref div vctrl supply vd}]
set time [dict get $wave time]
set reference [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise]
set divider [measure::crossings $time [dict get $wave div] [expr {$vdd / 2}] rise]
set oscillator [measure::crossings $time [dict get $wave vd] 0.0 rise]

set count [lockrun::count_check $reference $divider $oscillator $divide [expr {0.5 / $ftarget}]]
bench::report transistor_reference_edges [dict get $count reference_edges] %d
bench::report transistor_divider_edges [dict get $count divider_edges] %d
bench::report transistor_period_error_ps [expr {[dict get $count period_error] * 1e12}]
bench::report transistor_cycles_min [dict get $count fewest_cycles] %d
bench::report transistor_cycles_max [dict get $count most_cycles] %d
bench::report transistor_count_ok [dict get $count ok] %d

set errors [dict get $count errors]
# vctrl is read at the first reference edge and over the cycle after it,
# across the first correction. The tank's start moves it before that edge,
# and the loop's overshoot moves it back later in the run.
set vctrl_start [measure::interpolate $time [dict get $wave vctrl] [lindex $reference 0]]
set vctrl_end [measure::average $time [dict get $wave vctrl] [lindex $reference 0] [lindex $reference 1]]
set correction [lockrun::correction_check $errors $vctrl_start $vctrl_end $kvco [expr {$ten_offset / 2}]]
bench::report transistor_first_error_ps [expr {[dict get $correction first] * 1e12}]
bench::report transistor_last_error_ps [expr {[dict get $correction last] * 1e12}]
bench::report transistor_vctrl_move_mv [expr {[dict get $correction vctrl_move] * 1e3}]
bench::report transistor_correction_ok [dict get $correction ok] %d

# The first two cycles hold the tank's start from its kick.
set power [lockrun::cycle_power $time [dict get $wave supply] $vdd $reference 2]
bench::report power_mw [expr {$power * 1e3}]

puts "loop: settling run, behavioural oscillator and dividers with bias, phase detector, pump and filter on transistors: phase_error_ps prestep_error_ps step_ns settle_ns vctrl_end_v agreement_pct"
puts "loop: ten-cycle run, every analog block on transistors: transistor_* power_mw"
set failed {}
foreach {check result} [list count $count correction $correction] {
    if {![dict get $result ok]} {
        lappend failed $check
    }
}
if {[llength $failed]} {
    error "loop: the ten-cycle transistor run fails its [join $failed { and }] check"
}

# MODEL AGREEMENT
agreement::report [dict create band $best_band amp $best_amp icp_code $icp_code vctrl $preset_vctrl curve $curve \
    fref $fref step $step before $before after $after_step]
bench::report_cpu loop
