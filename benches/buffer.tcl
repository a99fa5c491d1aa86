source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib session.tcl]
source [file join [file dirname [info script]] lib calibration.tcl]
source [file join [file dirname [info script]] lib oscillator.tcl]
source [file join [file dirname [info script]] lib tank.tcl]

bench::setup
set vdd [bench::vdd]

# SETTINGS
set reference 50e6
set start_amp 12                ;# AMP_START reset value of the logic
set target 1.0e9
set tolerance 0.005             ;# of the target frequency
set probe_offset 0.2            ;# vctrl step that measures Kvco
set duty_window 30e-9

set package [bench::path rtl pll_regs_pkg.sv]
if {[file exists $package]} {
    set start_amp [calibration::read_package $package]
}

# POINTS
# The band and code come from the logic's order on short, coarse runs: the
# duty needs the trimmed swing, not an exact count.
#
# Only the first point starts from the DC operating point, at the logic's
# reset codes, as the block does on silicon. Every later point starts from
# the tank, detector, buffer and divider as the last run left them, with the
# new codes and vctrl, as the logic leaves the block when it changes a code.
# The tank then settles in about 5 ns, so a count reads its frequency in two
# 10 ns windows from 25 ns on. The first point keeps 40 ns for the start-up
# check. A detector decision runs 50 ns, so that amp_ok holds the strobe at
# 45 ns.
set oscillator::steps_per_cycle 30
set oscillator::vectors {{clk_out v(clk_out)} {clk_div v(clk_div)}}
set carried_patterns {outp outn amp_ok clk_out clk_div div_2 xvco.xcore.* xpeak.* xbuf.* xdiv1.*}
set count_window 10e-9
set count_settle 5e-9
set level_stop 50e-9
set band_ratio 1.05             ;# frequency step of one band, a little above tt's
set initial_guess 1.1e9
set measured {}

proc carry_state {} {
    global carried title
    set end [session::value {time[length(time)-1]}]
    set state [tank::state $carried [tank::aligned $end $oscillator::det_period]]
    if {![info exists ::carrying]} {
        set path [bench::write_deck buffer_carried [tank::ic_deck [oscillator::deck $title] $carried]]
        session::command "source [file tail $path]"
        set ::carrying 1
    }
    tank::carry $state
}

# A band not measured yet takes its time step from the band measured last,
# so that every point runs near 30 steps a cycle.
proc update_guesses {band frequency} {
    global measured band_ratio
    lappend measured $band
    if {$frequency <= 0} {
        return
    }
    for {set other 0} {$other < 16} {incr other} {
        if {$other ni $measured} {
            dict set oscillator::guess $other [expr {$frequency * $band_ratio ** max(0, $other - $band)}]
        }
    }
}

proc point {band amp vc purpose} {
    global count_window count_settle level_stop
    set window $oscillator::window
    if {$purpose eq "count"} {
        set oscillator::window $count_window
        set oscillator::first_stop [expr {[info exists ::carrying] ? $count_settle + 2 * $count_window : 40e-9}]
        set oscillator::limit 50e-9
    } else {
        set oscillator::first_stop $level_stop
        set oscillator::limit $level_stop
    }
    set runs $oscillator::runs
    set result [oscillator::point $band $amp $vc $purpose]
    set oscillator::window $window
    if {$oscillator::runs > $runs} {
        if {$runs == 0} {
            set ::dc_start [dict get $result started]
            if {!$::dc_start} {
                error "buffer: the tank does not start from the DC operating point at band $band code $amp"
            }
        }
        update_guesses $band [dict get $result frequency]
        carry_state
    }
    return $result
}

proc logic_measure {band amp purpose} {
    global vmid
    return [point $band $amp $vmid $purpose]
}

set title "buffer: output duty cycle at 1.0 GHz"
set vmid [oscillator::start buffer $title]
set carried [tank::carried [tank::voltage_nodes [session::command display]] $carried_patterns]
for {set band 0} {$band < 16} {incr band} {
    dict set oscillator::guess $band $initial_guess
}
set result [calibration::sequence logic_measure $reference $start_amp]
set band [dict get $result band]
set amp [dict get $result amp]
bench::report band $band %d
bench::report amp_code $amp %d
bench::report cal_err [dict get $result cal_err] %d
foreach step [dict get $result steps] {
    puts "buffer: [join $step { }]"
}
if {[dict get $result cal_err]} {
    puts "buffer: cal_err, [dict get $result reason]"
}

# VCTRL FOR 1.0 GHZ
# A secant from vmid, then the duty run itself, corrected once more when it
# lands more than 0.5 % off. The duty run takes 100 steps a cycle. The
# coarse points read about 0.3 % low for their step alone, so the secant
# aims with their readings moved to the duty run's step.
set f_mid [dict get [point $band $amp $vmid count] frequency]
set probe [expr {$f_mid < $target ? $vmid + $probe_offset : $vmid - $probe_offset}]
set f_probe [dict get [point $band $amp $probe count] frequency]
if {$f_mid <= 0 || $f_probe <= 0 || $f_probe == $f_mid} {
    error "buffer: band $band at code $amp gives $f_mid and $f_probe Hz at $vmid and $probe V"
}
set coarse_step [oscillator::time_step [expr {1.05 * $f_mid}]]
set oscillator::steps_per_cycle 50
set duty_step [oscillator::time_step [expr {2 * $target}]]
set f_mid [tank::trap_frequency $f_mid $coarse_step $duty_step]
set f_probe [tank::trap_frequency $f_probe $coarse_step $duty_step]
set slope [expr {($f_probe - $f_mid) / ($probe - $vmid)}]
set vctrl [expr {min(1.35, max(0.35, $vmid + ($target - $f_mid) / $slope))}]

# The duty run starts from the probe's state and stops at 35 ns once two
# 10 ns windows agree, and runs on to 70 ns otherwise.
set oscillator::window $count_window
set oscillator::first_stop [expr {$count_settle + $duty_window}]
set oscillator::limit 70e-9
for {set attempt 0} {$attempt < 2} {incr attempt} {
    set run [oscillator::run $band $amp $vctrl [expr {2 * $target}]]
    set frequency [dict get $run frequency]
    if {$frequency <= 0} {
        error "buffer: band $band does not oscillate at vctrl $vctrl V"
    }
    if {abs($frequency - $target) <= $tolerance * $target} {
        break
    }
    set vctrl [expr {min(1.35, max(0.35, $vctrl + ($target - $frequency) / $slope))}]
    carry_state
}
session::finish

# DUTY
set wave [dict get $run wave]
set time [dict get $wave time]
set stop [lindex $time end]
set start [expr {$stop - $duty_window}]
set swing [expr {[tcl::mathfunc::max {*}[dict get $wave clk_out]] - [tcl::mathfunc::min {*}[dict get $wave clk_out]]}]
if {$swing < 0.9 * $vdd} {
    error "buffer: clk_out swings only $swing V"
}
bench::report vctrl_v $vctrl
bench::report f_ghz [expr {$frequency / 1e9}]
bench::report swing_mv [expr {[dict get $run peak] * 1e3}]
bench::report duty_pct [expr {100 * [measure::duty $time [dict get $wave clk_out] [expr {$vdd / 2}] $start $stop]}]
bench::report div_duty_pct [expr {100 * [measure::duty $time [dict get $wave clk_div] [expr {$vdd / 2}] $start $stop]}]
bench::report points $oscillator::runs %d
bench::report dc_start $dc_start %d
bench::report_cpu buffer
