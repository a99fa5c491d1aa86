source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib settling.tcl]

bench::setup
set vdd [bench::vdd]
set vmid [expr {$vdd / 2}]

# SETTINGS
set table_amp 8                 ;# amplitude code of the band table
set robust_mv 40                ;# differential peak over the last 8 ns
set window 0.40                 ;# tuning window about vmid
set references {47.5e6 50e6 52.5e6}
set divide 20
set count_error 0.016           ;# one count in a 64-cycle window
set layout_factor 0.9           ;# frequency kept for the extracted core
set fine_step 0.1
set settle_tolerance 1e-4
set settle_cycles 20
set steps_per_cycle 50
set count_cycles 7              ;# cycles counted after 26 ns
set top_guess 1.6e9             ;# Hz, first step of the band table

set edges [list 0.35 [expr {$vmid - $window}] $vmid [expr {$vmid + $window}] 1.35]
set fine {}
for {set v [expr {$vmid - 0.45}]} {$v < $vmid + 0.46} {set v [expr {$v + $fine_step}]} {
    lappend fine [format %.3f $v]
}

# DECK
# Every code bit comes from a kit inverter whose input is the inverted level,
# so alterparam on band and amp moves every bit after a reset. The tank sees
# its real loads: output buffer, detector, sampler and first divider.
proc code_drivers {} {
    global vdd
    set lines {}
    foreach code {band amp} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set low [expr {1 << $bit}]
            set high [expr {2 << $bit}]
            lappend lines ".param ${code}_bit$bit='floor($code/$low)-2*floor($code/$high)'" \
                "V${code}_in$bit ${code}_in$bit 0 {$vdd*(1-${code}_bit$bit)}" \
                "X${code}_drive$bit ${code}_in$bit 0 0 vdd vdd $code$bit sky130_fd_sc_hd__inv_1"
        }
    }
    return [join $lines \n]
}

proc deck {title drivers control} {
    global vdd table_amp vmid
    return [subst {* vco: $title
[bench::includes blocks/vco.spice]
[bench::kit_cells {inv_1}]
.options method=trap klu
.param band=4 amp=$table_amp vtune=$vmid

* SUPPLIES
Vdd vdd 0 $vdd
Vsup_vco vdd vdd_vco 0

* BIAS
Ven_in en_in 0 0
Xen_drive en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Xbias vdd 0 en ibias iref vmid bias
XMpump_diode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* CODES
$drivers

* TUNING
* The source, the kit resistor and the kit capacitor stand for the filter
* output. The capacitor (C2, 0.7 pF) is the only return path at the tank's
* second harmonic, which the varactor wells carry, so it moves the frequency.
Vtune tune 0 {vtune}
XRfilter tune vctrl 0 sky130_fd_pr__res_high_po W=0.35 L=29 mult=1
XCfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=18 L=19 MF=1

* OSCILLATOR AND LOADS
Xvco vdd_vco 0 iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn vco
Xbuf vdd 0 outp outn clk_out clk_div outbuf
Csampler clk_out 0 100f
Cdivider clk_div 0 5f
Vdet_in det_in 0 $vdd
Xdet_drive det_in 0 0 vdd vdd det_clk sky130_fd_sc_hd__inv_1
Xpeak vdd 0 outp outn det_clk amp_ok peakdet

* START-UP KICK
* Every run starts from the DC operating point; 30 fC into the tank starts it.
Ikick outn outp pulse(0 100u 0.2n 20p 20p 0.3n 1)

.control
$control
.endc
.end
}]
}

