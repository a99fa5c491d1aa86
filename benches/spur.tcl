source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib session.tcl]
source [file join [file dirname [info script]] lib tank.tcl]

bench::setup
set vdd [bench::vdd]
set vmid [expr {$vdd / 2}]

# SETTINGS
set fref 47.5e6                 ;# lowest reference, where the spur is largest
set divide 20
set target [expr {$divide * $fref}]
set period [expr {1.0 / $fref}]
set amp_code 8
set icp_code [blocks::logic_reset ICP CODE]
set probe_bands {3 12}
set kvco_guess 150e6            ;# only places the two tuning points
set tune_offset 0.08
set vco_stop 300e-9
set settle_limit 2e-3           ;# frequency change between the last two 50 ns windows
set place_tight 2e-4            ;# the same change that ends the vmid point early
set tune_tight 1e-4             ;# and each tuning point
set first_check 100e-9
set check_every 10e-9
set coarse_stop 50e-9
set coarse_step 25e-12
set coarse_margin 0.01          ;# five times the error of a coarse count near the target
set lead_cycles 3
set window_cycles 8
set max_step 14e-12
set icp_design 55e-6            ;# first guess of the pump's gain for the skew search
set mean_limit 50e-9            ;# 1 fC a cycle, 0.1 uA of fundamental

# DRIVERS
# Static codes reach the IP through kit inverters, so each source holds the
# inverse of its bit. Codes that alterparam changes are parameters.
proc code_driver {name node bit} {
    global vdd
    set level [expr {$bit ? 0.0 : $vdd}]
    return "v${name} ${name}_in 0 $level\nx${name} ${name}_in 0 0 vdd vdd $node sky130_fd_sc_hd__inv_1"
}

