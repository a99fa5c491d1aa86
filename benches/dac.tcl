source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]

# CODE SEQUENCE
# Every code in turn, then full-scale steps both ways and the major carry.
# Each code is held for one slot; levels are read at the end of a slot.
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 7 8}
set slot 150e-9
set edge 50e-12
set settle_limit_ns 100

# Inverter inputs carry the inverted bit with 50 ps edges.
set drivers {}
for {set bit 0} {$bit < 4} {incr bit} {
    set points {}
    set previous ""
    set time 0.0
    foreach code $codes {
        set level [expr {(($code >> $bit) & 1) ? 0 : $vdd}]
        if {$previous eq ""} {
            lappend points 0 $level
        } elseif {$level != $previous} {
            lappend points [format %.3fn [expr {$time * 1e9}]] $previous [format %.3fn [expr {($time + $edge) * 1e9}]] $level
        }
        set previous $level
        set time [expr {$time + $slot}]
    }
    append drivers "Vcode_in$bit code_in$bit 0 pwl([join $points { }])\n"
    append drivers "Xcode_drive$bit code_in$bit 0 0 vdd vdd code$bit sky130_fd_sc_hd__inv_1\n"
}
set stop [expr {[llength $codes] * $slot}]
set wave [file join $bench::dir dac.txt]

# The DAC lines are loaded by copies of the core's gate devices, whose drain
# currents are the levels that the core receives.
set deck [subst {* dac: levels, monotonicity and settling of the band and amplitude DACs
[bench::includes]
[bench::kit_cells {inv_1}]
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 $vdd
Ven_in en_in 0 0
Xen_drive en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Xbias vdd 0 en ibias iref vmid bias
XMpump_diode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* CODES
$drivers
* DACS
Xband vdd 0 iref code3 code2 code1 code0 vband band_dac
Xamp vdd 0 iref code3 code2 code1 code0 vamp amp_dac
Cw_vband vband 0 3f
Cw_vamp vamp 0 3f

* CORE GATE LOADS
* Copies of the core's band mirror, its four pair tails and its amplitude share.
Vsense_band vdd band_drain 0
XMband_mirror band_drain vband 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 nrd=0.0806 nrs=0.0806
Vsense_amp vdd amp_drain 0
XMamp_tails amp_drain vamp 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242
XMamp_share vdd vamp 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=3.6 nf=4 ad=0.522 as=0.783 pd=5.92 ps=8.88 nrd=0.0806 nrs=0.0806

.control
tran 0.1n $stop
wrdata $wave i(vsense_band) v(vband) i(vsense_amp) v(vamp)
.endc
.end
}]

bench::ngspice dac $deck
set data [bench::read_wrdata $wave {band_ua vband amp_ua vamp}]
set time [dict get $data time]

# Level of each slot (average over its last 10 ns) and the time after the code
# edge until the line stays within a quarter LSB of that level.
proc slot_levels {time values codes slot} {
    set levels {}
    for {set k 0} {$k < [llength $codes]} {incr k} {
        set sum 0.0
        set count 0
        set from [expr {($k + 1) * $slot - 10e-9}]
        set to [expr {($k + 1) * $slot}]
        foreach t $time x $values {
            if {$t >= $from && $t <= $to} {
                set sum [expr {$sum + $x}]
                incr count
            }
        }
        if {$count == 0} {
            error "dac: no samples at the end of slot $k"
        }
        lappend levels [expr {$sum / $count}]
    }
    return $levels
}

proc settle_ns {time values levels slot tolerance} {
    set worst 0.0
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set start [expr {$k * $slot}]
        set stop [expr {($k + 1) * $slot - 1e-9}]
        set level [lindex $levels $k]
        set last $start
        foreach t $time x $values {
            if {$t > $start && $t <= $stop && abs($x - $level) > $tolerance} {
                set last $t
            }
        }
        set worst [expr {max($worst, ($last - $start) * 1e9)}]
    }
    return $worst
}

