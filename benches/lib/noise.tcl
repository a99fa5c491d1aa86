namespace eval noise {
    # CORE NODES
    # Found from the netlisted vco_core and its settling run. A node that
    # carries a MOS channel or a resistor and swings at least swing_limit is
    # kicked for a phase-resolved ISF; where its name with one p turned into n
    # is another such node, that one is its mirror half a cycle later and is
    # not kicked. A quieter node is static: it changes the frequency only
    # slowly and gets a static sensitivity. Nodes of capacitors alone carry no
    # noise source.
    variable swing_limit 0.03
    variable kicked {}
    variable mirror {}
    variable static {}
    variable inputs {vband vamp}
    variable supplies {vdd vss}

    # Start: the tank kicked apart
    variable start {outp 0.75 outn 0.65}

    # KICKS AND WINDOWS
    variable kick_charge 0.2e-15   ;# about 1 % of the tank's charge swing
    variable kick_width 20e-12
    variable phases 20
    variable spacing 4             ;# cycles between kicks
    variable settle 40e-9
    variable window 10e-9          ;# static window length
    variable step_levels {vctrl 2e-3 vband 5e-5 vamp 1e-4}   ;# V
    variable static_current 2e-8   ;# A into a static node
    variable bias_points 16
    # 100 steps a cycle rather than 200: both kick runs and the settling run
    # share the step, so its phase error cancels in their difference, and 5 ps
    # moved pn at 1 MHz by 0.3 dB at tt.
    variable max_step 10e-12
    # The static steps read a few ppm of frequency. At 50 steps a cycle their
    # plus and minus runs part by more than that, so they keep 100.
    variable step_points 100       ;# steps a cycle in the static step runs
    # The replica and the band line still creep after the settling run. A
    # step read right after it moved vband's sensitivity by a third, and one
    # 300 ns later still by 15 %, so the steps start 600 ns later.
    variable step_lead 600e-9
    variable sweep_step 20e-12

    variable core {}
}

# NETLIST PARSING

# Body lines of a subcircuit with continuation lines joined, and its ports.
proc noise::subckt {text name} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports ""
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports [string tolower $word]
                }
            }
            continue
        }
        if {[string equal -nocase [lindex $words 0] .ends]} {
            return [list $ports $body]
        }
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} {
            continue
        }
        lappend body [string trim $line]
    }
    error "noise: no complete subcircuit $name in the netlist"
}

# Devices of a subcircuit body: name, kind, cell and nets. A MOS has d g s b,
# a kit resistor r1 r2 and body, a capacitor two plates.
proc noise::devices {body} {
    set result {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        set nets {}
        set cell ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nets [string tolower $word]
        }
        if {[string match x* $name]} {
            set cell [lindex $nets end]
            set nets [lrange $nets 0 end-1]
        }
        switch -glob -- $cell {
            *fet* {set kind mos}
            *res_* {set kind res}
            *cap_* {set kind cap}
            default {
                switch -glob -- $name {
                    r* {set kind res}
                    c* {set kind cap}
                    default {set kind other}
                }
            }
        }
        lappend result [dict create name $name kind $kind cell $cell nets $nets line $line]
    }
    return $result
}

# The two nets a device's noise current flows between
proc noise::channel {device} {
    set nets [dict get $device nets]
    switch [dict get $device kind] {
        mos {return [list [lindex $nets 0] [lindex $nets 2]]}
        res {return [lrange $nets 0 1]}
        default {return {}}
    }
}

proc noise::mirrored {node} {
    variable mirror
    foreach {p n} $mirror {
        if {$node eq $p} {return $n}
        if {$node eq $n} {return $p}
    }
    return ""
}

# PROBE CELLS
# Copies of vco_core and of the vco block that bring the kicked and static
# nodes out as ports, and put a series source between each DAC and the core
# input it drives. The devices are the netlisted ones, unchanged.

