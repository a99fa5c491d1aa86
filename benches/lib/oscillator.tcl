# The oscillator block in one ngspice session, with its DACs, bias and real
# loads, run point by point from the DC operating point

namespace eval oscillator {
    variable det_period 20e-9
    variable steps_per_cycle 50
    variable window 20e-9           ;# two of these must agree
    variable first_stop 50e-9
    variable extend 10e-9           ;# settle checks this far apart
    variable limit 357e-9           ;# 16 cycles at 47.5 MHz and one window
    variable frequency_tolerance 1e-3
    variable peak_tolerance 0.02
    variable margin_ratio 4.0       ;# detector margin against its last change
    variable robust 0.05            ;# differential peak of a live tank, V
    variable start_stop 40e-9
    variable start_window 10e-9
    variable vectors {}             ;# more vectors written with each point
    variable cache [dict create]
    variable guess [dict create]
    variable runs 0
    variable extensions 0
    variable longest 0.0
    variable unsettled {}
    variable history {}             ;# band, code, vctrl, purpose (1 level, 0 count, -1 start), end, wall s
    variable strobe_first 5.0173e-9
    variable strobe_high 7e-9       ;# width of a read strobe
    variable latch_time 5e-9        ;# amp_ok read this long after a strobe
    variable reads [dict create]    ;# reference to the logic's read time
}

# DECK
# The oscillator block with its DACs and bias, loaded by the detector, the
# output buffer with the sampler and the first divider. vctrl sits on the
# real filter, whose preset gates hold both capacitors at the source vc. A
# differential current pulse of 10 fC kicks the tank at 0.2 ns, standing for
# the noise that starts it on silicon.
#
# Source edges sit at odd times. A time step that divides an edge time
# exactly (14.4 ps and the strobe at 45 ns) made ngspice stop with "timestep
# too small".

proc oscillator::param_driver {name node} {
    return "v$name ${name}_in 0 {${name}_level}\nx$name ${name}_in 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_1"
}

proc oscillator::fixed_driver {name node bit} {
    set level [expr {$bit ? 0.0 : [bench::vdd]}]
    return "v$name ${name}_in 0 $level\nx$name ${name}_in 0 0 vdrv vdrv $node sky130_fd_sc_hd__inv_1"
}

proc oscillator::deck {title} {
    variable det_period
    set vdd [bench::vdd]
    set lines [list "* $title" \
        [bench::includes blocks/vco.spice] [bench::kit_cells {inv_1 inv_4}] \
        ".options method=trap noinit klu" ".param vc=[expr {$vdd / 2}]"]
    foreach code {b a} port {band amp} {
        foreach index {3 2 1 0} {
            lappend lines ".param ${code}${index}_level=$vdd" [param_driver $code$index $port$index]
        }
    }
    lappend lines \
        "vsupply vdd 0 $vdd" \
        "vdriver vdrv 0 $vdd" \
        [fixed_driver en en 1] \
        [fixed_driver preset preset 1] \
        [fixed_driver presetb presetb 0] \
        [strobe_source $vdd] \
        "xdet_a det_src 0 0 vdrv vdrv det_mid sky130_fd_sc_hd__inv_1" \
        "xdet_b det_mid 0 0 vdrv vdrv det_clk sky130_fd_sc_hd__inv_4" \
        "xbias vdd 0 en ibias iref vmid bias" \
        "* pump input on ibias" \
        "xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" \
        "vvc vc_source 0 {vc}" \
        "xrvc vc_source vc_hold 0 sky130_fd_pr__res_high_po_0p35 l=3.5" \
        "xlpf 0 vctrl vc_hold preset presetb lpf" \
        "xvco vdd 0 iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn vco" \
        "xpeak vdd 0 outp outn det_clk amp_ok peakdet" \
        "xbuf vdd 0 outp outn clk_out clk_div outbuf" \
        "xdiv1 vdd 0 clk_div div_2 div2_tspc" \
        "csampler clk_out 0 100f" \
        "* wire loads as in the loop's netlist" \
        "cw_ibias ibias 0 8f" "cw_iref iref 0 20f" "cw_vctrl vctrl 0 20f" \
        "cw_clk_div clk_div 0 6f" "cw_div_2 div_2 0 4f" \
        "ikick outp outn pulse(0 50u 0.2173n 20p 20p 200p 1)" \
        ".end"
    return [join $lines \n]
}