# One transient at the present codes, with its step for 50 steps a cycle of
# the frequency in the shell variable fguess (Hz). It prints frequency,
# differential peak, common mode and power, and measures frequency only once
# the tank is alive, so that no measure can fail. A point whose own period
# asks for a finer step, or for a longer run to hold its count of cycles
# after 26 ns, runs again with that step and length.
set point {
reset
let tstep = 1 / (STEPS * $fguess)
set tstep = "$&tstep"
tran $tstep 40n
let vd = v(outp) - v(outn)
let vs = (v(outp) + v(outn)) / 2
meas tran early_max max vd from=24n to=32n
meas tran early_min min vd from=24n to=32n
meas tran late_max max vd from=32n to=40n
meas tran late_min min vd from=32n to=40n
meas tran cm_avg avg vs from=32n to=40n
meas tran supply_avg avg i(vsup_vco) from=32n to=40n
let swing_early = (early_max - early_min) / 2
let swing = (late_max - late_min) / 2
let swing_mv = swing * 1e3
let power_mw = supply_avg * VDD * 1e3
let alive = 0
if swing_mv >= ROBUST
  if swing >= 0.95 * swing_early
    let alive = 1
  end
end
set alive = "$&alive"
set swing = "$&swing_mv"
set power = "$&power_mw"
set cm = "$&cm_avg"
set f_ghz = "0"
if alive > 0
  meas tran t_first when vd=0 rise=1 td=26n
  meas tran t_second when vd=0 rise=2 td=26n
  let period = t_second - t_first
  let stop = t_first + (CYCLES + 1) * period
  let fine = period / STEPS
  let rerun = 0
  if stop > 40e-9
    let rerun = 1
  end
  if fine < 0.999 * tstep
    let rerun = 1
  end
  if stop < 40e-9
    let stop = 40e-9
  end
  if fine > tstep
    let fine = tstep
  end
  set rerun = "$&rerun"
  if rerun > 0
    set fine = "$&fine"
    set stop = "$&stop"
    tran $fine $stop
    let vd = v(outp) - v(outn)
  end
  meas tran t_first when vd=0 rise=1 td=26n
  meas tran t_last when vd=0 rise=LAST_RISE td=26n
  let f = CYCLES / (t_last - t_first)
  let f_ghz = f / 1e9
  set f_ghz = "$&f_ghz"
  set fguess = "$&f"
  echo "@fig TAG_rerun $rerun"
end
echo "@fig TAG_f $f_ghz"
echo "@fig TAG_alive $alive"
echo "@fig TAG_swing $swing"
echo "@fig TAG_power $power"
echo "@fig TAG_cm $cm"
destroy all
}
set point [string map [list VDD $vdd ROBUST $robust_mv STEPS $steps_per_cycle CYCLES $count_cycles \
    LAST_RISE [expr {$count_cycles + 1}]] $point]

proc sweep {name steps} {
    global point
    set control {}
    foreach {settings tag} $steps {
        append control $settings \n
        if {$tag ne ""} {
            append control [string map [list TAG $tag] $point]
        }
    }
    set output [bench::ngspice $name [deck $name [code_drivers] $control]]
    return [bench::figures $output]
}

proc figure {figures tag what} {
    return [bench::figure $figures ${tag}_$what]
}

# BAND TABLE
# Every band at vmid, at vmid +- the window and at the band edges. The bands
# run from the top down and each from its top edge down, so that every point
# takes its first step from a faster one: the band above at the top edge, or
# the point before.
set steps {}
for {set b 15} {$b >= 0} {incr b -1} {
    if {$b == 15} {
        set first "set fguess = $top_guess"
    } else {
        set first {set fguess = "$ftop"}
    }
    foreach index {4 3 2 1 0} {
        set v [lindex $edges $index]
        set settings "alterparam band = $b\nalterparam vtune = $v"
        if {$index == 4} {
            set settings "$first\n$settings"
        }
        lappend steps $settings b${b}v$index
        if {$index == 4} {
            lappend steps {set ftop = "$fguess"} {}
        }
    }
}
set table [sweep table $steps]

