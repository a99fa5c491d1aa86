source [file join [file dirname [info script]] lib bench.tcl]
source [bench::path scripts registers.tcl]
source [bench::path model loop.tcl]
source [bench::path benches lib logic_checks.tcl]

set bench::dir [bench::need_env SIGNOFF_DIR]
set misses [logiccheck::read_misses [bench::path benches logic_misses.txt]]
loopmodel::build $bench::dir

# SETTINGS
set registers [registers::read [bench::path rtl registers.tcl]]
set divide $logiccheck::divide
set tmax 40e-12                 ;# prewarped oscillator, 25 steps a cycle at 1 GHz
set release_s 100e-9            ;# rst_n released, loopmodel's default
set lock_limit_s 25e-6          ;# cold start to lock, from the specification
set phase_limit_s 300e-12       ;# locked loop, edge error with the model's 40 ps steps
proc field_reset {register field} {
    foreach item [dict get [registers::find $::registers $register] fields] {
        if {[dict get $item name] eq $field} {
            return [dict get $item reset]
        }
    }
    error "logic: no field $register.$field"
}
set reach [field_reset LOCKCFG REACH]
set start_code [field_reset AMP START]

foreach name {tt ss ff gap weak pull top bottom flat zero} {
    set tables($name) [loopmodel::read_table [bench::path tests cases bands_$name.table]]
}

# CHECKS

set failures {}
set listed_misses {}
set case_failures {}

proc check {condition message} {
    global case_failures
    if {![uplevel 1 [list expr $condition]]} {
        lappend case_failures $message
    }
}

# A calibration that succeeds: released at cal_done with the lowest good
# amplitude code, a band no more than one count farther from the target than
# the nearest band, the final count within reach, and lock in time. The band
# checks run under cal_err too, so a wrong band is never hidden behind it.
proc calibrated {result table fref tstop {band_expected ""}} {
    global reach lock_limit_s phase_limit_s
    set start [logiccheck::reset_end $result]
    set done [loopmodel::first_edge $result cal_done 1 $start]
    check {$done ne ""} "cal_done never rose"
    if {$done eq ""} {
        return
    }
    lassign [logiccheck::codes $result [expr {$done + 1e-9}]] band amp
    check {$band ne "x" && $amp ne "x"} "codes unknown at cal_done"
    if {$band eq "x" || $amp eq "x"} {
        return
    }

    # Release, or cal_err with the logic's own amp_ok as its reason
    set failed [expr {[loopmodel::first_edge $result cal_err 1 $start] ne ""}]
    set lowest [logiccheck::lowest_ok $table $band]
    if {$failed} {
        switch -- [loopmodel::value_at $result amp_ok [expr {$done + 1e-9}]] {
            0 { set reason "amp_ok low at amplitude code $amp on band $band" }
            1 { set reason "count out of reach on band $band" }
            default { set reason "amp_ok unknown on band $band" }
        }
        check 0 "cal_err rose ($reason)"
        check {[loopmodel::first_edge $result preset 0 $start] eq ""} "preset released with cal_err"
        check {[loopmodel::first_edge $result pfd_en 1 $start] eq ""} "pfd_en raised with cal_err"
        check {[loopmodel::first_edge $result lock 1 $start] eq ""} "lock rose with cal_err"
        if {$lowest <= 15} {
            check {$amp == $lowest} "amplitude code $amp, the lowest with amp_ok on band $band is $lowest"
        }
    } else {
        set released [loopmodel::first_edge $result preset 0 $start]
        check {$released ne "" && abs($released - $done) < 1e-9} "preset not released with cal_done"
        set enabled [loopmodel::first_edge $result pfd_en 1 $start]
        check {$enabled ne "" && abs($enabled - $done) < 1e-9} "pfd_en not raised with cal_done"
        check {$amp == $lowest} "amplitude code $amp, the lowest with amp_ok on band $band is $lowest"
    }

    # Band against the table
    set distance [logiccheck::trimmed_distance $table $band $fref]
    set nearest Inf
    for {set other 0} {$other < 16} {incr other} {
        set nearest [expr {min($nearest, [logiccheck::trimmed_distance $table $other $fref])}]
    }
    check {$distance <= $nearest + 1} [format "band %d is %.2f counts from the target, the nearest band %.2f" $band $distance $nearest]
    check {$distance <= $reach + 1} [format "band %d is %.2f counts from the target, beyond the reach of %d" $band $distance $reach]
    if {$band_expected ne ""} {
        check {$band == $band_expected} "band $band where $band_expected was expected"
    }
    if {$failed} {
        return [list $band $amp $done]
    }

    set locked [loopmodel::first_edge $result lock 1 $done]
    check {$locked ne ""} "lock never rose"
    if {$locked ne ""} {
        check {$locked - $start <= $lock_limit_s} [format "lock %.2f us after reset, beyond %.0f us" [expr {($locked - $start) * 1e6}] [expr {$lock_limit_s * 1e6}]]
    }
    check {[loopmodel::first_edge $result lol 1 $start] eq ""} "lol rose"
    lassign [logiccheck::lock_quality $result $tstop] worst counted
    check {$worst <= $phase_limit_s && $counted == 0} [format "loop not locked at the end (edge error %.0f ps, %d cycles slipped in the last us)" [expr {$worst * 1e12}] $counted]
    return [list $band $amp $done $locked]
}

