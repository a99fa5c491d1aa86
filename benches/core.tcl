source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib session.tcl]
source [file join [file dirname [info script]] lib calibration.tcl]
source [file join [file dirname [info script]] lib settling.tcl]
source [file join [file dirname [info script]] lib tank.tcl]

bench::setup
set vdd [bench::vdd]

# SETTINGS
set amp_code 15
set edge_low 0.35
set edge_high 1.45
set center 1.0e9
set range_low 0.95e9
set range_high 1.05e9
set steps_per_cycle 50
set window_cycles 10            ;# cycles a settle window
set tolerance 1e-4              ;# every settled window within this of the final
set settle_limit 400e-9         ;# a start may take up to 300 ns
set first_settle {100e-9 200e-9} ;# guesses for band 0, at the low end and after the step
set robust 0.05                 ;# differential peak of a live tank, V
set first_guess 1.2e9           ;# above band 0 at its top end at every corner, sets its step
set spare 1.02

# DESIGN CURRENTS
# Each iref copy in the DACs (W 2 L 1) carries 10 uA. The band DAC feeds four
# of them into a chain of four mirrors, each of which adds its weight fingers
# to its copy when its bit is high, and the last copies its diode four times
# into the output diode. The amplitude DAC steers weights of 5, 10, 20 and
# 40 uA into its diode.
set unit 10e-6
set band_input 4
set band_stages {{23 23 2} {22 22 4} {18 18 7} {16 64 60}}  ;# diode, copy and weight fingers, bits 0 to 3
set amp_weights {0.5 1 2 4}     ;# units, bits 0 to 3

proc band_current {code} {
    global unit band_input band_stages
    calibration::check_code "band code" $code
    set current [expr {$band_input * $unit}]
    foreach stage $band_stages bit {0 1 2 3} {
        lassign $stage diode copy weight
        set fingers [expr {($code >> $bit) & 1 ? $copy + $weight : $copy}]
        set current [expr {$current * $fingers / double($diode)}]
    }
    return $current
}

proc amp_current {code} {
    global unit amp_weights
    calibration::check_code "amplitude code" $code
    set current 0.0
    foreach weight $amp_weights bit {0 1 2 3} {
        if {($code >> $bit) & 1} {
            set current [expr {$current + $weight * $unit}]
        }
    }
    return $current
}