set failures {}
foreach dac {band amp} {
    set current {}
    foreach x [dict get $data ${dac}_ua] {
        lappend current [expr {$x * 1e6}]
    }
    set levels [slot_levels $time $current $codes $slot]
    set voltages [slot_levels $time [dict get $data v$dac] $codes $slot]
    set lsb [expr {([lindex $levels 15] - [lindex $levels 0]) / 15.0}]
    if {$lsb <= 0} {
        error "dac: $dac levels do not rise from code 0 to code 15"
    }

    set min_step 1e9
    set max_step -1e9
    for {set code 0} {$code < 16} {incr code} {
        bench::report ${dac}_code${code}_ua [lindex $levels $code]
        bench::report ${dac}_code${code}_mv [expr {[lindex $voltages $code] * 1e3}]
        if {$code > 0} {
            set step [expr {([lindex $levels $code] - [lindex $levels [expr {$code - 1}]]) / $lsb}]
            set min_step [expr {min($min_step, $step)}]
            set max_step [expr {max($max_step, $step)}]
        }
    }
    bench::report ${dac}_lsb_ua $lsb
    bench::report ${dac}_step_min_lsb $min_step
    bench::report ${dac}_step_max_lsb $max_step
    bench::report ${dac}_monotonic [expr {$min_step > 0}]
    if {$min_step <= 0} {
        lappend failures "$dac DAC is not monotonic"
    }

    # Repeated codes must land on the same level.
    foreach {first again} {0 16 15 17 7 18 8 19} {
        set error [expr {abs([lindex $levels $again] - [lindex $levels $first]) / $lsb}]
        if {$error > 0.25} {
            lappend failures "$dac DAC code [lindex $codes $first] returns [format %.2f $error] LSB off"
        }
    }

    set settle [settle_ns $time $current $levels $slot [expr {$lsb / 4}]]
    bench::report ${dac}_settle_ns $settle
    if {$settle > $settle_limit_ns} {
        lappend failures "$dac DAC settles in [format %.1f $settle] ns"
    }
}

# OUTPUT CONDUCTANCE
# The band line must hold at least 1 mS at every code, so that the noise of
# the chain above it is divided down.
set steady {}
foreach code {0 15} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alter vcode_in$bit dc = [expr {(($code >> $bit) & 1) ? 0 : $vdd}]"
    }
    lappend lines "op" "echo \"@fig gm_code$code \$&@m.xband.xmdo.msky130_fd_pr__nfet_01v8\[gm\]\"" \
        "echo \"@fig id_code$code \$&@m.xband.xmdo.msky130_fd_pr__nfet_01v8\[id\]\""
    append steady [join $lines \n] \n
}
set drivers_dc {}
for {set bit 0} {$bit < 4} {incr bit} {
    append drivers_dc "Vcode_in$bit code_in$bit 0 $vdd\n"
    append drivers_dc "Xcode_drive$bit code_in$bit 0 0 vdd vdd code$bit sky130_fd_sc_hd__inv_1\n"
}
set deck_op [string map [list $drivers $drivers_dc "tran 0.1n $stop\nwrdata $wave i(vsense_band) v(vband) i(vsense_amp) v(vamp)" $steady] $deck]
set output [bench::ngspice dac_output $deck_op]
set figures [bench::figures $output]
set gm_min 1e9
foreach code {0 15} {
    set gm [bench::figure $figures gm_code$code]
    set id [bench::figure $figures id_code$code]
    bench::report band_output_code${code}_ms [expr {$gm * 1e3}]
    bench::report band_output_code${code}_gm_per_i [expr {$gm / $id}]
    set gm_min [expr {min($gm_min, $gm)}]
}
if {$gm_min < 1e-3} {
    lappend failures "band DAC output conductance [format %.2f [expr {$gm_min * 1e3}]] mS"
}

bench::report_cpu dac
if {[llength $failures]} {
    error "dac: [join $failures {; }]"
}