proc noise::setup {} {
    variable core
    variable inputs
    variable supplies
    set handle [open $bench::netlist]
    set text [read $handle]
    close $handle
    lassign [subckt $text vco_core] ports body
    set devices [devices $body]
    set nodes {}
    foreach device $devices {
        foreach net [dict get $device nets] {
            if {$net ni $nodes} {
                lappend nodes $net
            }
        }
    }
    set extra {}
    foreach node $nodes {
        if {$node ni $ports} {
            lappend extra $node
        }
    }
    foreach node [concat $inputs $supplies outp outn] {
        if {$node ni $ports} {
            error "noise: vco_core has no port $node"
        }
    }
    set lines [list ".subckt vco_core_probe $ports $extra" {*}$body ".ends vco_core_probe"]

    set handle [open [bench::path blocks vco.spice]]
    set block [read $handle]
    close $handle
    lassign [subckt $block vco] block_ports block_body
    set found 0
    set probe_body {}
    foreach line $block_body {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words end]] ne "vco_core"} {
            lappend probe_body $line
            continue
        }
        set found 1
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "noise: the vco block connects [llength $nets] nets to vco_core, which has [llength $ports] ports"
        }
        set mapped {}
        foreach net $nets port $ports {
            set net [string tolower $net]
            if {$port in $inputs} {
                lappend probe_body "eprobe_$port core_$port $net probe_$port 0 1"
                set net core_$port
            }
            lappend mapped $net
        }
        foreach node $extra {
            lappend mapped core_$node
        }
        lappend probe_body "[lindex $words 0] [join $mapped { }] vco_core_probe"
    }
    if {!$found} {
        error "noise: blocks/vco.spice has no vco_core instance"
    }
    set probe_ports [concat $block_ports [lmap node $extra {string cat core_ $node}] \
        [lmap port $inputs {string cat core_ $port}] [lmap port $inputs {string cat probe_ $port}]]
    lappend lines ".subckt vco_probe $probe_ports" {*}$probe_body ".ends vco_probe"

    set path [file join $bench::dir noise_cells.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set core [dict create ports $ports devices $devices nodes $nodes extra $extra \
        block_ports $block_ports probe_ports $probe_ports cells $path]
}

# Top-level name of a core node in the probe decks
proc noise::top_node {node} {
    variable core
    variable inputs
    if {$node in $inputs || $node in [dict get $core extra]} {
        return core_$node
    }
    if {$node eq "vss"} {
        return 0
    }
    if {$node in [dict get $core ports]} {
        return $node
    }
    error "noise: vco_core has no node $node"
}

# CLASSIFICATION
# From the settling run's swing of every node over its last cycle
proc noise::classify {settled} {
    variable core
    variable swing_limit
    variable kicked
    variable mirror
    variable static
    variable inputs
    variable supplies
    set channel_nodes {}
    foreach device [dict get $core devices] {
        if {[dict get $device kind] ni {mos res}} continue
        lassign [channel $device] a b
        if {$a eq $b} continue
        foreach net [list $a $b] {
            if {$net ni $channel_nodes && $net ni [concat $supplies $inputs vctrl]} {
                lappend channel_nodes $net
            }
        }
    }
    set fast {}
    set static {}
    foreach node [lsort $channel_nodes] {
        if {[dict get $settled swing $node] >= $swing_limit} {
            lappend fast $node
        } else {
            lappend static $node
        }
    }
    set mirror {}
    set twins {}
    foreach group [list $fast $static] {
        foreach node $group {
            for {set i 0} {$i < [string length $node]} {incr i} {
                if {[string index $node $i] eq "p"} {
                    set candidate [string replace $node $i $i n]
                    if {$candidate in $group && $candidate ni $twins} {
                        lappend mirror $node $candidate
                        lappend twins $candidate
                        break
                    }
                }
            }
        }
    }
    set kicked [lmap node $fast {expr {$node in $twins ? [continue] : $node}}]
    set static [lmap node $static {expr {$node in $twins ? [continue] : $node}}]
}

proc noise::describe {} {
    variable kicked
    variable mirror
    variable static
    puts stderr "noise: kicked [join $kicked { }]; mirrored [join $mirror { }]; static [join $static { }]"
}