set dead {}
for {set b 0} {$b < 16} {incr b} {
    foreach index {0 1 2 3 4} {
        if {[figure $table b${b}v$index alive] < 1} {
            lappend dead "band $b at [format %.3f [lindex $edges $index]] V"
        }
        set f($b,$index) [figure $table b${b}v$index f]
    }
}
if {[llength $dead]} {
    error "vco: no robust oscillation at amplitude code $table_amp for [join $dead {, }]"
}

for {set b 0} {$b < 16} {incr b} {
    bench::report f_band${b}_ghz $f($b,2)
    bench::report f_band${b}_lo_ghz $f($b,0)
    bench::report f_band${b}_hi_ghz $f($b,4)
    bench::report swing_band${b}_mv [figure $table b${b}v2 swing]
    bench::report power_band${b}_mw [figure $table b${b}v2 power]
}
bench::report range_low_ghz $f(0,0)
bench::report range_high_ghz $f(15,4)
bench::report top_band_hi_ghz $f(15,4)

# Span of each band over its step to the next, and reach within the window
# against half the larger adjacent step plus one count.
set span_min 1e9
set reach_margin_min 1e9
set step_max 0.0
for {set b 0} {$b < 16} {incr b} {
    if {$f($b,2) <= [expr {$b > 0 ? $f([expr {$b - 1}],2) : 0}]} {
        error "vco: band $b is not above band [expr {$b - 1}] at vmid"
    }
    set steps_here {}
    if {$b > 0} {
        lappend steps_here [expr {$f($b,2) / $f([expr {$b - 1}],2) - 1}]
    }
    if {$b < 15} {
        set up [expr {$f([expr {$b + 1}],2) / $f($b,2) - 1}]
        lappend steps_here $up
        set span [expr {($f($b,4) - $f($b,0)) / ($f([expr {$b + 1}],2) - $f($b,2))}]
        set span_min [expr {min($span_min, $span)}]
    }
    set step [tcl::mathfunc::max {*}$steps_here]
    set step_max [expr {max($step_max, $step)}]
    set need [expr {($step / 2 + $count_error) * 100}]
    set down [expr {(1 - $f($b,1) / $f($b,2)) * 100}]
    set up [expr {($f($b,3) / $f($b,2) - 1) * 100}]
    bench::report reach_band${b}_down_pct $down
    bench::report reach_band${b}_up_pct $up
    bench::report reach_band${b}_need_pct $need
    set reach_margin_min [expr {min($reach_margin_min, $down - $need, $up - $need)}]
}
bench::report span_to_step_min $span_min
bench::report step_max_pct [expr {$step_max * 100}]
bench::report reach_margin_min_pct $reach_margin_min

# Bands that calibration keeps for the ends of the reference range, judged at
# vmid. At ff the band below the one for 0.95 GHz must exist; at ss, with the
# frequencies lowered for layout, the band above the one for 1.05 GHz must.
proc nearest {f_ghz} {
    global f
    set best 0
    for {set b 1} {$b < 16} {incr b} {
        if {abs($f($b,2) - $f_ghz) < abs($f($best,2) - $f_ghz)} {
            set best $b
        }
    }
    return $best
}
set low_band [nearest 0.95]
bench::report band_for_0p95 $low_band %d
bench::report bands_below_0p95 $low_band %d
set best 0
for {set b 1} {$b < 16} {incr b} {
    if {abs($f($b,2) * $layout_factor - 1.05) < abs($f($best,2) * $layout_factor - 1.05)} {
        set best $b
    }
}
bench::report band_for_1p05_extracted $best %d
bench::report bands_above_1p05_extracted [expr {15 - $best}] %d