# DETECTOR STROBE
# The logic strobes the detector once, SETTLE_CYCLES reference cycles after a
# code change, and keeps what the latch holds then. The deck strobes every
# det_period until shortly before the first of these read times, so that a
# point whose decision is final can end early, and then once at each
# reference's own read time. A flop's delay (strobe_first's odd part)
# follows each time.

proc oscillator::read_at {references cycles} {
    variable reads
    variable limit
    variable strobe_first
    variable latch_time
    set offset [expr {$strobe_first - 5e-9}]
    set reads [dict create]
    foreach reference $references {
        calibration::check_positive reference $reference
        dict set reads $reference [expr {$cycles / double($reference) + $offset}]
    }
    set limit [expr {[tcl::mathfunc::max {*}[dict values $reads]] + $latch_time}]
    return $reads
}

# Rising edges of the strobe: regular ones, then the read times in order
proc oscillator::strobes {} {
    variable det_period
    variable strobe_first
    variable reads
    variable limit
    set edges {}
    set last $limit
    if {[dict size $reads] > 0} {
        set last [expr {[tcl::mathfunc::min {*}[dict values $reads]] - $det_period}]
    }
    for {set k 0} {$strobe_first + $k * $det_period <= $last} {incr k} {
        lappend edges [expr {$strobe_first + $k * $det_period}]
    }
    return [concat $edges [lsort -real [dict values $reads]]]
}

proc oscillator::strobe_source {vdd} {
    variable det_period
    variable strobe_high
    variable reads
    set edge 97e-12
    if {[dict size $reads] == 0} {
        return "vdet det_src 0 pulse(0 $vdd 5.0173n 97p 97p [expr {$det_period / 2 - $edge}] $det_period)"
    }
    set regular [expr {[llength [strobes]] - [dict size $reads]}]
    set points {0 0}
    foreach rise [strobes] {
        set high [expr {[incr regular -1] >= 0 ? $det_period / 2 : $strobe_high}]
        lappend points [format %.8g $rise] 0 [format %.8g [expr {$rise + $edge}]] $vdd \
            [format %.8g [expr {$rise + $high - $edge}]] $vdd [format %.8g [expr {$rise + $high}]] 0
    }
    return "vdet det_src 0 pwl([join $points { }])"
}

# Last end time at which both margin windows lie under regular strobes, so
# that a point may still end before the logic's read times
proc oscillator::regular_until {} {
    variable reads
    variable limit
    variable det_period
    if {[dict size $reads] == 0} {
        return $limit
    }
    return [expr {[tcl::mathfunc::min {*}[dict values $reads]] - $det_period / 2}]
}

# amp_ok as the latch holds it latch_time after each strobe that the wave has
# passed, in strobe order
proc oscillator::latched {wave} {
    variable latch_time
    set times [dict get $wave time]
    set values [dict get $wave amp_ok]
    set end [lindex $times end]
    set levels {}
    foreach rise [strobes] {
        set t [expr {$rise + $latch_time}]
        if {$t > $end} {
            break
        }
        lappend levels [expr {[measure::interpolate $times $values $t] > [bench::vdd] / 2}]
    }
    return $levels
}

# The level that amp_ok held at the last count strobes, or -1 where it
# changed or fewer strobes have passed
proc oscillator::held {wave count} {
    set levels [latched $wave]
    if {[llength $levels] < $count} {
        return -1
    }
    set last [lrange $levels end-[expr {$count - 1}] end]
    if {[llength [lsort -unique $last]] != 1} {
        return -1
    }
    return [lindex $last 0]
}

# Whether a point whose amp_ok is used may end before the logic's read
# times. A point on the threshold toggles the latch from strobe to strobe
# while its mean margin sits within the strobe ripple, so an early end needs
# the latch to agree with the margin's sign: over two strobes where the
# margin has settled, or over three for amp_ok that has risen. The margin is
# negative where the held peak passes the threshold.
proc oscillator::decided_early {wave end settled} {
    lassign [margins $wave $end] earlier later
    set high [expr {$later < 0}]
    if {$settled && [held $wave 2] == $high} {
        return 1
    }
    return [expr {$high && [held $wave 3] == 1}]
}