# OSCILLATOR DECK
# The core with its DACs and bias, loaded by the detector and the output
# buffer. vctrl comes from the real filter held at its preset level, with a
# series source for the tuning window. The divider and sampler are left off,
# because they load only the buffer's output (no change in frequency at 1 ppm).
proc noise::oscillator_deck {title band amp vctrl probes extra} {
    variable start
    variable core
    variable inputs
    set vdd [bench::vdd]
    set lines [list $title [bench::includes] ".include [dict get $core cells]" \
        [bench::kit_cells {inv_1}] ".options method=trap klu" \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" ".param band=$band amp=$amp vc=$vctrl"]

    # Codes through kit inverters, so alterparam on band and amp moves every bit
    foreach code {band amp} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set low [expr {1 << $bit}]
            lappend lines ".param ${code}_bit$bit='floor($code/$low)-2*floor($code/[expr {2 * $low}])'" \
                "v${code}_in$bit ${code}_in$bit 0 {$vdd*(1-${code}_bit$bit)}" \
                "x${code}_drive$bit ${code}_in$bit 0 0 vdrv vdrv $code$bit sky130_fd_sc_hd__inv_1"
        }
    }
    foreach {name net level} [list en en 0 det det_clk 0 preset preset 0 presetb presetb $vdd] {
        lappend lines "v$name ${name}_in 0 $level" \
            "x$name ${name}_in 0 0 vdrv vdrv $net sky130_fd_sc_hd__inv_1"
    }
    lappend lines "xbias vdd 0 en ibias iref vmid bias" \
        "xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" \
        "vvc vc_source 0 {vc}" \
        "xrvc vc_source vc_hold 0 sky130_fd_pr__res_high_po_0p35 l=3.5" \
        "xlpf 0 vctrl_filter vc_hold preset presetb lpf"

    # Probe sources: vctrl in series with the filter and the DAC lines
    # through the probe cell. A probe marked signed follows the node
    # sign_NAME, which the kick runs drive.
    foreach name [concat vctrl $inputs] {
        set spec [expr {[dict exists $probes $name] ? [dict get $probes $name] : 0}]
        if {$spec eq "signed" && $name eq "vctrl"} {
            lappend lines "eprobe_vctrl vctrl vctrl_filter sign_vctrl 0 1"
        } elseif {$spec eq "signed"} {
            lappend lines "eprobe_sign_$name probe_$name 0 sign_$name 0 1"
        } elseif {$name eq "vctrl"} {
            lappend lines "vprobe_vctrl vctrl vctrl_filter $spec"
        } else {
            lappend lines "vprobe_$name probe_$name 0 $spec"
        }
    }
    set ports {}
    foreach port [dict get $core probe_ports] {
        lappend ports [expr {$port eq "vss" ? 0 : $port}]
    }
    lappend lines "xvco [join $ports { }] vco_probe" \
        "xpeak vdd 0 outp outn det_clk amp_ok peakdet" \
        "xbuf vdd 0 outp outn clk_out clk_div outbuf"
    lappend lines {*}$extra
    set ic {}
    foreach {node value} $start {
        lappend ic "v([top_node $node])=$value"
    }
    lappend lines ".ic [join $ic { }]"
    return [join $lines \n]
}