# TUNING CURVES
# Every band whose window reaches into 0.95 to 1.05 GHz, in fine steps, and
# every amplitude code on the two bands nearest 1.0 GHz.
set tuned {}
for {set b 0} {$b < 16} {incr b} {
    if {$f($b,1) <= 1.05 && $f($b,3) >= 0.95} {
        lappend tuned $b
    }
}
if {![llength $tuned]} {
    error "vco: no band tunes into 0.95 to 1.05 GHz"
}
set near [lsort -integer [lrange [lsort -command {apply {{a b} {
    global f
    expr {abs($f($a,2) - 1.0) < abs($f($b,2) - 1.0) ? -1 : 1}
}}} $tuned] 0 1]]
bench::report bands_tuned [llength $tuned] %d

# Each point takes its first step from the table's frequency at the next
# edge above it, or 5 % above the top edge past it.
proc guess {b v} {
    global edges f
    foreach edge $edges index {0 1 2 3 4} {
        if {$edge >= $v - 1e-6} {
            return [expr {$f($b,$index) * 1e9}]
        }
    }
    return [expr {$f($b,4) * 1.05e9}]
}

set steps {}
foreach b $tuned {
    foreach v $fine index [lsearch -all $fine *] {
        lappend steps "set fguess = [guess $b [expr {$v + 1e-3}]]\nalterparam band = $b\nalterparam amp = $table_amp\nalterparam vtune = $v" t${b}v$index
    }
}
foreach b $near {
    for {set a 0} {$a < 16} {incr a} {
        lappend steps "set fguess = [guess $b [expr {$vmid + 1e-3}]]\nalterparam band = $b\nalterparam amp = $a\nalterparam vtune = $vmid" a${a}b$b
    }
}
set curves [sweep curves $steps]

foreach b $tuned {
    set volts {}
    set freqs {}
    foreach v $fine index [lsearch -all $fine *] {
        set fv [figure $curves t${b}v$index f]
        if {$fv <= 0} {
            error "vco: band $b does not oscillate at vctrl $v V"
        }
        lappend volts $v
        lappend freqs $fv
        bench::report tune_band${b}_v[string map {. p} [format %.2f $v]]_ghz $fv
    }
    set curve($b) [list $volts $freqs]
}

# Lock points: the three references, and every hand-off between two tuned
# bands inside 0.95 to 1.05 GHz, one count either side, on both bands.
set kvco_all {}
set lock_v {}
foreach ref $references {
    set target [expr {$ref * $divide / 1e9}]
    set b [nearest $target]
    if {$b ni $tuned} {
        error "vco: band $b, kept for [expr {$ref / 1e6}] MHz, has no tuning curve"
    }
    lassign [measure::lock_point {*}$curve($b) $target] v k
    set name ref[string map {. p} [expr {$ref / 1e6}]]
    bench::report ${name}_band $b %d
    bench::report ${name}_vctrl_v $v
    bench::report ${name}_kvco_mhz_per_v [expr {$k * 1e3}]
    lappend kvco_all [expr {$k * 1e3}]
    lappend lock_v $v
}
set handoffs 0
foreach b $tuned {
    set next [expr {$b + 1}]
    if {$next ni $tuned} continue
    set middle [expr {sqrt($f($b,2) * $f($next,2))}]
    if {$middle < 0.95 || $middle > 1.05} continue
    foreach target [list [expr {$middle * (1 - $count_error)}] [expr {$middle * (1 + $count_error)}]] {
        foreach band [list $b $next] {
            lassign [measure::lock_point {*}$curve($band) $target] v k
            lappend kvco_all [expr {$k * 1e3}]
            lappend lock_v $v
        }
    }
    incr handoffs
}
bench::report handoffs $handoffs %d
set kvco_min [tcl::mathfunc::min {*}$kvco_all]
set kvco_max [tcl::mathfunc::max {*}$kvco_all]
bench::report kvco_lock_min_mhz_per_v $kvco_min
bench::report kvco_lock_max_mhz_per_v $kvco_max
bench::report kvco_lock_ratio [expr {$kvco_max / $kvco_min}]
bench::report lock_vctrl_min_v [tcl::mathfunc::min {*}$lock_v]
bench::report lock_vctrl_max_v [tcl::mathfunc::max {*}$lock_v]

