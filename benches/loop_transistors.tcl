source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib lockrun.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib agreement.tcl]

bench::setup
loopdeck::setup
foreach name {vdd fref divide ftarget tref max_step icp_code} {
    set $name [set loopdeck::$name]
}

# Loop timing: settle in lock, then a reference phase step, then 1.6 us
set tstep 0.8e-6
set tstop 2.4e-6

# PRESETS AND ALIGNMENT
set presets [loopdeck::presets]
set alignment [loopdeck::align $presets]
set band [dict get $presets band]
set amp [dict get $presets amp]
set vctrl [dict get $alignment vctrl]

# SETTLING RUN
# Every analog block as transistors, from the .ic of the dividers, the filter
# and the tank's kick, in one transient to tstop.
set saves {v(ref_in) v(div_out) v(vctrl) i(vsupply) v(xpll.outp) v(xpll.outn)}
set control [join [list ".control" "save [join $saves { }]" "tran 10p $tstop 0 $max_step" \
    "let vd = v(xpll.outp) - v(xpll.outn)" \
    "wrdata lock.txt v(ref_in) v(div_out) v(vctrl) i(vsupply) vd" ".endc" ".end"] \n]
set reference [loopdeck::reference_pwl [dict get $alignment first_ref] $tstop $tstep]
bench::ngspice lock "[loopdeck::loop_deck $band $amp $reference 1 $vctrl]\n$control"
set wave [bench::read_wrdata [file join $bench::dir lock.txt] {ref div vctrl supply vd}]
set time [dict get $wave time]
set lock [loopdeck::lock_errors $wave $tstep]
set reference [dict get $lock reference]
set before [dict get $lock before]
set after_step [dict get $lock after]
set step [expr {[lindex $before end] - [lindex $after_step 0]}]

# FIGURES
bench::report phase_error_ps [expr {[measure::worst_abs [measure::last_cycles [dict get $lock errors] 10]] * 1e12}]
bench::report prestep_error_ps [expr {[measure::worst_abs [measure::last_cycles $before 10]] * 1e12}]
bench::report step_ns [expr {$step * 1e9}]
set index [measure::settled $after_step 100e-12]
if {$index >= 0} {
    set settle_edge [lindex $reference [expr {[llength $before] + $index}]]
    bench::report settle_ns [expr {($settle_edge - $tstep) * 1e9}]
} else {
    puts "loop_transistors: the phase error never stays below 100 ps after the step, so settle_ns is not printed"
}
bench::report vctrl_end_v [lindex [dict get $wave vctrl] end]
set window [measure::last_cycles $reference 11]
set power [measure::mean_power $time [dict get $wave supply] $vdd [lindex $window 0] [lindex $window end]]
bench::report power_mw [expr {$power * 1e3}]

# Oscillator cycles in each divider period over the whole run, which a
# divider that miscounts after a long transient would change.
set divider [measure::crossings $time [dict get $wave div] [expr {$vdd / 2}] rise]
set oscillator [measure::crossings $time [dict get $wave vd] 0.0 rise]
set count [lockrun::count_check $reference $divider $oscillator $divide $tref]
bench::report reference_edges [dict get $count reference_edges] %d
bench::report divider_edges [dict get $count divider_edges] %d
bench::report divider_cycles_min [dict get $count fewest_cycles] %d
bench::report divider_cycles_max [dict get $count most_cycles] %d

puts "loop_transistors: settling run, every analog block on transistors: phase_error_ps prestep_error_ps step_ns settle_ns vctrl_end_v power_mw divider_cycles_* agreement_pct"

# MODEL AGREEMENT
# The model stops the bench on a failure of its own; the CPU up to there is
# printed first, so that a stopped run still records it.
if {[catch {agreement::report [dict create band $band amp $amp icp_code $icp_code vctrl $vctrl \
        curve [dict get $presets curve] fref $fref step $step before $before after $after_step]} message]} {
    bench::report_cpu loop_transistors
    error "loop_transistors: model agreement: $message"
}
bench::report_cpu loop_transistors