# A calibration that cannot succeed: cal_err with cal_done, nothing released
proc refused {result} {
    set start [logiccheck::reset_end $result]
    set done [loopmodel::first_edge $result cal_done 1 $start]
    set error [loopmodel::first_edge $result cal_err 1 $start]
    check {$done ne ""} "cal_done never rose"
    check {$error ne "" && $done ne "" && abs($error - $done) < 1e-9} "cal_err not raised with cal_done"
    check {[loopmodel::first_edge $result preset 0 $start] eq ""} "preset released"
    check {[loopmodel::first_edge $result pfd_en 1 $start] eq ""} "pfd_en raised"
    check {[loopmodel::first_edge $result lock 1 $start] eq ""} "lock rose"
    if {$done eq ""} {
        return {}
    }
    return [concat [logiccheck::codes $result [expr {$done + 1e-9}]] $done]
}

# CASES

set results {}

proc run_case {name table fref tstop events body} {
    global tmax failures case_failures results misses listed_misses
    set case_failures {}
    set before $bench::cpu
    set params [dict create table $table fref_hz $fref tstop_s $tstop tmax_s $tmax events $events]
    if {[catch {loopmodel::run $bench::dir $name $params} result]} {
        error "logic: case $name did not run: $result"
    }
    set summary [uplevel 1 [list apply [list {result table fref tstop} $body] $result $table $fref $tstop]]
    set sorted [logiccheck::sort_failures $misses $name $case_failures]
    foreach message [dict get $sorted counted] {
        lappend failures "$name: $message"
    }
    set listed [dict get $sorted listed]
    if {$listed ne ""} {
        lappend listed_misses "$name: $listed"
    }
    if {[llength [dict get $sorted counted]]} {
        set verdict FAIL
    } elseif {$listed ne ""} {
        set verdict miss
    } else {
        set verdict pass
    }
    puts [format "case %-22s %s  %s  (%.0f s)" $name $verdict $summary [expr {$bench::cpu - $before}]]
    foreach message [dict get $sorted counted] {
        puts "    $message"
    }
    if {$listed ne ""} {
        puts "    listed miss: $listed"
    }
    if {[dict get $sorted passed] ne ""} {
        puts "    listed miss passed: $name: [dict get $sorted passed]"
    }
    flush stdout
    lappend results $name
}

proc describe {values} {
    lassign $values band amp done locked
    set text "band $band, amplitude $amp"
    if {$done ne ""} {
        append text [format ", cal_done %.2f us" [expr {$done * 1e6}]]
    }
    if {$locked ne ""} {
        append text [format ", lock %.2f us" [expr {$locked * 1e6}]]
    }
    return $text
}

# Cold starts on each corner's table
foreach corner {tt ss ff} {
    foreach fref {47.5e6 50e6 52.5e6} {
        run_case ${corner}_[expr {$fref / 1e6}]MHz $tables($corner) $fref 26e-6 {} {
            describe [calibrated $result $table $fref $tstop]
        }
    }
}

