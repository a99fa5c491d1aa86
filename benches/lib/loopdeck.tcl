source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] lockrun.tcl]

namespace eval loopdeck {
    variable fref 50e6
    variable divide 20
    variable ftarget 1e9
    variable tref 20e-9
    variable step_delay 2e-9    ;# reference phase step
    variable max_step 20e-12
    variable vdd 1.8
    variable icp_code ""

    # Mid amplitude code for the band search, where frequency hardly moves
    # with the code; the trim finds the lowest code that the detector accepts.
    variable start_amp 8
    variable amp_settle 100e-9

    # Tank kick: 50 mV either way about the tank's level at the DC operating
    # point, read by tank_dc before each use.
    variable kick_cm 0.65

    # Divider storage nodes, as fractions of vdd: both divide-by-2 stages with
    # q low, and the divide-by-5 in its count 000 with each flip-flop's first
    # stage holding what it takes at the next rising clock.
    variable divider_ic {
        xdiv1.qb 1  xdiv2.qb 1
        xdiv5.q0 0  xdiv5.q1 0  xdiv5.q2 0
        xdiv5.q0b 1 xdiv5.q1b 1 xdiv5.q2b 1
        xdiv5.x0 1  xdiv5.x1 0  xdiv5.x2 0
    }

    # Phase detector held off, one reference edge at 5 ns to time the driver.
    variable probe ""
    variable amp_swings {}
}

# The corner's supply and the pump code that the logic leaves in ICP.
proc loopdeck::setup {} {
    variable vdd
    variable icp_code
    variable fref
    variable divide
    variable ftarget
    variable tref
    variable probe
    set vdd [bench::vdd]
    set icp_code [blocks::logic_reset ICP CODE]
    set ftarget [expr {$divide * $fref}]
    set tref [expr {1.0 / $fref}]
    set probe "pwl(0 0 5n 0 5.1n $vdd)"
}

# DRIVERS AND SUPPLIES

# Every static code and clock reaches the IP through a kit inverter fed from
# its own supply, so that the IP's supply current is the IP's alone.
proc loopdeck::code_driver {name node bit} {
    variable vdd
    set level [expr {$bit ? 0.0 : $vdd}]
    return "v${name} ${name}_in 0 $level\nx${name} ${name}_in 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_1"
}

proc loopdeck::param_driver {name node} {
    return "v${name} ${name}_in 0 {${name}_level}\nx${name} ${name}_in 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_1"
}

proc loopdeck::clock_driver {name node source} {
    return [join [list \
        "v${name} ${name}_src 0 $source" \
        "x${name}_a ${name}_src 0 0 vdrv vdrv ${name}_mid sky130_fd_sc_hd__inv_1" \
        "x${name}_b ${name}_mid 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_4"] \n]
}