# amp_ok at each reference's read time that the wave has reached
proc oscillator::decisions {wave} {
    variable reads
    variable latch_time
    set times [dict get $wave time]
    set result [dict create]
    dict for {reference read} $reads {
        set t [expr {$read + $latch_time}]
        if {$t <= [lindex $times end] * (1 + 1e-9)} {
            dict set result $reference \
                [expr {[measure::interpolate $times [dict get $wave amp_ok] $t] > [bench::vdd] / 2}]
        }
    }
    return $result
}

# SESSION

proc oscillator::start {name title} {
    session::start $name [deck $title]
    session::command op
    return [session::value v(vmid)]
}

proc oscillator::code_commands {prefix code} {
    set vdd [bench::vdd]
    set commands {}
    foreach index {3 2 1 0} {
        set bit [expr {($code >> $index) & 1}]
        lappend commands "alterparam ${prefix}${index}_level = [expr {$bit ? 0.0 : $vdd}]"
    }
    return $commands
}

proc oscillator::prepare {band amp vc} {
    foreach command [concat [code_commands b $band] [code_commands a $amp] [list "alterparam vc = $vc"]] {
        session::command $command
    }
    foreach command {reset "destroy all" "delete all"} {
        session::command $command
    }
}

proc oscillator::write_wave {name} {
    variable vectors
    session::command "let vd = v(outp) - v(outn)"
    set names [concat {vd amp_ok apk athr} [lmap vector $vectors {lindex $vector 0}]]
    set probes [concat {vd v(amp_ok) v(xpeak.apk) v(xpeak.athr)} [lmap vector $vectors {lindex $vector 1}]]
    session::command "wrdata $name.txt [join $probes { }]"
    set wave [bench::read_wrdata [file join $bench::dir $name.txt] $names]
    file delete [file join $bench::dir $name.txt]
    return $wave
}

proc oscillator::window_figures {wave from to} {
    return [calibration::oscillation [dict get $wave time] [dict get $wave vd] $from $to]
}

# Time step from the frequency expected of a point
proc oscillator::time_step {expected} {
    variable steps_per_cycle
    return [format %.3g [expr {1.0 / ($steps_per_cycle * $expected)}]]
}

# A live tank must have grown to a robust swing by the end of the start-up
# window and must not be dying. Two rising crossings in the last window are
# enough, so that the slowest bands at the slow and cold corner (0.42 GHz)
# count as live, while a latched tank does not.
proc oscillator::started {wave} {
    variable start_stop
    variable start_window
    variable robust
    set end $start_stop
    set from [expr {$end - $start_window}]
    set rises 0
    foreach t [measure::crossings [dict get $wave time] [dict get $wave vd] 0.0 rise] {
        if {$t >= $from && $t <= $end} {
            incr rises
        }
    }
    lassign [window_figures $wave $from $end] - peak
    lassign [window_figures $wave [expr {$from - $start_window}] $from] - earlier
    return [expr {$rises >= 2 && $peak >= $robust && $peak >= 0.9 * $earlier}]
}

# DETECTOR DECISION
# Mean of the comparator's input margin (held peak less threshold, after the
# preamplifier) over the last two windows, earlier first. A window is one
# strobe period, so the strobe's ripple falls out of both means.
proc oscillator::margins {wave end} {
    variable window
    foreach name {time apk athr} {
        if {![dict exists $wave $name]} {
            error "oscillator: the wave has no $name"
        }
    }
    set times [dict get $wave time]
    measure::check_samples $times [dict get $wave apk]
    measure::check_samples $times [dict get $wave athr]
    set margin [lmap peak [dict get $wave apk] threshold [dict get $wave athr] {
        expr {$peak - $threshold}
    }]
    set middle [expr {$end - $window}]
    set start [expr {$end - 2 * $window}]
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "oscillator: the wave does not hold two windows before [format %g $end] s"
    }
    return [list [measure::average $times $margin $start $middle] \
        [measure::average $times $margin $middle $end]]
}

