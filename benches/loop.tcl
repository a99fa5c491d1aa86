source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]

bench::setup
set vdd [bench::vdd]
set fref 50e6
set divide 20
set ftarget [expr {$divide * $fref}]
set tref [expr {1.0 / $fref}]

# Loop timing: settle in lock, then a reference phase step
set tstep 0.8e-6
set tstop 2.4e-6
set step_delay 2e-9
set max_step 20e-12

# The pump runs at the code that the logic leaves in ICP.
set icp_code [blocks::logic_reset ICP CODE]

# Mid amplitude code for the band search, where frequency hardly moves with
# the code; the trim below finds the lowest code that the detector accepts.
set start_amp 8
set amp_settle 100e-9

# Tank kick: 50 mV either way about the tank's level at the DC operating
# point, read by tank_dc below before each use.
set kick_cm 0.65

# DRIVERS AND SUPPLIES

# Every static code and clock reaches the IP through a kit inverter fed from
# its own supply, so that the IP's supply current is the IP's alone.
proc code_driver {name node bit} {
    global vdd
    set level [expr {$bit ? 0.0 : $vdd}]
    return "v${name} ${name}_in 0 $level\nx${name} ${name}_in 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_1"
}

proc param_driver {name node} {
    return "v${name} ${name}_in 0 {${name}_level}\nx${name} ${name}_in 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_1"
}

proc clock_driver {name node source} {
    return [join [list \
        "v${name} ${name}_src 0 $source" \
        "x${name}_a ${name}_src 0 0 vdrv vdrv ${name}_mid sky130_fd_sc_hd__inv_1" \
        "x${name}_b ${name}_mid 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_4"] \n]
}