# SETTLING RUN
# The oscillator alone, with every probe at zero. Gives the frequency, the
# phase reference (a rising zero crossing of outp - outn) and every core
# node over the last whole cycle, for the bias points.
proc noise::settle_run {name band amp vctrl} {
    variable settle
    variable max_step
    variable core
    variable bias_points
    set saves {}
    set names {vd}
    foreach node [dict get $core nodes] {
        if {$node eq "vss"} continue
        lappend saves v([top_node $node])
        lappend names $node
    }
    set start [expr {$settle - 12e-9}]
    set control [list ".control" "tran 10p $settle $start $max_step" \
        "let vd = v(outp) - v(outn)" \
        "wrdata $name.txt vd [join $saves { }]" ".endc" ".end"]
    bench::ngspice $name "[oscillator_deck "* noise: settling run" $band $amp $vctrl {} {}]\n[join $control \n]"
    set wave [bench::read_wrdata [file join $bench::dir $name.txt] $names]
    set time [dict get $wave time]
    set rises [measure::crossings $time [dict get $wave vd] 0.0 rise]
    if {[llength $rises] < 6} {
        error "noise: the oscillator gives [llength $rises] cycles in the last 12 ns of the settling run"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    set last [lindex $rises end]
    set first [lindex $rises end-1]
    set peak 0.0
    foreach t $time v [dict get $wave vd] {
        if {$t >= $first} {
            set peak [expr {max($peak, abs($v))}]
        }
    }

    set swing [dict create]
    foreach node [lrange $names 1 end] {
        set low Inf
        set high -Inf
        foreach t $time v [dict get $wave $node] {
            if {$t >= $first} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        dict set swing $node [expr {$high - $low}]
    }

    # Node voltages at equally spaced points of the last whole cycle
    set points {}
    for {set i 0} {$i < $bias_points} {incr i} {
        set t [expr {$first + double($i) / $bias_points * ($last - $first)}]
        set values [dict create vss 0.0]
        foreach node [lrange $names 1 end] {
            dict set values $node [measure::interpolate $time [dict get $wave $node] $t]
        }
        lappend points $values
    }
    return [dict create frequency [expr {1.0 / $period}] period $period reference $last \
        peak $peak points $points swing $swing]
}

# KICK AND STEP RUNS
# One deck runs twice, with every kick or static step of one sign and then
# the other. The difference of the two runs' zero crossings is the response,
# free of even-order terms and of the slow drift they share. The static steps
# run in their own pair, at step_points steps a cycle.

proc noise::pwl {points} {
    set text {}
    foreach {t v} $points {
        lappend text [format %.6e $t] [format %.6e $v]
    }
    return "pwl(0 0 [join $text { }])"
}

# Events of one kind (kick or step) from two cycles after the settling run's
# reference, and the time the run stops
proc noise::schedule {settled kind} {
    variable kicked
    variable phases
    variable spacing
    variable static
    variable inputs
    variable window
    variable step_lead
    set period [dict get $settled period]
    set t [expr {[dict get $settled reference] + 2 * $period}]
    set events {}
    if {$kind eq "kick"} {
        # Phases step by the golden ratio, so that they still cover the cycle
        # evenly when the frequency drifts during the run.
        set golden [expr {(sqrt(5.0) - 1) / 2}]
        foreach node $kicked {
            for {set k 0} {$k < $phases} {incr k} {
                set x [expr {fmod(0.5 / $phases + $k * $golden, 1.0)}]
                lappend events [dict create kind kick node $node time [expr {$t + $x * $period}]]
                set t [expr {$t + $spacing * $period}]
            }
        }
    } elseif {$kind eq "step"} {
        set t [expr {$t + $step_lead}]
        foreach node [concat vctrl $inputs $static] {
            set t [expr {$t + $window / 2}]
            lappend events [dict create kind step node $node time $t stop [expr {$t + $window}]]
            set t [expr {$t + $window}]
        }
    } else {
        error "noise: no event kind '$kind'"
    }
    return [list $events [expr {$t + $spacing * $period}]]
}

# Successive kicks alternate in sign, so the two runs do not drift apart.
proc noise::signed_runs {name band amp vctrl settled kind step} {
    variable inputs
    variable kick_charge
    variable kick_width
    lassign [schedule $settled $kind] events stop

    set waves [dict create]
    set edge 20e-12
    set sign 1
    foreach event $events {
        set node [dict get $event node]
        set t [dict get $event time]
        if {[dict get $event kind] eq "kick"} {
            set sign [expr {-$sign}]
            # A raised-cosine pulse rather than a triangle, whose corners
            # stopped the solver at the detector's input once.
            set peak [expr {2 * $sign * $kick_charge / $kick_width}]
            set pi [expr {acos(-1)}]
            for {set i 0} {$i <= 8} {incr i} {
                set x [expr {$i / 8.0}]
                dict lappend waves $node [expr {$t + ($x - 0.5) * $kick_width}] [expr {$peak * sin($pi * $x) ** 2}]
            }
        } else {
            set level [step_level $node]
            set end [dict get $event stop]
            dict lappend waves $node $t 0 [expr {$t + $edge}] $level $end $level [expr {$end + $edge}] 0
        }
    }
    set extra {".param kick_sign=1"}
    set probes [dict create]
    dict for {node points} $waves {
        lappend extra "vwave_$node wave_$node 0 [pwl $points]"
        if {$node eq "vctrl" || $node in $inputs} {
            lappend extra "esign_$node sign_$node 0 wave_$node 0 {kick_sign}"
            dict set probes $node signed
        } else {
            lappend extra "gkick_$node 0 [top_node $node] wave_$node 0 {kick_sign}"
        }
    }
    set deck [oscillator_deck "* noise: charge kicks and static steps" $band $amp $vctrl $probes $extra]

    set start [expr {[dict get [lindex $events 0] time] - 3 * [dict get $settled period]}]
    foreach sign {1 -1} suffix {plus minus} {
        set control [list ".control" "alterparam kick_sign=$sign" "reset" \
            "tran 10p $stop $start $step" "let vd = v(outp) - v(outn)" \
            "wrdata ${name}_$suffix.txt vd" ".endc" ".end"]
        bench::ngspice ${name}_$suffix "$deck\n[join $control \n]"
    }
    set plus [bench::read_wrdata [file join $bench::dir ${name}_plus.txt] vd]
    set minus [bench::read_wrdata [file join $bench::dir ${name}_minus.txt] vd]
    return [analyse $events $stop $settled $plus $minus]
}

# ISF of every kicked node, as a dict of node to {phase isf ...}
proc noise::kick_run {name band amp vctrl settled} {
    variable max_step
    return [lindex [signed_runs $name $band $amp $vctrl $settled kick $max_step] 0]
}

# Static sensitivity of vctrl, the DAC lines and every static node (Hz/V or Hz/A)
proc noise::step_run {name band amp vctrl settled} {
    variable step_points
    set step [expr {[dict get $settled period] / $step_points}]
    return [lindex [signed_runs $name $band $amp $vctrl $settled step $step] 1]
}

proc noise::step_level {node} {
    variable step_levels
    variable static_current
    if {[dict exists $step_levels $node]} {
        return [dict get $step_levels $node]
    }
    return $static_current
}

proc noise::slope {times values from to} {
    set n 0
    set st 0.0
    set sv 0.0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            incr n
            set st [expr {$st + $t}]
            set sv [expr {$sv + $v}]
        }
    }
    if {$n < 4} {
        error "noise: $n crossings between $from and $to, too few for a slope"
    }
    set mt [expr {$st / $n}]
    set mv [expr {$sv / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sxy [expr {$sxy + ($t - $mt) * ($v - $mv)}]
            set sxx [expr {$sxx + ($t - $mt) ** 2}]
        }
    }
    return [expr {$sxy / $sxx}]
}