# Swing, frequency and power per amplitude code
foreach b $near {
    set lowest -1
    for {set a 0} {$a < 16} {incr a} {
        foreach what {swing f power} unit {mv ghz mw} {
            bench::report amp${a}_band${b}_$unit [figure $curves a${a}b$b $what]
        }
        if {$lowest < 0 && [figure $curves a${a}b$b alive] > 0} {
            set lowest $a
        }
    }
    bench::report lowest_amp_band$b $lowest %d
    set f4 [figure $curves a4b$b f]
    set f15 [figure $curves a15b$b f]
    if {$f4 > 0 && $f15 > 0} {
        bench::report amp_pull_band${b}_pct [expr {($f15 / $f4 - 1) * 100}]
    }
}

# SETTLING
# A start from the DC operating point, and a band change of four codes onto
# the band nearest 1.0 GHz once a start has had its 300 ns. Each window counts
# settle_cycles cycles and is compared with the mean of the last three.
set target_band [lindex $near 0]
set from_band [expr {$target_band < 8 ? $target_band + 4 : $target_band - 4}]
set change 300e-9
set start_stop 500e-9
set change_stop 800e-9

proc settle_figures {file event} {
    global settle_cycles settle_tolerance
    set wave [bench::read_wrdata [file join $bench::dir $file] {vd}]
    set edges [measure::crossings [dict get $wave time] [dict get $wave vd] 0.0 rise]
    set windows [settling::windows $edges $event $settle_cycles]
    lassign [settling::time $windows $event $settle_tolerance] settle final
    return [list [expr {$settle * 1e9}] $final]
}

proc settle_step {args} {
    global f steps_per_cycle
    set fastest 0.0
    foreach b $args {
        set fastest [expr {max($fastest, $f($b,3))}]
    }
    return [format %.4g [expr {1.0 / ($steps_per_cycle * $fastest * 1e9)}]]
}

set step [settle_step $target_band]
set control "alterparam band = $target_band\nalterparam vtune = $vmid\nreset\ntran $step $start_stop\nlet vd = v(outp) - v(outn)\nwrdata start.txt vd\n"
bench::ngspice start [deck start [code_drivers] $control]
lassign [settle_figures start.txt 0.0] settle final
bench::report settle_band_start $target_band %d
bench::report settle_start_ns $settle
bench::report settle_start_f_ghz [expr {$final / 1e9}]

# The band bits step at the change with 50 ps edges.
set drivers {}
foreach bit {0 1 2 3} {
    set before [expr {($from_band >> $bit) & 1 ? 0 : $vdd}]
    set after [expr {($target_band >> $bit) & 1 ? 0 : $vdd}]
    append drivers "Vband_in$bit band_in$bit 0 pwl(0 $before [format %.3fn [expr {$change * 1e9}]] $before [format %.3fn [expr {$change * 1e9 + 0.05}]] $after)\n"
    append drivers "Xband_drive$bit band_in$bit 0 0 vdd vdd band$bit sky130_fd_sc_hd__inv_1\n"
}
set amp_drivers [lsearch -all -inline -glob [split [code_drivers] \n] *amp*]
append drivers [join $amp_drivers \n]
set step [settle_step $target_band $from_band]
set control "alterparam vtune = $vmid\nreset\ntran $step $change_stop\nlet vd = v(outp) - v(outn)\nwrdata change.txt vd\n"
bench::ngspice change [deck change $drivers $control]
lassign [settle_figures change.txt $change] settle final
bench::report settle_band_from $from_band %d
bench::report settle_band_to $target_band %d
bench::report settle_band_ns $settle
bench::report settle_band_f_ghz [expr {$final / 1e9}]
puts "vco: settling to within [expr {$settle_tolerance * 100}] % in windows of $settle_cycles cycles, against 300 ns: settle_start_ns settle_band_ns"

bench::report_cpu vco