proc code_bits {code} {
    return [list [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# Code inputs are inverted once by their driver, so a driver input at 0 V
# gives a 1 at the IP.
proc code_levels {prefix code} {
    global vdd
    set lines {}
    foreach bit [code_bits $code] index {3 2 1 0} {
        lappend lines "alterparam ${prefix}${index}_level = [expr {$bit ? 0.0 : $vdd}]"
    }
    return [join $lines \n]
}

proc deck_head {title} {
    global vdd
    return [join [list \
        $title \
        [bench::includes blocks/vco.spice blocks/pll.spice] \
        [bench::kit_cells {inv_1 inv_4}] \
        ".options method=trap" \
        "vsupply vdd 0 $vdd" \
        "vdriver vdrv 0 $vdd"] \n]
}

proc params_lines {names} {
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

proc kick_nodes {prefix} {
    global kick_cm
    return "v(${prefix}outp)=[expr {$kick_cm + 0.05}] v(${prefix}outn)=[expr {$kick_cm - 0.05}]"
}

proc open_loop_deck {} {
    global vdd tref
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
    lappend lines "vvc vc_source 0 {vc}"
    lappend lines "xrvc vc_source vc_hold 0 sky130_fd_pr__res_high_po_0p35 l=3.5"
    lappend lines "xlpf 0 vctrl vc_hold preset presetb lpf"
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
proc run_sweep {name points duration} {
    global max_step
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
proc oscillation {wave window} {
    global vdd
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
proc tank_dc {band amp} {
    global vdd
    set control [join [list ".control" [code_levels b $band] [code_levels a $amp] \
        "alterparam vc = [expr {$vdd / 2}]" "reset" "op" \
        "echo \"@fig tank_dc \$&v(outp) \"" ".endc" ".end"] \n]
    set output [bench::ngspice tank_dc "[open_loop_deck]\n$control"]
    return [bench::figure [bench::figures $output] tank_dc]
}

proc window_mean {wave name start} {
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

set kick_cm [tank_dc 8 $start_amp]

# PRESETS: BAND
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

# PRESETS: AMPLITUDE
# Binary search for the lowest code with amp_ok, inside one ngspice session.
# Code 15 is tried first; if it fails, the search ends at 16 (no code).
proc trim_amp {name band} {
    global vdd amp_settle max_step
    set search [list ".control" "save v(outp) v(outn) v(amp_ok)" \
        [code_levels b $band] "alterparam vc = [expr {$vdd / 2}]" \
        "let vdd = $vdd" "let lo = -1" "let hi = 16" "let code = 15" "let tried = 0" \
        "while hi - lo > 1" \
        "  if tried > 0" "    let code = floor((lo + hi) / 2)" "  end" \
        "  let tried = tried + 1"]
    foreach index {3 2 1 0} {
        set weight [expr {1 << $index}]
        lappend search "  let bit = floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}])" \
            "  let level = vdd * (1 - bit)" "  alterparam a${index}_level = \$&level"
    }
    lappend search "  reset" "  tran 10p $amp_settle 0 $max_step" \
        "  let vd = v(outp) - v(outn)" \
        "  meas tran ok find v(amp_ok) at=[expr {$amp_settle - 1e-9}]" \
        "  meas tran swing max vd from=[expr {$amp_settle - 40e-9}] to=$amp_settle" \
        "  echo \"@amp \$&code \$&ok \$&swing\"" \
        "  if ok > vdd / 2" "    let hi = code" \
        "  else" "    let lo = code" "    if code = 15" "      let lo = 16" "    end" "  end" \
        "  destroy all" "end" "echo \"@fig amp_code \$&hi\"" ".endc" ".end"
    set output [bench::ngspice $name "[open_loop_deck]\n[join $search \n]"]
    set amp [expr {int([bench::figure [bench::figures $output] amp_code])}]
    if {$amp > 15} {
        error "loop: no amplitude code of band $band gives amp_ok"
    }
    set swing ""
    foreach line [split $output \n] {
        if {[regexp {^@amp\s+(\S+)\s+(\S+)\s+(\S+)} $line -> code ok peak] && int($code) == $amp} {
            set swing $peak
        }
    }
    return [list $amp $swing]
}

lassign [trim_amp amps $best_band] best_amp amp_peak

# PRESETS: RE-COUNT
# Frequency moves with the amplitude code, so the bands near the first choice
# are counted again at the trimmed code and the nearest is kept.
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
    lassign [trim_amp retrim $best_band] best_amp amp_peak
}
bench::report preset_amp $best_amp %d
bench::report preset_swing_mv [expr {$amp_peak * 1e3}]

# PRESETS: VCTRL
set kick_cm [tank_dc $best_band $best_amp]

# Three points across the middle of the pump's range, fitted by a straight
# line; the closed loop's own frequency corrects what is left.
set controls [list [expr {$vdd / 2 - 0.3}] [expr {$vdd / 2}] [expr {$vdd / 2 + 0.3}]]
set points {}
foreach control $controls {
    lappend points "[code_levels b $best_band]\n[code_levels a $best_amp]\nalterparam vc = $control"
}
set waves [run_sweep tune $points 60e-9]
set sum_v 0.0
set sum_f 0.0
set curve {}
foreach wave $waves control $controls {
    lassign [oscillation $wave 20e-9] frequency peak ok
    if {$frequency <= 0} {
        error "loop: band $best_band does not oscillate at vctrl $control V"
    }
    lappend curve $control $frequency
    set sum_v [expr {$sum_v + $control}]
    set sum_f [expr {$sum_f + $frequency}]
}
set mean_v [expr {$sum_v / [llength $controls]}]
set mean_f [expr {$sum_f / [llength $controls]}]
set sxy 0.0
set sxx 0.0
foreach {control frequency} $curve {
    set sxy [expr {$sxy + ($control - $mean_v) * ($frequency - $mean_f)}]
    set sxx [expr {$sxx + ($control - $mean_v) ** 2}]
}
set kvco [expr {$sxy / $sxx}]
if {$kvco <= 0} {
    error "loop: band $best_band has no positive gain ($curve)"
}
set preset_vctrl [expr {$mean_v + ($ftarget - $mean_f) / $kvco}]
if {$preset_vctrl < 0.35 || $preset_vctrl > 1.45} {
    error "loop: band $best_band needs vctrl = $preset_vctrl V, outside the pump's range ($curve)"
}
bench::report preset_kvco_mhz_per_v [expr {$kvco / 1e6}]
bench::report kick_cm_v $kick_cm

# CLOSED LOOP
# The divider and the filter start from .ic, the tank from a kick. A first run
# with the phase detector held off finds the divider's first edge, and the
# reference is then placed so that its first edge meets it.

# Divider storage nodes, as fractions of vdd: both divide-by-2 stages with
# q low, and the divide-by-5 in its count 000 with each flip-flop's first
# stage holding what it takes at the next rising clock.
set divider_ic {
    xdiv1.qb 1  xdiv2.qb 1
    xdiv5.q0 0  xdiv5.q1 0  xdiv5.q2 0
    xdiv5.q0b 1 xdiv5.q1b 1 xdiv5.q2b 1
    xdiv5.x0 1  xdiv5.x1 0  xdiv5.x2 0
}

proc ic_nodes {vctrl} {
    global divider_ic vdd
    set nodes [list "v(vctrl)=$vctrl" "v(xpll.xlpf.nc1)=$vctrl" [kick_nodes xpll.]]
    foreach {node value} $divider_ic {
        lappend nodes "v(xpll.$node)=[expr {$value * $vdd}]"
    }
    return [join $nodes { }]
}

proc loop_deck {reference pfd_enable vctrl} {
    global best_band best_amp icp_code vdd
    set lines [list [deck_head "arbgyr loop bench: closed loop"]]
    foreach bit [code_bits $best_band] index {3 2 1 0} {
        lappend lines [code_driver b$index band$index $bit]
    }
    foreach bit [code_bits $best_amp] index {3 2 1 0} {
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

# Reference as a PWL: edges every period from the first one, each delayed by
# the step once it falls after tstep.
proc reference_pwl {first} {
    global tref tstep tstop step_delay vdd
    set edge 100e-12
    set points [list 0 0]
    for {set k 0} {1} {incr k} {
        set rise [expr {$first + $k * $tref}]
        if {$rise >= $tstep} {
            set rise [expr {$rise + $step_delay}]
        }
        if {$rise > $tstop} {
            break
        }
        set fall [expr {$rise + $tref / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $vdd \
            [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge}]] 0
    }
    return "pwl([join $points { }])"
}

# Phase detector held off, one reference edge at 5 ns to time the driver. The
# tank's frequency in the whole loop corrects the preset once if it is more
# than 0.002 % off.
proc align_run {name vctrl} {
    global vdd max_step
    set probe "pwl(0 0 5n 0 5.1n $vdd)"
    set control [join [list ".control" "save v(ref_in) v(div_out) v(xpll.outp) v(xpll.outn)" \
        "tran 10p 80n 0 $max_step" "let vd = v(xpll.outp) - v(xpll.outn)" \
        "wrdata $name.txt v(ref_in) v(div_out) vd" ".endc" ".end"] \n]
    bench::ngspice $name "[loop_deck $probe 0 $vctrl]\n$control"
    return [bench::read_wrdata [file join $bench::dir $name.txt] {ref div vd}]
}

set wave [align_run align $preset_vctrl]
set tank [dict create time [dict get $wave time] vd [dict get $wave vd] amp_ok [list 0]]
lassign [oscillation $tank 40e-9] frequency peak ok
if {$frequency <= 0} {
    error "loop: the tank does not oscillate in the closed-loop deck"
}
bench::report open_loop_error_pct [expr {($frequency - $ftarget) / $ftarget * 100}]
if {abs($frequency - $ftarget) > 2e-5 * $ftarget} {
    set preset_vctrl [expr {$preset_vctrl + ($ftarget - $frequency) / $kvco}]
    set wave [align_run realign $preset_vctrl]
}
bench::report preset_vctrl_v $preset_vctrl

set time [dict get $wave time]
set driver_delay [expr {[lindex [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise] 0] - 5.05e-9}]
set first_div ""
foreach t [measure::crossings $time [dict get $wave div] [expr {$vdd / 2}] rise] {
    if {$t > 8e-9} {
        set first_div $t
        break
    }
}
if {$first_div eq ""} {
    error "loop: the divider gave no edge in the first 80 ns"
}
set first_ref [expr {$first_div - $driver_delay - 50e-12}]

# Main run
set control [join [list ".control" "save v(ref_in) v(div_out) v(vctrl) i(vsupply)" \
    "tran 10p $tstop 0 $max_step" \
    "wrdata lock.txt v(ref_in) v(div_out) v(vctrl) i(vsupply)" ".endc" ".end"] \n]
bench::ngspice lock "[loop_deck [reference_pwl $first_ref] 1 $preset_vctrl]\n$control"
set wave [bench::read_wrdata [file join $bench::dir lock.txt] {ref div vctrl supply}]
set time [dict get $wave time]
set reference [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise]
set divider [measure::crossings $time [dict get $wave div] [expr {$vdd / 2}] rise]

# Divider edges after the end of the last whole reference cycle have no partner.
set last_ref [lindex $reference end]
set paired {}
foreach t $divider {
    if {$t <= $last_ref + $tref / 2} {
        lappend paired $t
    }
}
set errors [measure::phase_errors $reference $paired]

# FIGURES
# The reference is delayed by the step, so the phase error jumps by minus the
# step; step_ns is printed as the delay that the loop saw.
set before {}
set after_step {}
foreach t $reference error $errors {
    if {$t < $tstep} {
        lappend before $error
    } else {
        lappend after_step $error
    }
}
set step [expr {[lindex $before end] - [lindex $after_step 0]}]
set last [measure::last_cycles $errors 10]

set window_stop [lindex $reference end]
set window_start [lindex [measure::last_cycles $reference 11] 0]
set power [measure::mean_power $time [dict get $wave supply] $vdd $window_start $window_stop]

bench::report phase_error_ps [expr {[measure::worst_abs $last] * 1e12}]
bench::report prestep_error_ps [expr {[measure::worst_abs [measure::last_cycles $before 10]] * 1e12}]
bench::report step_ns [expr {$step * 1e9}]
set index [measure::settled $after_step 100e-12]
if {$index >= 0} {
    set settle_edge [lindex $reference [expr {[llength $before] + $index}]]
    bench::report settle_ns [expr {($settle_edge - $tstep) * 1e9}]
}
bench::report vctrl_end_v [lindex [dict get $wave vctrl] end]
bench::report power_mw [expr {$power * 1e3}]

# MODEL AGREEMENT
source [file join [file dirname [info script]] lib agreement.tcl]
agreement::report [dict create band $best_band amp $best_amp icp_code $icp_code vctrl $preset_vctrl curve $curve \
    fref $fref step $step before $before after $after_step]
bench::report_cpu loop