# DECK
# Kit devices only around the drawn core. The junction areas follow the
# schematics' own expressions.
proc kit_fet {name drain gate source body type width length fingers} {
    set half [expr {$width / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [format "x%s %s %s %s %s sky130_fd_pr__%s_01v8 L=%g W=%g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g nrd=%.6g nrs=%.6g sa=0 sb=0 sd=0" \
        $name $drain $gate $source $body $type $length $width $fingers \
        [expr {$drains * $half * 0.29}] [expr {$sources * $half * 0.29}] \
        [expr {2 * $drains * ($half + 0.29)}] [expr {2 * $sources * ($half + 0.29)}] \
        [expr {0.29 / $width}] [expr {0.29 / $width}]]
}

proc kit_res {name a b length {width 0.35}} {
    return "x$name $a $b 0 sky130_fd_pr__res_high_po W=$width L=$length"
}

proc kit_cap {name a b side} {
    return "x$name $a $b sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1"
}

proc deck {} {
    global vdd amp_code edge_low
    set lines [list "* core: the drawn oscillator core alone, every band at both ends of the pump's range" \
        [bench::includes] \
        ".options method=trap noinit klu" \
        ".param iband=[band_current 0] iamp=[amp_current $amp_code]" \
        "vsupply vdd 0 $vdd"]

    lappend lines "* BAND AND AMPLITUDE LINES" \
        "* The DAC outputs are PMOS mirrors, so a current into a copy of each output" \
        "* diode stands for them." \
        "iband vdd vband {iband}" \
        [kit_fet band_diode vband vband 0 0 nfet 16 0.5 8] \
        "iamp vdd vamp {iamp}" \
        [kit_fet amp_diode vamp vamp 0 0 nfet 4 0.3 1]

    lappend lines "* CONTROL" \
        "* C2 of the filter is the return path at the tank's second harmonic, which" \
        "* the varactor wells carry. A short resistor lets vctrl follow its source" \
        "* within a few ns when it steps." \
        "vvc vc_source 0 $edge_low" \
        [kit_res vc vc_source vctrl 3.5] \
        [kit_cap c2 vctrl 0 18.56]

    lappend lines "* CORE" \
        "xcore vdd 0 vctrl outp outn vband vamp vco_core" \
        "* wire loads of the oscillator block" \
        "cw_outp outp 0 6f" "cw_outn outn 0 6f" "cw_vband vband 0 3f" "cw_vamp vamp 0 3f"

    lappend lines "* DETECTOR INPUT" \
        "* Couplers, gate bias and rectifiers of peakdet. A resistor stands for the" \
        "* sink's 1.3 uA at the DC level of pk (0.37 V at tt)." \
        [kit_res det_top vdd det_vb 160] [kit_res det_bottom det_vb 0 200] [kit_cap det_vb det_vb 0 16] \
        [kit_cap det_cp outp det_gp 5] [kit_cap det_cn outn det_gn 5] \
        [kit_res det_bp det_vb det_gp 30] [kit_res det_bn det_vb det_gn 30] \
        [kit_fet det_rp vdd det_gp det_pk 0 nfet 5 0.5 1] [kit_fet det_rn vdd det_gn det_pk 0 nfet 5 0.5 1] \
        [kit_cap det_hold det_pk 0 8] [kit_res det_sink det_pk 0 286]

    lappend lines "* BUFFER INPUT" \
        "* Couplers, gate bias and both input pairs of outbuf with their tails and" \
        "* mirror loads." \
        [kit_res buf_top vdd buf_vb 95] [kit_res buf_bottom buf_vb 0 117] \
        [kit_cap buf_cp outp buf_gp 4] [kit_cap buf_cn outn buf_gn 4] \
        [kit_res buf_bp buf_gp buf_vb 60] [kit_res buf_bn buf_gn buf_vb 60]
    foreach pair {a b} plus {gp gn} minus {gn gp} {
        lappend lines \
            [kit_fet buf_${pair}p buf_${pair}o buf_$plus buf_${pair}s 0 nfet 1.5 0.15 1] \
            [kit_fet buf_${pair}n buf_${pair}d buf_$minus buf_${pair}s 0 nfet 1.5 0.15 1] \
            [kit_fet buf_${pair}load buf_${pair}d buf_${pair}d vdd vdd pfet 1.5 0.15 1] \
            [kit_fet buf_${pair}out buf_${pair}o buf_${pair}d vdd vdd pfet 1.5 0.15 1] \
            [kit_res buf_${pair}tail buf_${pair}s 0 17 1]
    }

    lappend lines "* START-UP KICK" \
        "* 10 fC into the tank at 0.2 ns stands for the noise that starts it." \
        "ikick outp outn pulse(0 50u 0.2173n 20p 20p 200p 1)" \
        ".end"
    return [join $lines \n]
}

# RUNS

proc write_wave {} {
    session::command "let vd = v(outp) - v(outn)"
    session::command "wrdata core_wave.txt vd"
    set path [file join $bench::dir core_wave.txt]
    set wave [bench::read_wrdata $path {vd}]
    file delete $path
    return $wave
}

# Looks at the run, paused where the caller expects it to have settled, and
# runs it on until the windows after the event have settled. Each look past
# the first comes as many windows later as settling::progress asks for, at
# the frequency measured so far, and a tank that has not grown to a robust
# swing is looked at again seven windows later. Returns the final frequency,
# the settle time and the differential peak of the last three windows.
proc settle {band vc event window} {
    global window_cycles tolerance settle_limit robust
    set looks 0
    while {1} {
        incr looks
        set wave [write_wave]
        set times [dict get $wave time]
        set values [dict get $wave vd]
        set end [lindex $times end]
        set windows {}
        set peak 0.0
        set edges [measure::crossings $times $values 0.0 rise]
        if {[llength $edges] > 0 && [lindex $edges end] > $event} {
            set windows [settling::windows $edges $event $window_cycles]
        }
        if {[llength $windows] > 0} {
            set window [expr {$window_cycles / [lindex $windows end 1]}]
            lassign [calibration::oscillation $times $values [expr {$end - $window}] $end] - peak
        }
        set latest [expr {$event + $settle_limit + 6 * $window}]
        set last_look [expr {$end >= $latest * (1 - 1e-6)}]
        if {[llength $windows] < 2 || $peak < $robust} {
            if {$last_look} {
                error "core: band $band does not oscillate at vctrl $vc V ([format %.1f [expr {$peak * 1e3}]] mV differential peak at [format %.1f [expr {$end * 1e9}]] ns)"
            }
            set more 7
        } else {
            set more [dict get [settling::progress $windows $tolerance] more]
            if {$more == 0} {
                break
            }
            if {$last_look} {
                error "core: band $band at vctrl $vc V has not settled to [expr {$tolerance * 100}] % by [format %.1f [expr {$end * 1e9}]] ns"
            }
        }
        pause_at [expr {min($latest, $end + $more * $window)}]
        session::command resume
    }
    lassign [settling::time $windows $event $tolerance] settled final
    lassign [calibration::oscillation $times $values [lindex $windows end-3 0] $end] - peak
    return [dict create frequency $final settled $settled peak $peak end $end looks $looks]
}

proc pause_at {time} {
    session::command "delete all"
    session::command "stop when time > [format %.6g $time]"
}

# One band from the DC operating point at the low end, then vctrl stepped to
# the high end once the low end has settled, in one transient. The step is
# set for 50 steps a cycle at the expected top frequency, and the run's stop
# time lies past the longest that both ends may take. Each end is first
# looked at seven windows after it is expected to settle, from the band
# below.
proc band_run {band expected guesses} {
    global steps_per_cycle edge_low edge_high settle_limit window_cycles
    lassign $guesses low_guess high_guess
    foreach command [list "alterparam iband = [band_current $band]" reset "destroy all" \
            "alter vvc dc = $edge_low"] {
        session::command $command
    }
    set step [format %.4g [expr {1.0 / ($steps_per_cycle * $expected)}]]
    set window [expr {$window_cycles / $expected}]
    set longest [expr {2 * ($settle_limit + 40 * $window)}]
    pause_at [expr {$low_guess + 7 * $window}]
    session::command "tran $step [format %.6g $longest] 0 $step"
    set low [settle $band $edge_low 0.0 $window]

    set event [dict get $low end]
    session::command "alter vvc dc = $edge_high"
    pause_at [expr {$event + $high_guess + 7 * $window}]
    session::command resume
    set high [settle $band $edge_high $event $window]
    return [list $step $low $high]
}

# CORE SESSION
session::start core [deck]

set edges [dict create]
set reruns 0
set looks 0
set previous {}
set guesses $first_settle
for {set band 0} {$band < 16} {incr band} {
    if {[llength $previous] == 0} {
        set expected [expr {$spare * $first_guess}]
    } elseif {[llength $previous] == 1} {
        set expected [expr {$spare * 1.05 * [lindex $previous 0]}]
    } else {
        lassign [lrange $previous end-1 end] before last
        set expected [expr {$spare * $last * $last / $before}]
    }
    while {1} {
        lassign [band_run $band $expected $guesses] step low high
        set f_high [dict get $high frequency]
        incr looks [expr {[dict get $low looks] + [dict get $high looks]}]
        if {$f_high * $step * $steps_per_cycle <= 1.0 + 1e-3} {
            break
        }
        puts "core: band $band reached [format %.4f [expr {$f_high / 1e9}]] GHz, above the [format %.4f [expr {$expected / 1e9}]] GHz that set its step, run again"
        set expected [expr {$spare * $f_high}]
        incr reruns
    }
    lappend previous $f_high
    set guesses [list [dict get $low settled] [dict get $high settled]]

    # A band whose step came from a guess ran finer than its neighbours, so
    # each reading is brought to the step that its own top frequency sets,
    # and adjacent bands compare alike.
    set nominal [expr {1.0 / ($steps_per_cycle * $spare * $f_high)}]
    set f_low [tank::trap_frequency [dict get $low frequency] $step $nominal]
    set f_high [tank::trap_frequency $f_high $step $nominal]
    dict set edges $band [list $f_low $f_high]
    bench::report band${band}_current_ua [expr {[band_current $band] * 1e6}]
    bench::report band${band}_vband_v [session::value "v(vband)\[0\]"]
    bench::report band${band}_steps_per_cycle [expr {1.0 / ($step * $f_high)}]
    bench::report band${band}_low_ghz [expr {$f_low / 1e9}]
    bench::report band${band}_high_ghz [expr {$f_high / 1e9}]
    bench::report band${band}_low_settle_ns [expr {[dict get $low settled] * 1e9}]
    bench::report band${band}_high_settle_ns [expr {[dict get $high settled] * 1e9}]
    bench::report band${band}_low_swing_mv [expr {[dict get $low peak] * 1e3}]
    bench::report band${band}_high_swing_mv [expr {[dict get $high peak] * 1e3}]
    bench::report band${band}_end_ns [expr {[dict get $high end] * 1e9}]
    puts "core: band $band done after [format %.0f [bench::elapsed]] s"
}
bench::report vamp_v [session::value "v(vamp)\[0\]"]
bench::report amp_current_ua [expr {[amp_current $amp_code] * 1e6}]
session::finish
bench::report reruns $reruns %d
bench::report looks $looks %d

# ROW FIGURES
set bands [calibration::chain $edges $center]
if {[llength $bands] == 0} {
    error "core: no band covers [expr {$center / 1e9}] GHz"
}
lassign [calibration::span $edges $bands] f_low f_high
lassign [calibration::overlap $edges $range_low $range_high] overlap pair
puts "core: chain [join $bands { }], smallest overlap between bands [join $pair { and }]"
bench::report f_low_ghz [expr {$f_low / 1e9}]
bench::report f_high_ghz [expr {$f_high / 1e9}]
bench::report overlap_pct $overlap
bench::report_cpu core