proc noise::mean_between {times values from to} {
    set n 0
    set sum 0.0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            incr n
            set sum [expr {$sum + $v}]
        }
    }
    if {$n == 0} {
        error "noise: no crossing between $from and $to"
    }
    return [expr {$sum / $n}]
}

proc noise::all_crossings {wave} {
    set time [dict get $wave time]
    set vd [dict get $wave vd]
    set rises [measure::crossings $time $vd 0.0 rise]
    return [list [lsort -real [concat $rises [measure::crossings $time $vd 0.0 fall]]] $rises]
}

# ISF at each kick and the static sensitivity of each step, from the
# difference D = t(plus) - t(minus) of matching zero crossings.
proc noise::analyse {events stop settled plus minus} {
    variable kick_charge
    variable window
    set pi [expr {acos(-1)}]
    set period [dict get $settled period]
    set frequency [dict get $settled frequency]
    lassign [all_crossings $plus] cross_plus rises
    lassign [all_crossings $minus] cross_minus
    set count [expr {min([llength $cross_plus], [llength $cross_minus])}]
    set centre {}
    set difference {}
    foreach a [lrange $cross_plus 0 $count-1] b [lrange $cross_minus 0 $count-1] {
        if {abs($a - $b) > $period / 4} {
            error "noise: the kick runs drifted apart by more than a quarter cycle at $a s"
        }
        lappend centre [expr {($a + $b) / 2}]
        lappend difference [expr {$a - $b}]
    }

    set isf [dict create]
    set sensitivity [dict create]
    set index 0
    set sign 1
    foreach event $events {
        incr index
        set t [dict get $event time]
        set node [dict get $event node]
        if {[dict get $event kind] eq "kick"} {
            set sign [expr {-$sign}]
            set next [expr {$index < [llength $events] ? [dict get [lindex $events $index] time] : $stop}]
            set before [mean_between $centre $difference [expr {$t - 2 * $period}] [expr {$t - $period / 4}]]
            set after [mean_between $centre $difference [expr {$next - 2 * $period}] [expr {$next - $period / 4}]]
            set previous ""
            set following ""
            foreach r $rises {
                if {$r <= $t} {
                    set previous $r
                } else {
                    set following $r
                    break
                }
            }
            if {$previous eq "" || $following eq ""} {
                error "noise: the kick at $t s has no whole cycle around it"
            }
            set x [expr {($t - $previous) / ($following - $previous)}]
            set h [expr {-2 * $pi * $frequency * $sign * ($after - $before) / (2 * $kick_charge)}]
            dict lappend isf $node $x $h
        } else {
            set end [dict get $event stop]
            set inside [slope $centre $difference [expr {$end - $window / 3}] $end]
            set outside [slope $centre $difference [expr {$t - $window / 3}] $t]
            set middle [slope $centre $difference [expr {$end - 2 * $window / 3}] [expr {$end - $window / 3}]]
            if {abs($middle - $outside) < 0.8 * abs($inside - $outside)} {
                puts stderr "noise: the frequency still moved in the last third of the step on $node, so its sensitivity reads low"
            }
            set level [step_level $node]
            dict set sensitivity $node [expr {-$frequency * ($inside - $outside) / (2 * $level)}]
        }
    }
    return [list $isf $sensitivity]
}