proc loopdeck::code_bits {code} {
    return [list [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# Code inputs are inverted once by their driver, so a driver input at 0 V
# gives a 1 at the IP.
proc loopdeck::code_levels {prefix code} {
    variable vdd
    set lines {}
    foreach bit [code_bits $code] index {3 2 1 0} {
        lappend lines "alterparam ${prefix}${index}_level = [expr {$bit ? 0.0 : $vdd}]"
    }
    return [join $lines \n]
}

proc loopdeck::deck_head {title} {
    variable vdd
    return [join [list \
        $title \
        [bench::includes blocks/vco.spice blocks/pll.spice] \
        [bench::kit_cells {inv_1 inv_4}] \
        ".options method=trap klu" \
        "vsupply vdd 0 $vdd" \
        "vdriver vdrv 0 $vdd"] \n]
}

proc loopdeck::params_lines {names} {
    set lines {}
    foreach name $names {
        lappend lines ".param ${name}_level=0"
    }
    return [join $lines \n]
}

# OPEN-LOOP OSCILLATOR
# The oscillator with its real loads (detector, buffer, first divider). vctrl
# sits on the real filter, whose preset gates hold both capacitors at the
# bench's control voltage; the varactor wells return their second-harmonic
# current through C2, so a bare resistor would shift the frequency. An NMOS
# diode stands for the pump's input on ibias, so that the pump's 97 devices
# stay out of these runs.

proc loopdeck::kick_nodes {prefix} {
    variable kick_cm
    return "v(${prefix}outp)=[expr {$kick_cm + 0.05}] v(${prefix}outn)=[expr {$kick_cm - 0.05}]"
}

proc loopdeck::open_loop_deck {{control ""}} {
    variable vdd
    variable tref
    set names {b3 b2 b1 b0 a3 a2 a1 a0}
    set lines [list [deck_head "arbgyr loop bench: open-loop oscillator"] [params_lines $names]]
    lappend lines ".param vc=0.9"
    foreach name {b3 b2 b1 b0} index {3 2 1 0} {
        lappend lines [param_driver $name band$index]
    }
    foreach name {a3 a2 a1 a0} index {3 2 1 0} {
        lappend lines [param_driver $name amp$index]
    }
    lappend lines [code_driver en en 1]
    set half [expr {$tref / 2}]
    lappend lines [clock_driver det det_clk "pulse(0 $vdd 5n 100p 100p [expr {$half - 100e-12}] $tref)"]
    lappend lines "xbias vdd 0 en ibias iref vmid bias"
    lappend lines "xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
    lappend lines [code_driver preset preset 1] [code_driver presetb presetb 0]
    if {$control eq ""} {
        lappend lines "vvc vc_source 0 {vc}"
        lappend lines "xrvc vc_source vc_hold 0 sky130_fd_pr__res_high_po_0p35 l=3.5"
        lappend lines "xlpf 0 vctrl vc_hold preset presetb lpf"
    } else {
        lappend lines "vvc vctrl 0 $control"
    }
    lappend lines "xvco vdd 0 iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn vco"
    lappend lines "xpeak vdd 0 outp outn det_clk amp_ok peakdet"
    lappend lines "xbuf vdd 0 outp outn clk_out clk_div outbuf"
    lappend lines "xdiv1 vdd 0 clk_div div_2 div2_tspc"
    lappend lines "* sampler input, outside the IP"
    lappend lines "csampler clk_out 0 100f"
    lappend lines ".ic [kick_nodes {}]"
    return [join $lines \n]
}

# One ngspice session runs every point of a sweep, with alterparam and reset
# between them. Each point writes its own waveform file.
proc loopdeck::run_sweep {name points duration} {
    variable max_step
    set control [list ".control" "save v(outp) v(outn) v(amp_ok)"]
    set index 0
    foreach point $points {
        lappend control $point "reset" "tran 10p $duration 0 $max_step" \
            "let vd = v(outp) - v(outn)" "let cm = (v(outp) + v(outn)) / 2" \
            "wrdata ${name}_$index.txt vd v(amp_ok) cm" "destroy all"
        incr index
    }
    lappend control ".endc" ".end"
    bench::ngspice $name "[open_loop_deck]\n[join $control \n]"
    set results {}
    for {set i 0} {$i < $index} {incr i} {
        lappend results [bench::read_wrdata [file join $bench::dir ${name}_$i.txt] {vd amp_ok cm}]
    }
    return $results
}

# Frequency, differential peak and detector output over the last part of a run.
# A run that does not oscillate gives a frequency of zero.
proc loopdeck::oscillation {wave window} {
    variable vdd
    set time [dict get $wave time]
    set vd [dict get $wave vd]
    set stop [lindex $time end]
    set start [expr {$stop - $window}]
    set edges {}
    foreach t [measure::crossings $time $vd 0.0 rise] {
        if {$t >= $start} {
            lappend edges $t
        }
    }
    set peak 0.0
    foreach t $time v $vd {
        if {$t >= $start && abs($v) > $peak} {
            set peak [expr {abs($v)}]
        }
    }
    if {[llength $edges] < 5 || $peak < 0.05} {
        set frequency 0.0
    } else {
        set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    }
    set ok [expr {[lindex [dict get $wave amp_ok] end] > $vdd / 2}]
    return [list $frequency $peak $ok [window_mean $wave cm $start]]
}

# Tank level at the DC operating point, which the kick is placed about. The
# operating point ignores the deck's .ic.
proc loopdeck::tank_dc {band amp} {
    variable vdd
    set control [join [list ".control" [code_levels b $band] [code_levels a $amp] \
        "alterparam vc = [expr {$vdd / 2}]" "reset" "op" \
        "echo \"@fig tank_dc \$&v(outp) \"" ".endc" ".end"] \n]
    set output [bench::ngspice tank_dc "[open_loop_deck]\n$control"]
    return [bench::figure [bench::figures $output] tank_dc]
}

proc loopdeck::window_mean {wave name start} {
    if {![dict exists $wave $name]} {
        return ""
    }
    set sum 0.0
    set count 0
    foreach t [dict get $wave time] v [dict get $wave $name] {
        if {$t >= $start} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# Lowest code with amp_ok, one transient a code in one ngspice session. The
# first trim halves the codes from the middle; a retrim starts at the code the
# first one found, as a neighbouring band needs about the same.
proc loopdeck::amp_probe {code} {
    variable vdd
    variable amp_settle
    variable max_step
    variable amp_swings
    foreach line [split [code_levels a $code] \n] {
        session::command $line
    }
    session::command reset
    session::command "tran 10p $amp_settle 0 $max_step"
    session::command "let vd = v(outp) - v(outn)"
    session::command "meas tran ok find v(amp_ok) at=[expr {$amp_settle - 1e-9}]"
    session::command "meas tran swing max vd from=[expr {$amp_settle - 40e-9}] to=$amp_settle"
    set ok [session::value ok]
    dict set amp_swings $code [session::value swing]
    session::command "destroy all"
    return [expr {$ok > $vdd / 2}]
}

proc loopdeck::trim_amp {name band {guess ""}} {
    variable vdd
    variable amp_swings
    set amp_swings [dict create]
    session::start $name [open_loop_deck]
    session::command "save v(outp) v(outn) v(amp_ok)"
    foreach line [split [code_levels b $band] \n] {
        session::command $line
    }
    session::command "alterparam vc = [expr {$vdd / 2}]"
    set amp [measure::lowest_passing ::loopdeck::amp_probe 15 $guess]
    session::finish
    if {$amp > 15} {
        error "loop: no amplitude code of band $band gives amp_ok"
    }
    return [list $amp [dict get $amp_swings $amp]]
}

# PRESETS
# Band, amplitude code and vctrl for the target, found on the open-loop
# oscillator as transistors. Returns band, amp, swing, curve {vctrl Hz ...},
# kvco and vctrl, and leaves the kick at the chosen codes' tank level.
proc loopdeck::presets {} {
    variable vdd
    variable ftarget
    variable start_amp
    variable kick_cm
    set kick_cm [tank_dc 8 $start_amp]

    # BAND
    # Every third band at vmid; the re-count after the trim covers the bands
    # between them.
    set coarse {0 3 6 9 12 15}
    set points {}
    foreach band $coarse {
        lappend points "[code_levels b $band]\n[code_levels a $start_amp]\nalterparam vc = [expr {$vdd / 2}]"
    }
    set waves [run_sweep bands $points 50e-9]
    set best_band -1
    set best_error 1e99
    foreach wave $waves band $coarse {
        lassign [oscillation $wave 20e-9] frequency peak ok
        bench::report f_band${band}_ghz [expr {$frequency / 1e9}]
        if {$frequency > 0 && abs($frequency - $ftarget) < $best_error} {
            set best_error [expr {abs($frequency - $ftarget)}]
            set best_band $band
        }
    }
    if {$best_band < 0} {
        error "loop: no band oscillates at vctrl = vmid"
    }
    bench::report preset_band $best_band %d

    # AMPLITUDE
    lassign [trim_amp amps $best_band] best_amp amp_peak

    # RE-COUNT
    # Frequency moves with the amplitude code, so the bands near the first
    # choice are counted again at the trimmed code and the nearest is kept.
    set neighbours {}
    for {set band [expr {max(0, $best_band - 2)}]} {$band <= min(15, $best_band + 2)} {incr band} {
        lappend neighbours $band
    }
    set points {}
    foreach band $neighbours {
        lappend points "[code_levels b $band]\n[code_levels a $best_amp]\nalterparam vc = [expr {$vdd / 2}]"
    }
    set waves [run_sweep recount $points 60e-9]
    set first_band $best_band
    set best_error 1e99
    foreach wave $waves band $neighbours {
        lassign [oscillation $wave 20e-9] frequency peak ok
        if {$frequency > 0 && abs($frequency - $ftarget) < $best_error} {
            set best_error [expr {abs($frequency - $ftarget)}]
            set best_band $band
        }
    }
    bench::report recount_band $best_band %d
    bench::report recount_moves [expr {$best_band - $first_band}] %d

    # A move changes the tank's loss, so the amplitude is trimmed again.
    if {$best_band != $first_band} {
        lassign [trim_amp retrim $best_band $best_amp] best_amp amp_peak
    }
    bench::report preset_amp $best_amp %d
    bench::report preset_swing_mv [expr {$amp_peak * 1e3}]

    # VCTRL
    set kick_cm [tank_dc $best_band $best_amp]

    # Three points across the middle of the pump's range, fitted by a straight
    # line; the closed loop's own frequency corrects what is left.
    set controls [list [expr {$vdd / 2 - 0.3}] [expr {$vdd / 2}] [expr {$vdd / 2 + 0.3}]]
    set points {}
    foreach control $controls {
        lappend points "[code_levels b $best_band]\n[code_levels a $best_amp]\nalterparam vc = $control"
    }
    set waves [run_sweep tune $points 60e-9]
    set curve {}
    foreach wave $waves control $controls {
        lassign [oscillation $wave 20e-9] frequency peak ok
        if {$frequency <= 0} {
            error "loop: band $best_band does not oscillate at vctrl $control V"
        }
        lappend curve $control $frequency
    }
    lassign [tuning_line $curve $ftarget] kvco preset_vctrl
    if {$kvco <= 0} {
        error "loop: band $best_band has no positive gain ($curve)"
    }
    if {$preset_vctrl < 0.35 || $preset_vctrl > 1.45} {
        error "loop: band $best_band needs vctrl = $preset_vctrl V, outside the pump's range ($curve)"
    }
    bench::report preset_kvco_mhz_per_v [expr {$kvco / 1e6}]
    bench::report kick_cm_v $kick_cm
    return [dict create band $best_band amp $best_amp swing $amp_peak curve $curve kvco $kvco vctrl $preset_vctrl]
}

# Least-squares line through {vctrl Hz ...}: its slope and the vctrl at which
# it meets target.
proc loopdeck::tuning_line {curve target} {
    if {[llength $curve] < 4 || [llength $curve] % 2} {
        error "loopdeck: a tuning line needs at least two {vctrl Hz} points, not '$curve'"
    }
    measure::check_numbers "tuning points" [concat $curve [list $target]]
    set count [expr {[llength $curve] / 2}]
    set sum_v 0.0
    set sum_f 0.0
    foreach {control frequency} $curve {
        set sum_v [expr {$sum_v + $control}]
        set sum_f [expr {$sum_f + $frequency}]
    }
    set mean_v [expr {$sum_v / $count}]
    set mean_f [expr {$sum_f / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach {control frequency} $curve {
        set sxy [expr {$sxy + ($control - $mean_v) * ($frequency - $mean_f)}]
        set sxx [expr {$sxx + ($control - $mean_v) ** 2}]
    }
    if {$sxx == 0} {
        error "loopdeck: the tuning points share one vctrl"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope == 0} {
        return [list 0.0 Inf]
    }
    return [list $slope [expr {$mean_v + ($target - $mean_f) / $slope}]]
}

# CLOSED LOOP
# The divider and the filter start from .ic, the tank from a kick.

proc loopdeck::ic_nodes {vctrl} {
    variable divider_ic
    variable vdd
    set nodes [list "v(vctrl)=$vctrl" "v(xpll.xlpf.nc1)=$vctrl" [kick_nodes xpll.]]
    foreach {node value} $divider_ic {
        lappend nodes "v(xpll.$node)=[expr {$value * $vdd}]"
    }
    return [join $nodes { }]
}

proc loopdeck::loop_deck {band amp reference pfd_enable vctrl} {
    variable icp_code
    set lines [list [deck_head "arbgyr loop bench: closed loop"]]
    foreach bit [code_bits $band] index {3 2 1 0} {
        lappend lines [code_driver b$index band$index $bit]
    }
    foreach bit [code_bits $amp] index {3 2 1 0} {
        lappend lines [code_driver a$index amp$index $bit]
    }
    lappend lines [code_driver en en 1] [code_driver icp1 icp1 [expr {($icp_code >> 1) & 1}]] \
        [code_driver icp0 icp0 [expr {$icp_code & 1}]]
    lappend lines [code_driver preset preset 0] [code_driver presetb presetb 1]
    lappend lines [code_driver pfden pfd_en $pfd_enable] [code_driver det det_clk 0]
    lappend lines [clock_driver ref ref_in $reference]
    lappend lines "xpll vdd 0 ref_in en band3 band2 band1 band0 amp3 amp2 amp1 amp0 icp1 icp0"
    lappend lines "+ preset presetb pfd_en det_clk clk_out div_out amp_ok vctrl pll"
    lappend lines "* sampler input, outside the IP"
    lappend lines "csampler clk_out 0 100f"
    lappend lines ".ic [ic_nodes $vctrl]"
    return [join $lines \n]
}

# Reference as a PWL: edges every period from the first one up to stop, each
# delayed by the step once it falls after step_at.
proc loopdeck::reference_pwl {first stop step_at} {
    variable tref
    variable step_delay
    variable vdd
    set edge 100e-12
    set points [list 0 0]
    for {set k 0} {1} {incr k} {
        set rise [expr {$first + $k * $tref}]
        if {$rise >= $step_at} {
            set rise [expr {$rise + $step_delay}]
        }
        if {$rise > $stop} {
            break
        }
        set fall [expr {$rise + $tref / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $vdd \
            [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge}]] 0
    }
    return "pwl([join $points { }])"
}

proc loopdeck::align_run {name band amp vctrl stop} {
    variable max_step
    variable probe
    set control [join [list ".control" "save v(ref_in) v(div_out) v(xpll.outp) v(xpll.outn)" \
        "tran 10p $stop 0 $max_step" "let vd = v(xpll.outp) - v(xpll.outn)" \
        "wrdata $name.txt v(ref_in) v(div_out) vd" ".endc" ".end"] \n]
    bench::ngspice $name "[loop_deck $band $amp $probe 0 $vctrl]\n$control"
    return [bench::read_wrdata [file join $bench::dir $name.txt] {ref div vd}]
}

proc loopdeck::first_divider_edge {wave stop} {
    variable vdd
    foreach t [measure::crossings [dict get $wave time] [dict get $wave div] [expr {$vdd / 2}] rise] {
        if {$t > 8e-9} {
            return $t
        }
    }
    error "loop: the divider gave no edge in the first [expr {round($stop * 1e9)}] ns"
}

# ALIGNMENT
# A first run of the whole transistor loop with the phase detector held off
# finds the divider's first edge, and the reference is then placed so that
# its first edge meets it. The tank's frequency in this deck corrects the
# preset vctrl once if it is more than 0.002 % off. Returns vctrl,
# closed_loop_point {vctrl Hz}, first_ref, first_div, driver_delay and
# divider_phase.
proc loopdeck::align {presets} {
    variable ftarget
    variable vdd
    set band [dict get $presets band]
    set amp [dict get $presets amp]
    set vctrl [dict get $presets vctrl]
    set align_stop 80e-9
    set wave [align_run align $band $amp $vctrl $align_stop]
    set tank [dict create time [dict get $wave time] vd [dict get $wave vd] amp_ok [list 0]]
    lassign [oscillation $tank 40e-9] frequency peak ok
    if {$frequency <= 0} {
        error "loop: the tank does not oscillate in the closed-loop deck"
    }
    set closed_loop_point [list $vctrl $frequency]
    bench::report open_loop_error_pct [expr {($frequency - $ftarget) / $ftarget * 100}]
    if {abs($frequency - $ftarget) > 2e-5 * $ftarget} {
        set vctrl [expr {$vctrl + ($ftarget - $frequency) / [dict get $presets kvco]}]

        # The re-aligned run only times the first divider edge after 8 ns,
        # which comes within one divided period. It stops at 40 ns, and its
        # samples up to there are those of an 80 ns run.
        set align_stop 40e-9
        set wave [align_run realign $band $amp $vctrl $align_stop]
    }
    bench::report preset_vctrl_v $vctrl

    set time [dict get $wave time]
    set driver_delay [expr {[lindex [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise] 0] - 5.05e-9}]
    set first_div [first_divider_edge $wave $align_stop]
    set first_ref [expr {$first_div - $driver_delay - 50e-12}]
    set divider_phase [lockrun::phase_delay $time [dict get $wave vd] $first_div]
    bench::report divider_phase_ns [expr {$divider_phase * 1e9}]
    return [dict create vctrl $vctrl closed_loop_point $closed_loop_point first_ref $first_ref \
        first_div $first_div driver_delay $driver_delay divider_phase $divider_phase]
}

# PHASE ERRORS
# Each reference edge is paired with its divider edge; divider edges after the
# end of the last whole reference cycle have no partner. The reference is
# delayed by the step, so the phase error jumps by minus the step; a bench
# prints the step as the delay that the loop saw.
proc loopdeck::lock_errors {wave step_at} {
    variable vdd
    variable tref
    set time [dict get $wave time]
    set reference [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise]
    set divider [measure::crossings $time [dict get $wave div] [expr {$vdd / 2}] rise]
    set last_ref [lindex $reference end]
    set paired {}
    foreach t $divider {
        if {$t <= $last_ref + $tref / 2} {
            lappend paired $t
        }
    }
    set errors [measure::phase_errors $reference $paired]
    set before {}
    set after {}
    foreach t $reference error $errors {
        if {$t < $step_at} {
            lappend before $error
        } else {
            lappend after $error
        }
    }
    return [dict create reference $reference errors $errors before $before after $after]
}