proc code_bits {code} {
    return [list [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

proc band_params {band} {
    global vdd
    set lines {}
    foreach bit [code_bits $band] index {3 2 1 0} {
        lappend lines "alterparam b${index}_level = [expr {$bit ? 0.0 : $vdd}]"
    }
    return [join $lines \n]
}

# OSCILLATOR AND ITS LOADS
# The same in every deck: the band and amplitude DACs and the core, loaded by
# the detector, the output buffer with the sampler and the first divider.
proc oscillator_lines {band_lines} {
    global amp_code
    set lines [list {*}$band_lines]
    foreach bit [code_bits $amp_code] index {3 2 1 0} {
        lappend lines [code_driver a$index amp$index $bit]
    }
    lappend lines [code_driver det det_clk 0]
    lappend lines "xvco vdd 0 iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn vco"
    lappend lines "xpeak vdd 0 outp outn det_clk amp_ok peakdet"
    lappend lines "xbuf vdd 0 outp outn clk_out clk_div outbuf"
    lappend lines "xdiv1 vdd 0 clk_div div_2 div2_tspc"
    lappend lines "csampler clk_out 0 100f"
    lappend lines "cw_iref iref 0 20f" "cw_vctrl vctrl 0 20f" "cw_clk_div clk_div 0 6f" "cw_div_2 div_2 0 4f"
    lappend lines ".ic v(outp)=0.75 v(outn)=0.65"
    return [join $lines \n]
}

proc deck_head {title} {
    global vdd
    return [join [list $title [bench::includes blocks/vco.spice] [bench::kit_cells {inv_1}] \
        ".options method=trap klu" "vdd vdd 0 $vdd" [code_driver en en 1]] \n]
}

# OSCILLATOR RUNS
# vctrl is the real filter with both preset gates closed onto a bench source,
# because C2 returns the varactors' second-harmonic current. Every point starts
# from the operating point, in one ngspice session. A fine point runs until
# its last two 50 ns windows agree within its tolerance, and its frequency is
# that of the last window. The slice ladder settles with a time constant of
# about 50 ns at every corner, so the last window then lies within about half
# of the tolerance of where it would read at 300 ns. The tuning points set the
# lock point, where the pump's mean current at tt lies near its null and
# moves with a fraction of a millivolt, so they are held twenty times tighter
# than the gate. A point still moving by more than settle_limit at vco_stop
# stops the bench.
proc oscillator_deck {} {
    global vmid
    set band_lines {}
    foreach index {3 2 1 0} {
        lappend band_lines "vb$index b${index}_in 0 {b${index}_level}" \
            "xb$index b${index}_in 0 0 vdd vdd band$index sky130_fd_sc_hd__inv_1"
    }
    set lines [list [deck_head "* spur: oscillator at the lock point"]]
    lappend lines ".param b3_level=0 b2_level=0 b1_level=0 b0_level=0 vc=$vmid"
    lappend lines "xbias vdd 0 en ibias iref vmid_bias bias"
    lappend lines "xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
    lappend lines [code_driver pre preset 1] [code_driver preb presetb 0]
    lappend lines "vvc vc_source 0 {vc}"
    lappend lines "xrvc vc_source vc_hold 0 sky130_fd_pr__res_high_po_0p35 l=3.5"
    lappend lines "xlpf 0 vctrl vc_hold preset presetb lpf"
    lappend lines [oscillator_lines $band_lines]
    lappend lines ".end"
    return [join $lines \n]
}

proc tank_wave {name} {
    session::command "let vd = v(outp) - v(outn)"
    session::command "wrdata $name.txt vd"
    return [bench::read_wrdata [file join $bench::dir $name.txt] {vd}]
}

# Frequency of one point, band and control voltage, run fine to a tolerance
# or coarse. A coarse point runs coarse_stop at coarse_step and reads its last
# 20 ns; it only places bands.
proc oscillator_point {band vc tolerance} {
    global vco_stop max_step settle_limit first_check check_every
    global coarse_stop coarse_step points
    set name point_[llength $points]
    foreach command [concat [split [band_params $band] \n] [list "alterparam vc = $vc" \
            reset "destroy all" "delete all"]] {
        session::command $command
    }
    if {$tolerance eq "coarse"} {
        session::command "tran 10p $coarse_stop 0 $coarse_step"
        set wave [tank_wave $name]
        set time [dict get $wave time]
        set frequency [tank::window_frequency $time [dict get $wave vd] \
            [expr {[lindex $time end] - 20e-9}] [expr {[lindex $time end] * (1 + 1e-12)}]]
        if {$frequency <= 0} {
            error "spur: band $band does not oscillate at vctrl $vc V"
        }
        lappend points [list $band $vc coarse [lindex $time end] $frequency]
        return $frequency
    }

    set check $first_check
    session::command "stop when time > $check"
    session::command "tran 10p $vco_stop 0 $max_step"
    while {1} {
        set wave [tank_wave $name]
        set time [dict get $wave time]
        set end [lindex $time end]
        lassign [tank::last_windows $time [dict get $wave vd] 50e-9] earlier later
        if {[tank::agree $earlier $later $tolerance] || $end >= $vco_stop * (1 - 1e-6)} {
            break
        }
        set check [expr {min($check + $check_every, $vco_stop)}]
        session::command "delete all"
        if {$check < $vco_stop} {
            session::command "stop when time > $check"
        }
        session::command resume
    }
    if {$earlier <= 0 || $later <= 0} {
        error "spur: band $band does not oscillate at vctrl $vc V"
    }
    if {![tank::agree $earlier $later $settle_limit]} {
        error "spur: band $band at vctrl $vc V still moves from $earlier to $later Hz at the end of the run"
    }
    lappend points [list $band $vc $tolerance $end $later]
    return $later
}

# BAND NEAREST THE TARGET AT VMID
# Two bands place the geometric table, then the predicted band and its
# neighbour on the far side of the target are counted and the nearer kept.
# These counts run coarse, because they only choose between bands a step
# apart. Two candidates whose distances from the target differ by less than
# coarse_margin are counted again in full. The kept band is counted in full.
set points {}
session::start oscillator [oscillator_deck]
set coarse [dict create]
foreach band $probe_bands {
    dict set coarse $band [oscillator_point $band $vmid coarse]
}
lassign [dict values $coarse] f_a f_b
set guess [measure::nearest_band [lindex $probe_bands 0] $f_a [lindex $probe_bands 1] $f_b $target]
set candidates [list $guess]
set step [expr {log($f_b / $f_a) / ([lindex $probe_bands 1] - [lindex $probe_bands 0])}]
set position [expr {[lindex $probe_bands 0] + log($target / $f_a) / $step}]
set neighbour [expr {$position > $guess ? $guess + 1 : $guess - 1}]
if {$neighbour >= 0 && $neighbour <= 15} {
    lappend candidates $neighbour
}
foreach band $candidates {
    if {![dict exists $coarse $band]} {
        dict set coarse $band [oscillator_point $band $vmid coarse]
    }
}
set fine [dict create]
set band [lindex $candidates 0]
if {[llength $candidates] == 2} {
    lassign $candidates first second
    set band [tank::nearer $first [dict get $coarse $first] $second [dict get $coarse $second] \
        $target $coarse_margin]
    if {$band eq ""} {
        foreach candidate $candidates {
            dict set fine $candidate [oscillator_point $candidate $vmid $place_tight]
        }
        set band [tank::nearer $first [dict get $fine $first] $second [dict get $fine $second] $target 0.0]
    }
}
if {![dict exists $fine $band]} {
    dict set fine $band [oscillator_point $band $vmid $place_tight]
}
set f_band [dict get $fine $band]

# LOCK POINT AND GAIN
# A secant over two points 0.16 V apart around the expected lock point. If the
# lock point lands outside them, the pair is moved there once.
set centre [expr {$vmid + ($target - $f_band) / $kvco_guess}]
for {set attempt 0} {$attempt < 2} {incr attempt} {
    set centre [expr {max(0.35 + $tune_offset, min(1.35 - $tune_offset, $centre))}]
    set v1 [expr {$centre - $tune_offset}]
    set v2 [expr {$centre + $tune_offset}]
    set f1 [oscillator_point $band $v1 $tune_tight]
    set f2 [oscillator_point $band $v2 $tune_tight]
    lassign [measure::secant_point $v1 $f1 $v2 $f2 $target] lock_vctrl kvco
    if {abs($lock_vctrl - $centre) <= $tune_offset} {
        break
    }
    set centre $lock_vctrl
}
session::finish
foreach point $points {
    puts "spur: point [join $point { }]"
}
if {$lock_vctrl < 0.35 || $lock_vctrl > 1.35} {
    error "spur: band $band locks at vctrl $lock_vctrl V, outside 0.35 to 1.35 V"
}

# PUMP AND FILTER IN LOCK
# The reference and the divider input come from two sources through equal kit
# inverter chains, and the filter starts at the lock point. The divider edge
# is delayed by skew; lock is the skew at which the pump's mean current is
# nil, which the loop itself would find.
proc pump_deck {skew} {
    global vdd period band lock_vctrl icp_code
    set half [expr {$period / 2 - 50e-12}]
    set td 2e-9
    set band_lines {}
    foreach bit [code_bits $band] index {3 2 1 0} {
        lappend band_lines [code_driver b$index band$index $bit]
    }
    set lines [list [deck_head "* spur: pfd, cp and lpf in lock"]]
    lappend lines "vref_src ref_src 0 pulse(0 $vdd $td 50p 50p $half $period)"
    lappend lines "vdiv_src div_src 0 pulse(0 $vdd [expr {$td + $skew}] 50p 50p $half $period)"
    lappend lines "xref_a ref_src 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_1"
    lappend lines "xref_b ref_n 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_1"
    lappend lines "xdiv_a div_src 0 0 vdd vdd div_n sky130_fd_sc_hd__inv_1"
    lappend lines "xdiv_b div_n 0 0 vdd vdd div_out sky130_fd_sc_hd__inv_1"
    lappend lines [code_driver pfden pfd_en 1]
    lappend lines [code_driver icp1 icp1 [expr {($icp_code >> 1) & 1}]] [code_driver icp0 icp0 [expr {$icp_code & 1}]]
    lappend lines [code_driver pre preset 0] [code_driver preb presetb 1]
    lappend lines "xbias vdd 0 en ibias iref vmid bias"
    lappend lines "xpfd vdd 0 ref_in div_out pfd_en up upb dn dnb pfd"
    lappend lines "xcp vdd 0 up upb dn dnb ibias icp1 icp0 pump_out cp"
    lappend lines "vmeter pump_out vctrl 0"
    lappend lines "xlpf 0 vctrl vmid preset presetb lpf"
    lappend lines "cw_ibias ibias 0 8f" "cw_vmid vmid 0 10f" "cw_up up 0 4f" "cw_upb upb 0 4f" \
        "cw_dn dn 0 4f" "cw_dnb dnb 0 4f" "cw_ref_in ref_in 0 12f" "cw_div_out div_out 0 12f"
    lappend lines [oscillator_lines $band_lines]
    lappend lines ".ic v(vctrl)=$lock_vctrl v(xlpf.nc1)=$lock_vctrl"
    return [join $lines \n]
}

set window_start [expr {2e-9 + $lead_cycles * $period}]
set pump_stop [expr {$window_start + $window_cycles * $period + 1e-9}]

# Returns the mean pump current, its fundamental and the fundamental of vctrl.
proc pump_run {name skew} {
    global pump_stop max_step fref window_start window_cycles
    set control [join [list ".control" "save v(vctrl) i(vmeter)" \
        "tran 10p $pump_stop 0 $max_step" "wrdata $name.txt v(vctrl) i(vmeter)" ".endc" ".end"] \n]
    bench::ngspice $name "[pump_deck $skew]\n$control"
    set wave [bench::read_wrdata [file join $bench::dir $name.txt] {vctrl current}]
    set time [dict get $wave time]
    set window_stop [expr {$window_start + $window_cycles / $fref}]
    set mean [measure::average $time [dict get $wave current] $window_start $window_stop]
    set ripple [measure::fundamental $time [dict get $wave current] $fref $window_start $window_cycles]
    set am [measure::fundamental $time [dict get $wave vctrl] $fref $window_start $window_cycles]
    return [list $mean $ripple $am]
}

# Skew search: the first guess takes the design current as the pump's gain,
# and a secant follows. A pump whose mean current does not answer the skew,
# needs more than a quarter period of it, or is still off after three skews
# has no lock point.
set skews [list 0.0]
set runs [list [pump_run lock0 0.0]]
set gain $icp_design
set locked [expr {abs([lindex $runs end 0]) <= $mean_limit}]
while {!$locked} {
    if {[llength $runs] == 3} {
        break
    }
    set skew [expr {[lindex $skews end] - [lindex $runs end 0] * $period / $gain}]
    if {abs($skew) > $period / 4} {
        break
    }
    lappend skews $skew
    lappend runs [pump_run lock[llength $runs] $skew]
    set locked [expr {abs([lindex $runs end 0]) <= $mean_limit}]
    set gain [expr {([lindex $runs end 0] - [lindex $runs end-1 0]) * $period
                    / ([lindex $skews end] - [lindex $skews end-1])}]
    if {!$locked && $gain < 0.1 * $icp_design} {
        break
    }
}
lassign [lindex $runs end] mean ripple am

# FIGURES
# Without a lock point the loop slips, and the carrier is not held at all:
# the bench reports 0 dBc.
bench::report band $band %d
bench::report amp_code $amp_code %d
bench::report f_band_vmid_ghz [expr {$f_band / 1e9}]
bench::report lock_vctrl_v $lock_vctrl
bench::report kvco_mhz_per_v [expr {$kvco / 1e6}]
bench::report lock_held $locked %d
bench::report lock_skew_ps [expr {[lindex $skews end] * 1e12}]
bench::report mean_current_na [expr {$mean * 1e9}]
bench::report ripple_ua [expr {$ripple * 1e6}]
bench::report vctrl_ripple_uv [expr {$am * 1e6}]
if {$locked} {
    bench::report ref_spur_dbc [measure::fm_spur_dbc $kvco $am $fref]
} else {
    bench::report ref_spur_dbc 0.0
}
bench::report_cpu spur