# DEVICE NOISE AT THE BIAS POINTS
# Every core device with a channel is copied once per bias point with its
# terminals held at that point's voltages. Its channel current passes through
# a sense source, and current-controlled sources add every sensed current into
# one output, so each device's contribution to the output noise is its own
# short-circuit noise current (A/rtHz). KLU gives no .noise here, so these
# decks ask for the sparse solver.
proc noise::device_deck {name settled} {
    variable core
    set lines [list "* noise: core devices at the bias points" \
        [bench::includes] ".options method=trap sparse" "vinput input 0 dc 0 ac 1"]
    set chain 0
    set previous 0
    set table {}
    set k 0
    foreach point [dict get $settled points] {
        foreach device [dict get $core devices] {
            set channel [channel $device]
            if {[llength $channel] != 2} continue
            set words [regexp -all -inline {\S+} [dict get $device line]]
            set nets [dict get $device nets]
            set count [llength $nets]
            set instance "x${k}_[dict get $device name]"
            set pins {}
            set index 0
            foreach net $nets {
                set held "n${k}_[dict get $device name]_$net"
                if {$index == 0} {
                    lappend pins "s${k}_[dict get $device name]"
                } else {
                    lappend pins $held
                }
                incr index
            }
            foreach net [lsort -unique $nets] {
                lappend lines "v${k}_[dict get $device name]_$net n${k}_[dict get $device name]_$net 0 dc [format %.6f [dict get $point $net]]"
            }
            lappend lines "vsense_$instance n${k}_[dict get $device name]_[lindex $nets 0] s${k}_[dict get $device name] 0"
            set parameters [lrange $words [expr {1 + $count + ([dict get $device cell] ne "" ? 1 : 0)}] end]
            lappend lines "$instance [join $pins { }] [dict get $device cell] [join $parameters { }]"
            incr chain
            lappend lines "hsum$chain sum$chain $previous vsense_$instance 1"
            set previous sum$chain
            if {$k == 0} {
                lappend table [list [dict get $device name] [dict get $device kind] [group_of $device] {*}$channel]
            }
        }
        incr k
    }
    lappend lines ".control" "noise v($previous) vinput dec 10 1e3 1e9 1" "setplot noise1" \
        "set filetype=ascii" "write $name.raw" ".endc" ".end"
    bench::ngspice $name [join $lines \n]
    return $table
}

