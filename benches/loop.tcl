source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib session.tcl]
source [file join [file dirname [info script]] lib lockrun.tcl]
source [file join [file dirname [info script]] lib agreement.tcl]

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
set settle_below 50e-12
set settle_hold 10              ;# reference cycles below settle_below
set check_cycles 5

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
        ".options method=trap klu" \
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

proc open_loop_deck {{control ""}} {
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
# Lowest code with amp_ok, one transient a code in one ngspice session. The
# first trim halves the codes from the middle; a retrim starts at the code the
# first one found, as a neighbouring band needs about the same.
proc amp_probe {code} {
    global vdd amp_settle max_step amp_swings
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

proc trim_amp {name band {guess ""}} {
    global vdd amp_swings
    set amp_swings [dict create]
    session::start $name [open_loop_deck]
    session::command "save v(outp) v(outn) v(amp_ok)"
    foreach line [split [code_levels b $band] \n] {
        session::command $line
    }
    session::command "alterparam vc = [expr {$vdd / 2}]"
    set amp [measure::lowest_passing amp_probe 15 $guess]
    session::finish
    if {$amp > 15} {
        error "loop: no amplitude code of band $band gives amp_ok"
    }
    return [list $amp [dict get $amp_swings $amp]]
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
    lassign [trim_amp retrim $best_band $best_amp] best_amp amp_peak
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

# Reference as a PWL: edges every period from the first one up to stop, each
# delayed by the step once it falls after step_at.
proc reference_pwl {first stop step_at} {
    global tref step_delay vdd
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

# Phase detector held off, one reference edge at 5 ns to time the driver. The
# tank's frequency in the whole loop corrects the preset once if it is more
# than 0.002 % off.
set probe "pwl(0 0 5n 0 5.1n $vdd)"

proc align_run {name vctrl stop} {
    global max_step probe
    set control [join [list ".control" "save v(ref_in) v(div_out) v(xpll.outp) v(xpll.outn)" \
        "tran 10p $stop 0 $max_step" "let vd = v(xpll.outp) - v(xpll.outn)" \
        "wrdata $name.txt v(ref_in) v(div_out) vd" ".endc" ".end"] \n]
    bench::ngspice $name "[loop_deck $probe 0 $vctrl]\n$control"
    return [bench::read_wrdata [file join $bench::dir $name.txt] {ref div vd}]
}

proc first_divider_edge {wave stop} {
    global vdd
    foreach t [measure::crossings [dict get $wave time] [dict get $wave div] [expr {$vdd / 2}] rise] {
        if {$t > 8e-9} {
            return $t
        }
    }
    error "loop: the divider gave no edge in the first [expr {round($stop * 1e9)}] ns"
}

set align_stop 80e-9
set wave [align_run align $preset_vctrl $align_stop]
set tank [dict create time [dict get $wave time] vd [dict get $wave vd] amp_ok [list 0]]
lassign [oscillation $tank 40e-9] frequency peak ok
if {$frequency <= 0} {
    error "loop: the tank does not oscillate in the closed-loop deck"
}
set closed_loop_point [list $preset_vctrl $frequency]
bench::report open_loop_error_pct [expr {($frequency - $ftarget) / $ftarget * 100}]
if {abs($frequency - $ftarget) > 2e-5 * $ftarget} {
    set preset_vctrl [expr {$preset_vctrl + ($ftarget - $frequency) / $kvco}]

    # The re-aligned run only times the first divider edge after 8 ns, which
    # comes within one divided period. It stops at 40 ns, and its samples up to
    # there are those of an 80 ns run.
    set align_stop 40e-9
    set wave [align_run realign $preset_vctrl $align_stop]
}
bench::report preset_vctrl_v $preset_vctrl

set time [dict get $wave time]
set driver_delay [expr {[lindex [measure::crossings $time [dict get $wave ref] [expr {$vdd / 2}] rise] 0] - 5.05e-9}]
set first_div [first_divider_edge $wave $align_stop]
set first_ref [expr {$first_div - $driver_delay - 50e-12}]
set divider_phase [lockrun::phase_delay $time [dict get $wave vd] $first_div]
bench::report divider_phase_ns [expr {$divider_phase * 1e9}]

# PHASE ERRORS
# Each reference edge is paired with its divider edge; divider edges after the
# end of the last whole reference cycle have no partner. The reference is
# delayed by the step, so the phase error jumps by minus the step; step_ns is
# printed as the delay that the loop saw.
proc lock_errors {wave} {
    global vdd tref tstep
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
        if {$t < $tstep} {
            lappend before $error
        } else {
            lappend after $error
        }
    }
    return [dict create reference $reference errors $errors before $before after $after]
}

# SETTLING RUN: VARACTOR LOAD
# The settling run keeps the pump and filter on transistors but not the tank,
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
set deck [join [list [open_loop_deck $source] \
    "vmim mim 0 $source" "xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=$mim_side l=$mim_side" \
    ".control" [code_levels b $best_band] [code_levels a $best_amp] "reset" \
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
    lappend lines [code_driver en en 1] [code_driver icp1 icp1 [expr {($icp_code >> 1) & 1}]] \
        [code_driver icp0 icp0 [expr {$icp_code & 1}]]
    lappend lines [code_driver preset preset 0] [code_driver presetb presetb 1]
    lappend lines [code_driver pfden pfd_en $pfd_enable]
    lappend lines [clock_driver ref ref_in $reference]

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
set model_div [first_divider_edge $wave $stop]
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
set deck [settling_deck [reference_pwl $settle_first_ref $tstop $tstep] 1 $divider_delay]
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
    set settling [lock_errors $wave]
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
bench::ngspice ten "[loop_deck [reference_pwl $ten_first [expr {$ten_last + $tref / 2}] Inf] 1 $preset_vctrl]\n$control"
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