# Worst band hand-off of the typical table inside 0.95 to 1.05 GHz: the
# target midway between two adjacent bands at their trimmed codes, where the
# step is largest.
set worst_ratio 0
for {set band 0} {$band < 15} {incr band} {
    set lower [loopmodel::table_frequency $tables(tt) $band [logiccheck::lowest_ok $tables(tt) $band] 0.9]
    set upper [loopmodel::table_frequency $tables(tt) [expr {$band + 1}] [logiccheck::lowest_ok $tables(tt) [expr {$band + 1}]] 0.9]
    set middle [expr {sqrt($lower * $upper)}]
    if {$middle >= 0.95e9 && $middle <= 1.05e9 && $upper / $lower > $worst_ratio} {
        set worst_ratio [expr {$upper / $lower}]
        set handoff_fref [expr {$middle / $divide}]
        set handoff_band $band
    }
}
bench::report handoff_fref_mhz [expr {$handoff_fref / 1e6}]
bench::report handoff_lower_band $handoff_band
run_case handoff_tt $tables(tt) $handoff_fref 26e-6 {} {
    describe [calibrated $result $table $fref $tstop]
}

# Trim raising the frequency past half a step: band 9 kept, then moved to 8
run_case trim_moves_band $tables(pull) 50e6 26e-6 {} {
    describe [calibrated $result $table $fref $tstop 8]
}

# Target above band 15: the move up is clamped and the reach test passes
run_case past_band_15 $tables(top) 52.5e6 26e-6 {} {
    describe [calibrated $result $table $fref $tstop 15]
}

# Target below band 0: the move down is clamped and the reach test fails
run_case below_band_0 $tables(bottom) 47.5e6 20e-6 {} {
    set values [refused $result]
    check {[lindex $values 0] == 0} "band [lindex $values 0] where band 0 was expected"
    describe $values
}

# Band 0 just above the target: every search count is high, and band 0 is
# found only by counting it as well
run_case band_0_counted $tables(zero) 47.5e6 26e-6 {} {
    describe [calibrated $result $table $fref $tstop 0]
}

# A gap that no band reaches
run_case gap_7_8 $tables(gap) 50e6 20e-6 {} {
    set values [refused $result]
    check {[lindex $values 0] in {7 8}} "band [lindex $values 0] where band 7 or 8 was expected"
    describe $values
}

# An amplitude that never reaches the threshold
run_case weak_amplitude $tables(weak) 50e6 20e-6 {} {
    set values [refused $result]
    check {[lindex $values 1] == 15} "amplitude code [lindex $values 1] where the trim should end at 15"
    describe $values
}

# Oscillator held off the target after release: no lock, then lol
proc held_off {result tstop} {
    set start [logiccheck::reset_end $result]
    set done [loopmodel::first_edge $result cal_done 1 $start]
    check {$done ne "" && [loopmodel::first_edge $result cal_err 1 $start] eq ""} "calibration did not end without cal_err"
    check {[loopmodel::first_edge $result preset 0 $start] ne ""} "preset not released"
    set lost [loopmodel::first_edge $result lol 1 $start]
    check {$lost ne ""} "lol never rose"
    check {[loopmodel::first_edge $result lock 1 $start] eq ""} "lock rose"
    if {$lost ne ""} {
        check {[loopmodel::value_at $result lock $tstop] == 0} "lock set at the end"
        return [format "[describe [logiccheck::codes $result [expr {$done + 1e-9}]]], lol %.2f us" [expr {$lost * 1e6}]]
    }
    return [describe [logiccheck::codes $result $tstop]]
}
set flat_mid [loopmodel::table_frequency $tables(flat) 8 $start_code 0.9]
run_case held_1.2pct_low $tables(flat) [expr {$flat_mid * 1.012 / $divide}] 26e-6 {} {
    held_off $result $tstop
}
run_case held_2.5pct_high $tables(flat) [expr {$flat_mid / 1.025 / $divide}] 26e-6 {} {
    held_off $result $tstop
}

# Two cycles slipped after lock. Three divider cycles are cut from the
# oscillator; the PFD wins one of them back, so the net slip is two.
run_case slip_after_lock $tables(tt) 50e6 23e-6 {{slip 20e-6 3}} {
    set locked [loopmodel::first_edge $result lock 1 0]
    check {$locked ne "" && $locked < 20e-6} "not locked before the slip"
    set slip [logiccheck::net_slip $result 19e-6 $tstop]
    check {$slip == 2} "net slip of $slip cycles, the case needs 2"
    set lost [loopmodel::first_edge $result lol 1 20e-6]
    check {$lost ne "" && $lost < 20e-6 + 2 * 32 / 50e6} "lol not raised within two windows of the slip"
    check {[loopmodel::first_edge $result lol 1 0] eq $lost} "lol rose before the slip"
    check {[loopmodel::value_at $result lock $tstop] == 0} "lock set after lol"
    if {$lost eq ""} {
        return "net slip $slip, no lol"
    }
    return [format "net slip %d, lol %.2f us" $slip [expr {$lost * 1e6}]]
}