# FREQUENCY NOISE OF THE BIAS AND DACS
# The whole oscillator deck at its operating point, with an output that is
# the frequency deviation through the measured sensitivities to the DAC
# lines (Hz/rtHz). Only the DACs and the bias are read from it; the core's
# own devices are counted at their bias points instead.
proc noise::bias_deck {name band amp vctrl sensitivity} {
    variable inputs
    set extra {"vinput input 0 dc 0 ac 1"}
    set previous 0
    foreach input $inputs {
        lappend extra "efm_$input fm_$input $previous [top_node $input] 0 [dict get $sensitivity $input]"
        set previous fm_$input
    }
    set deck [oscillator_deck "* noise: bias and DAC lines" $band $amp $vctrl {} $extra]
    set deck [regsub -line {^\.ic .*$} $deck ""]
    set sparse [string map {".options method=trap klu" ".options method=trap sparse"} $deck]
    if {$sparse eq $deck} {
        error "noise: the oscillator deck has no KLU options line to turn into the sparse solver"
    }
    set deck $sparse
    set control [list ".control" "noise v($previous) vinput dec 10 1e3 1e9 1" "setplot noise1" \
        "set filetype=ascii" "write $name.raw" ".endc" ".end"]
    bench::ngspice $name "$deck\n[join $control \n]"
}