# The logic reads amp_ok 16 reference cycles after a code change. A point
# read earlier counts only when the margin is more than margin_ratio times
# its change over the last window, so that a settle whose change shrinks by a
# fifth or more each window can't cross zero before the logic reads.
proc oscillator::decision_settled {earlier later} {
    variable margin_ratio
    measure::check_numbers "detector margin" [list $earlier $later]
    return [expr {abs($later) > $margin_ratio * abs($later - $earlier)}]
}

# RUNS

# Figures of the last window of a wave that ends at end, and whether the
# point has settled there: two windows agree in frequency and swing, and
# for a point whose amp_ok is used (decision 1) the detector's decision has
# settled too. A tank below the robust swing or without a frequency is dead,
# and a dead tank has settled once its swing has halved in a window.
proc oscillator::judge {wave end decision} {
    variable window
    variable frequency_tolerance
    variable peak_tolerance
    variable robust
    measure::check_numbers "end of the wave" [list $end]
    lassign [window_figures $wave [expr {$end - $window}] $end] frequency peak
    lassign [window_figures $wave [expr {$end - 2 * $window}] [expr {$end - $window}]] earlier earlier_peak
    set dead [expr {$peak < $robust || $frequency == 0.0}]
    if {$dead} {
        set steady [expr {$peak < 0.5 * $earlier_peak}]
        set settled $steady
    } else {
        set steady [expr {$earlier > 0
            && abs($frequency - $earlier) <= $frequency_tolerance * $frequency
            && abs($peak - $earlier_peak) <= $peak_tolerance * $peak}]
        set settled $steady
        if {$settled && $decision} {
            set settled [decision_settled {*}[margins $wave $end]]
        }
    }
    return [dict create frequency $frequency peak $peak dead $dead steady $steady settled $settled]
}

# The samples of a wave from the last one at or before from, so that the
# settle checks of a long run read only its last two windows
proc oscillator::recent {wave from} {
    set times [dict get $wave time]
    measure::check_numbers "start of the recent wave" [list $from]
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first <= 0} {
        return $wave
    }
    dict for {name values} $wave {
        dict set wave $name [lrange $values $first end]
    }
    return $wave
}

# One point from the DC operating point. The transient stops after
# first_stop and goes on by extend until the point has settled, or until
# limit. A dead tank gives a frequency of zero. A point whose amp_ok is used
# ends once its frequency and swing have settled and its decision is final
# (decided_early); one that never gets there runs to the logic's last read
# time and gives amp_ok as each reference's read finds it (reads).
#
# The checks sit 10 ns apart, so that a point stops within 10 ns of meeting
# its settle test. Both windows stay 20 ns long, one strobe period each,
# whatever the end time.
proc oscillator::run {band amp vc expected {decision 0}} {
    variable window
    variable first_stop
    variable extend
    variable limit
    variable runs
    variable extensions
    variable longest
    variable unsettled
    variable history
    set wall [clock milliseconds]
    prepare $band $amp $vc
    set step [time_step $expected]
    set stop [expr {min($first_stop, $limit)}]
    if {$stop < $limit} {
        session::command "stop when time > $stop"
    }
    session::command "tran $step $limit 0 $step"
    incr runs
    while {1} {
        set wave [write_wave point]
        set end [lindex [dict get $wave time] end]
        set judged [judge [recent $wave [expr {$end - 2 * $window}]] $end $decision]
        dict with judged {}
        if {$end >= $limit * (1 - 1e-6)} {
            break
        }
        if {!$decision && $settled} {
            break
        }
        if {$decision && $steady && $end <= [regular_until] && [decided_early $wave $end $settled]} {
            break
        }
        set stop [expr {min($end + $extend, $limit)}]
        session::command "delete all"
        if {$stop < $limit} {
            session::command "stop when time > $stop"
        }
        session::command resume
        incr extensions
    }
    set longest [expr {max($longest, $end)}]
    lappend history [list $band $amp $vc $decision $end [expr {([clock milliseconds] - $wall) / 1000.0}]]
    if {!$steady} {
        lappend unsettled [list $band $amp $vc]
    }
    if {$dead} {
        set frequency 0.0
    }
    set ok [expr {[lindex [dict get $wave amp_ok] end] > [bench::vdd] / 2}]
    set found [decisions $wave]
    set reads [dict create]
    foreach reference [dict keys $oscillator::reads] {
        dict set reads $reference [expr {[dict exists $found $reference] ? [dict get $found $reference] : $ok}]
    }
    if {[dict size $found] > 0} {
        set ok [dict get $found [lindex [lsort -real [dict keys $found]] 0]]
    }
    return [dict create frequency $frequency peak $peak ok $ok reads $reads settled $steady \
        ended [ending $decision $settled $end] end $end started [started $wave] wave $wave]
}