# Reset in the middle of the band search
run_case reset_mid_calibration $tables(tt) 50e6 25e-6 {{reset 6e-6 6.2e-6}} {
    check {[loopmodel::value_at $result preset 5.99e-6] == 1 && [loopmodel::value_at $result cal_done 5.99e-6] == 0} "calibration not running when reset came"
    set during 6.1e-6
    set expected [dict create preset 1 pfd_en 0 det_clk 0 lock 0 lol 0 cal_done 0 cal_err 0]
    dict for {signal value} $expected {
        check {[loopmodel::value_at $result $signal $during] eq $value} "$signal is [loopmodel::value_at $result $signal $during] in reset"
    }
    lassign [logiccheck::codes $result $during] band amp
    check {$band == 8 && $amp == $::start_code} "codes $band and $amp in reset"
    check {[loopmodel::bus_at $result {icp1 icp0} $during] == [field_reset ICP CODE]} "icp not at its reset code in reset"
    check {[loopmodel::bus_at $result {rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0} $during] == 0} "rdata not 0 in reset"
    describe [calibrated $result $table $fref $tstop]
}

# Codes written through the registers, then released by hand. The band is the
# tt table's nearest to the 50 MHz target, at its own trimmed code.
set manual_band 0
for {set band 1} {$band < 16} {incr band} {
    if {[logiccheck::trimmed_distance $tables(tt) $band 50e6] < [logiccheck::trimmed_distance $tables(tt) $manual_band 50e6]} {
        set manual_band $band
    }
}
set manual_amp [expr {min(15, [logiccheck::lowest_ok $tables(tt) $manual_band])}]
set manual_events [list \
    [list write 1.0e-6 CTRL 0x02] \
    [list write 1.2e-6 BAND $manual_band] \
    [list write 1.4e-6 AMP [expr {($start_code << 4) | $manual_amp}]] \
    [list write 2.0e-6 CTRL 0x06] \
    [list read 8.5e-6 BAND] \
    [list read 9.0e-6 STATUS]]
run_case manual_registers $tables(tt) 50e6 10e-6 $manual_events {
    set released [loopmodel::first_edge $result preset 0 0]
    check {$released ne "" && abs($released - 2.0e-6) < 60e-9} "preset not released after the write of RELEASE"
    lassign [logiccheck::codes $result 3e-6] band amp
    check {$band == $::manual_band && $amp == $::manual_amp} "codes $band and $amp, written $::manual_band and $::manual_amp"
    check {[loopmodel::first_edge $result cal_done 1 0] eq ""} "cal_done rose in manual mode"
    set locked [loopmodel::first_edge $result lock 1 0]
    check {$locked ne "" && $locked < 8.5e-6} "no lock before the reads"
    set data {rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0}
    check {[loopmodel::bus_at $result $data 8.9e-6] == $::manual_band} "BAND read back as [loopmodel::bus_at $result $data 8.9e-6]"
    set status [loopmodel::bus_at $result $data 9.5e-6]
    check {$status ne "x" && ($status & 0x2f) == 0x01} "STATUS read back as $status"
    if {$locked eq ""} {
        return "band $band, amplitude $amp, no lock"
    }
    return [format "band %d, amplitude %d, lock %.2f us, STATUS %s" $band $amp [expr {$locked * 1e6}] $status]
}

# FIGURES
set unknown [logiccheck::unknown_cases $misses $results]
if {[llength $unknown]} {
    error "logic: listed misses name cases that the bench does not run: [join $unknown {, }]"
}
foreach message $failures {
    puts "failed: $message"
}
foreach message $listed_misses {
    puts "listed miss: $message"
}
bench::report cases [llength $results]
bench::report failures [llength $failures]
bench::report listed_misses [llength $listed_misses]
bench::report_cpu logic