# PUMP NOISE
# Both sources on, as they are during the reset pulse in lock, with the
# output held at the lock point through a sense source (A/rtHz).
proc noise::pump_deck {name vctrl code} {
    set vdd [bench::vdd]
    set lines [list "* noise: pump with both sources on" [bench::includes] \
        [bench::kit_cells {inv_1}] ".options method=trap sparse" \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" "vinput input 0 dc 0 ac 1"]
    foreach {net level} [list en 0 up 0 upb $vdd dn 0 dnb $vdd \
            icp1 [expr {($code >> 1) & 1 ? 0 : $vdd}] icp0 [expr {$code & 1 ? 0 : $vdd}]] {
        lappend lines "v$net ${net}_in 0 $level" "x$net ${net}_in 0 0 vdrv vdrv $net sky130_fd_sc_hd__inv_1"
    }
    lappend lines "xbias vdd 0 en ibias iref vmid bias" \
        "xcp vdd 0 up upb dn dnb ibias icp1 icp0 pump_out cp" \
        "vhold hold 0 $vctrl" "vsense hold pump_out 0" "hout out 0 vsense 1" \
        ".control" "noise v(out) vinput dec 10 1e3 1e9 1" "setplot noise1" \
        "set filetype=ascii" "write $name.raw" ".endc" ".end"
    bench::ngspice $name [join $lines \n]
}

# BUDGET FILES
# Shares: the tank pair (drain and gate on the tank), the FAI's bias mirror
# (channel on static nodes and supplies only), and the rest of the FAI
proc noise::group_of {device} {
    variable static
    variable supplies
    lassign [dict get $device nets] drain gate
    if {[dict get $device kind] eq "mos" && $drain in {outp outn} && $gate in {outp outn}} {
        return pair
    }
    foreach net [channel $device] {
        if {$net ni [concat $static $supplies] && [mirrored $net] ni $static} {
            return fai
        }
    }
    return fai_mirror
}

# isf comes from kick_run, sensitivity from step_run, loops is a list of
# {name fref icp kvco}, and filter a dict of r, c1 and c2.
proc noise::write_budget {folder settled isf sensitivity table loops filter duty} {
    variable mirror
    variable static
    variable supplies
    variable inputs
    variable bias_points
    file mkdir $folder

    set handle [open [file join $folder isf.txt] w]
    dict for {node values} $isf {
        foreach {x h} $values {
            puts $handle "$node [format %.6f $x] [format %.6e $h]"
            set other [mirrored $node]
            if {$other ne ""} {
                puts $handle "$other [format %.6f [expr {fmod($x + 0.5, 1.0)}]] [format %.6e $h]"
            }
        }
    }
    close $handle

    set handle [open [file join $folder devices.txt] w]
    foreach row $table {
        puts $handle [join $row { }]
    }
    close $handle

    set handle [open [file join $folder inputs.txt] w]
    puts $handle "f0_hz [dict get $settled frequency]"
    puts $handle "temp_c [bench::temperature]"
    puts $handle "n 20"
    puts $handle "offset_low_hz 1e4"
    puts $handle "offset_high_hz 25e6"
    puts $handle "reference_dbc -150"
    puts $handle "bias_points $bias_points"
    puts $handle "r_ohm [dict get $filter r]"
    puts $handle "c1_f [dict get $filter c1]"
    puts $handle "c2_f [dict get $filter c2]"
    puts $handle "pump_duty $duty"
    puts $handle "quiet [concat $supplies vctrl $inputs]"
    foreach node $static {
        puts $handle "static $node [dict get $sensitivity $node]"
        set other [mirrored $node]
        if {$other ne ""} {
            puts $handle "static $other [dict get $sensitivity $node]"
        }
    }
    foreach {prefix group} {xbias bias xvco.xband band_dac xvco.xamp amp_dac} {
        puts $handle "group bias $prefix $group"
    }
    foreach {prefix group} {xcp pump xbias pump} {
        puts $handle "group pump $prefix $group"
    }
    foreach loop $loops {
        puts $handle "loop [join $loop { }]"
    }
    close $handle
    foreach raw {core_noise bias_noise pump_noise} {
        file copy -force [file join $bench::dir $raw.raw] [file join $folder $raw.raw]
    }
}

# Runs the budget and returns its figures; its notes go to the bench log.
proc noise::run_budget {folder} {
    set script [bench::path model budget.py]
    if {[catch {exec python3 $script $folder 2>@stderr} output]} {
        error "noise: the budget failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# OSCILLATOR SWEEP
# One session runs every point (a dict of band, amp and vc) with alterparam
# and reset. Frequency and differential peak come from the last 10 ns; a
# point that does not oscillate gives a frequency of zero. The step is 50 a
# cycle at 1 GHz, where 14 ps moved neither the trims nor the loop figures.
proc noise::sweep {name points duration} {
    variable sweep_step
    set control [list ".control"]
    set index 0
    foreach point $points {
        dict for {key value} $point {
            lappend control "alterparam $key=$value"
        }
        lappend control "reset" "tran 10p $duration [expr {$duration - 10e-9}] $sweep_step" \
            "let vd = v(outp) - v(outn)" "let cm = (v(outp) + v(outn)) / 2" \
            "wrdata ${name}_$index.txt vd cm" "destroy all"
        incr index
    }
    lappend control ".endc" ".end"
    bench::ngspice $name "[oscillator_deck "* noise: oscillator sweep" 0 0 0.9 {} {}]\n[join $control \n]"
    set results {}
    for {set i 0} {$i < $index} {incr i} {
        set wave [bench::read_wrdata [file join $bench::dir ${name}_$i.txt] {vd cm}]
        set time [dict get $wave time]
        set vd [dict get $wave vd]
        set cm [expr {[tcl::mathop::+ {*}[dict get $wave cm]] / [llength $time]}]
        set peak 0.0
        foreach v $vd {
            set peak [expr {max($peak, abs($v))}]
        }
        set rises [measure::crossings $time $vd 0.0 rise]
        if {[llength $rises] < 5 || $peak < 0.03} {
            lappend results [dict create frequency 0.0 peak $peak cm $cm]
        } else {
            set frequency [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
            lappend results [dict create frequency $frequency peak $peak cm $cm]
        }
    }
    return $results
}