# How a point ended: count (frequency and swing settled), margin (detector
# decided), risen (amp_ok held high) or read (at the logic's read time)
proc oscillator::ending {decision settled end} {
    variable limit
    if {!$decision} {
        return count
    }
    if {$end >= $limit * (1 - 1e-6)} {
        return read
    }
    return [expr {$settled ? "margin" : "risen"}]
}

# Frequency expected of a band at vctrl from its points run so far, the
# highest over codes at each vctrl: interpolated inside them, extrapolated
# along the top two above them, and the lowest one's below them. A band with
# no point yet takes its guess.
proc oscillator::expected {band vc} {
    variable cache
    variable guess
    measure::check_numbers vctrl [list $vc]
    set highest [dict create]
    dict for {key result} $cache {
        lassign $key other amp volts
        set frequency [dict get $result frequency]
        if {$other != $band || $frequency <= 0} {
            continue
        }
        if {![dict exists $highest $volts] || $frequency > [dict get $highest $volts]} {
            dict set highest $volts $frequency
        }
    }
    if {[dict size $highest] == 0} {
        if {![dict exists $guess $band]} {
            error "oscillator: no frequency guess for band $band"
        }
        return [dict get $guess $band]
    }
    set volts [lsort -real [dict keys $highest]]
    set f_first [dict get $highest [lindex $volts 0]]
    if {$vc <= [lindex $volts 0]} {
        return $f_first
    }
    set index [lsearch -sorted -real -bisect $volts $vc]
    if {$index == [llength $volts] - 1} {
        if {$index == 0} {
            return $f_first
        }
        incr index -1
    }
    set v1 [lindex $volts $index]
    set v2 [lindex $volts [expr {$index + 1}]]
    set f1 [dict get $highest $v1]
    set f2 [dict get $highest $v2]
    set line [expr {$f1 + ($f2 - $f1) * ($vc - $v1) / ($v2 - $v1)}]
    return [expr {$vc > $v2 ? max($f2, $line) : $line}]
}

# Points are kept by band, code and vctrl, so that repeated counts and the
# figures share runs. A point first run for its frequency alone runs again
# when its amp_ok is wanted. The frequency expected there, with 5 % to
# spare, sets the time step.
proc oscillator::point {band amp vc {purpose count}} {
    variable cache
    variable guess
    if {$purpose ni {count level}} {
        error "oscillator: purpose must be count or level, not $purpose"
    }
    set decision [expr {$purpose eq "level"}]
    set key [list $band $amp [format %.4f $vc]]
    if {![dict exists $cache $key] || ($decision && ![dict get $cache $key decision])} {
        set result [run $band $amp $vc [expr {1.05 * [expected $band $vc]}] $decision]
        dict set result decision $decision
        dict unset result wave
        dict set cache $key $result
        if {[dict get $result frequency] > 0} {
            dict set guess $band [dict get $result frequency]
        }
    }
    return [dict get $cache $key]
}

proc oscillator::starts {band amp vc} {
    variable start_stop
    variable guess
    variable history
    set wall [clock milliseconds]
    prepare $band $amp $vc
    set step [time_step [expr {1.05 * [dict get $guess $band]}]]
    session::command "tran $step $start_stop 0 $step"
    set result [started [write_wave start]]
    lappend history [list $band $amp $vc -1 $start_stop [expr {([clock milliseconds] - $wall) / 1000.0}]]
    return $result
}
