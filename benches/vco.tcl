source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]

# SETTINGS
set table_amp 8                 ;# amplitude code of the band table
set target_ghz 1.0
set near_low_ghz 0.9            ;# bands searched for their lowest amplitude code
set near_high_ghz 1.1
set robust_mv 60                ;# differential peak over the last 8 ns
set tune_points {0.35 0.4 0.55 0.7 0.85 1.0 1.15 1.3 1.35}
set best_amp_codes {0 1 2 3 4 6 8 11 15}

# The tank is loaded by the output buffer when it is netlisted, otherwise by
# 20 fF a side.
if {[file exists [bench::path build cells outbuf.spice]]} {
    set load_outbuf 1
    set load {Xbuf vdd 0 outp outn clk_out clk_div outbuf
Csampler clk_out 0 100f
Cdivider clk_div 0 5f}
} else {
    set load_outbuf 0
    set load {Cloadp outp 0 20f
Cloadn outn 0 20f}
}

# CODE DRIVERS
# Each code bit comes from a kit inverter whose input is the inverted level,
# so alterparam on band and amp moves every bit after a reset.
set drivers {}
foreach code {band amp} {
    for {set bit 0} {$bit < 4} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append drivers ".param ${code}_bit$bit='floor($code/$low)-2*floor($code/$high)'\n"
        append drivers "V${code}_in$bit ${code}_in$bit 0 {$vdd*(1-${code}_bit$bit)}\n"
        append drivers "X${code}_drive$bit ${code}_in$bit 0 0 vdd vdd $code$bit sky130_fd_sc_hd__inv_1\n"
    }
}

# One transient at the present codes, 50 steps a cycle at 1.4 GHz. It sets
# alive, f_ghz, swing_mv, cm_v and power_mw, and measures frequency only once
# the tank is alive, so that no measure can fail.
set run {
reset
tran 14p 40n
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
let cm_v = cm_avg
let power_mw = supply_avg * VDD * 1e3
let alive = 0
let f_ghz = 0
if swing_mv >= ROBUST
  if swing >= 0.95 * swing_early
    let alive = 1
  end
end
if alive > 0
  meas tran t_first when vd=0 rise=1 td=26n
  meas tran t_last when vd=0 rise=8 td=26n
  let f_ghz = 7 / (t_last - t_first) / 1e9
end
}
if {$load_outbuf} {
    append run "meas tran clk_max max v(clk_out) from=32n to=40n\n"
    append run "meas tran clk_min min v(clk_out) from=32n to=40n\n"
    append run "let clk_swing_v = clk_max - clk_min\n"
} else {
    append run "let clk_swing_v = 0\n"
}
set run [string map [list VDD $vdd ROBUST $robust_mv] $run]

# CONTROL SCRIPT
# Vectors that must outlive the transients are made before the first one, in
# the constant plot; a vector made later is lost at the next analysis.
set control "let fmid = vector(16) * 0\nlet best = 0\nlet error_best = 1e3\nlet error_i = 0\nlet i = 0\nlet lowest = -1\n"

# time of one transient, for planning the loop bench
append control "alterparam band = 4\nalterparam amp = $table_amp\nalterparam vtune = 0.9\n"
append control "reset\ntran 10p 50n\necho \"@mark timing\"\nrusage time\n"

# band table at vmid and at the band edges
foreach {vtune suffix} {0.9 "" 0.35 _lo 1.35 _hi} {
    append control "alterparam amp = $table_amp\nalterparam vtune = $vtune\n"
    append control "foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n"
    append control "alterparam band = \$b\n$run"
    append control "echo \"@fig f_band{\$b}${suffix}_ghz \$&f_ghz\"\n"
    append control "echo \"@fig alive_band{\$b}${suffix} \$&alive\"\n"
    if {$suffix eq ""} {
        append control "let fmid\[\$b\] = f_ghz\n"
        append control "echo \"@fig swing_band{\$b}_mv \$&swing_mv\"\n"
        append control "echo \"@fig power_band{\$b}_mw \$&power_mw\"\n"
    }
    append control "end\n"
}

# band nearest the target at vmid
append control {
let best = 0
let error_best = 1e3
let i = 0
while i < 16
  let error_i = abs(fmid[i] - TARGET)
  if error_i < error_best
    let best = i
    let error_best = error_i
  end
  let i = i + 1
end
echo "@fig best_band $&best"
alterparam band = $&best
}
set control [string map [list TARGET $target_ghz] $control]

# tuning curve of that band
append control "alterparam amp = $table_amp\n"
set index 0
foreach vtune $tune_points {
    append control "alterparam vtune = $vtune\n$run"
    append control "echo \"@fig tune$index \$&f_ghz\"\n"
    incr index
}

# amplitude codes of the best band at vmid
append control "alterparam vtune = 0.9\n"
append control "foreach a $best_amp_codes\n"
append control "alterparam amp = \$a\n$run"
foreach name {f_ghz swing_mv cm_v power_mw alive clk_swing_v} {
    append control "echo \"@fig best_amp{\$a}_$name \$&$name\"\n"
}
append control "end\n"

# lowest robust amplitude code of the other bands near the target
append control [string map [list LOW $near_low_ghz HIGH $near_high_ghz] {
let i = 0
while i < 16
  if fmid[i] > LOW
    if fmid[i] < HIGH
      if i <> best
        alterparam band = $&i
        let lowest = -1
        foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          alterparam amp = $a
}]
append control $run
append control {
          if alive > 0
            let lowest = $a
            break
          end
        end
        echo "@fig lowest_amp_band{$&i} $&lowest"
      end
    end
  end
  let i = i + 1
end
}

set deck [subst {* vco: band table, tuning, amplitude codes and power
[bench::includes blocks/vco.spice]
[bench::kit_cells {inv_1}]
.options method=trap
.param band=4 amp=$table_amp vtune=0.9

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

* OSCILLATOR AND LOAD
Xvco vdd_vco 0 iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn vco
$load
* The gyrator nodes start at their oscillating mean: from the DC point (near
* 0 V) they kick the varactor gates, and the slice ladder drifts for 150 ns.
.ic v(outp)=0.71 v(outn)=0.69 v(xvco.xcore.n3p)=1.4 v(xvco.xcore.n3n)=1.4

.control
$control
.endc
.end
}]

set output [bench::ngspice vco $deck]
set figures [bench::figures $output]

# RESULTS
bench::report load_is_outbuf $load_outbuf
if {![regexp {@mark timing\s+Total analysis time \(seconds\) = ([0-9.eE+-]+)\s} $output -> transient_s]} {
    error "vco: no time reported for the timing transient"
}

set dead {}
for {set b 0} {$b < 16} {incr b} {
    foreach suffix {"" _lo _hi} {
        set name f_band${b}${suffix}_ghz
        bench::report $name [bench::figure $figures $name]
        if {[bench::figure $figures alive_band${b}${suffix}] < 1} {
            lappend dead $name
        }
    }
}
for {set b 0} {$b < 16} {incr b} {
    bench::report swing_band${b}_mv [bench::figure $figures swing_band${b}_mv]
    bench::report power_band${b}_mw [bench::figure $figures power_band${b}_mw]
}

# Overlap: each band spans its 0.35 to 1.35 V edges, and the step is taken to
# the next band at vmid.
set worst_ratio 1e9
for {set b 0} {$b < 15} {incr b} {
    set span [expr {[bench::figure $figures f_band${b}_hi_ghz] - [bench::figure $figures f_band${b}_lo_ghz]}]
    set step [expr {[bench::figure $figures f_band[expr {$b + 1}]_ghz] - [bench::figure $figures f_band${b}_ghz]}]
    if {$step <= 0} {
        error "vco: band [expr {$b + 1}] is not above band $b at vmid"
    }
    set worst_ratio [expr {min($worst_ratio, $span / $step)}]
}
bench::report span_to_step_min $worst_ratio
bench::report range_low_ghz [bench::figure $figures f_band0_lo_ghz]
bench::report range_high_ghz [bench::figure $figures f_band15_hi_ghz]

# Tuning curve of the best band: lock point and gain
set best [expr {int([bench::figure $figures best_band])}]
bench::report best_band $best
set curve {}
set index 0
foreach vtune $tune_points {
    set f [bench::figure $figures tune$index]
    if {$f <= 0} {
        error "vco: best band $best does not oscillate at vctrl $vtune"
    }
    lappend curve $vtune $f
    incr index
}
set lock_v ""
set gains {}
foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
    if {$v1 eq ""} break
    set gain [expr {($f1 - $f0) / ($v1 - $v0) * 1e3}]
    if {$v0 >= 0.4 && $v1 <= 1.3} {
        lappend gains $gain
    }
    if {$lock_v eq "" && ($f0 - $target_ghz) * ($f1 - $target_ghz) <= 0 && $f1 != $f0} {
        set lock_v [expr {$v0 + ($target_ghz - $f0) / ($f1 - $f0) * ($v1 - $v0)}]
        set lock_gain $gain
    }
}
if {$lock_v eq ""} {
    error "vco: best band $best does not reach $target_ghz GHz between 0.35 and 1.35 V"
}
set total 0.0
foreach gain $gains {
    set total [expr {$total + $gain}]
}
set mean [expr {$total / [llength $gains]}]
set spread 0.0
foreach gain $gains {
    set spread [expr {max($spread, abs($gain - $mean) / $mean * 100)}]
}
bench::report lock_vctrl_v $lock_v
bench::report kvco_mhz_per_v $lock_gain
bench::report kvco_mean_mhz_per_v $mean
bench::report kvco_spread_pct $spread

# Amplitude codes of the best band
set lowest -1
foreach a $best_amp_codes {
    foreach name {f_ghz swing_mv cm_v power_mw} {
        bench::report best_amp${a}_$name [bench::figure $figures best_amp${a}_$name]
    }
    if {$lowest < 0 && [bench::figure $figures best_amp${a}_alive] > 0} {
        set lowest $a
    }
}
if {$lowest < 0} {
    error "vco: no amplitude code starts band $best"
}
bench::report lowest_amp_code $lowest
bench::report swing_mv [bench::figure $figures best_amp${lowest}_swing_mv]
bench::report cm_v [bench::figure $figures best_amp${lowest}_cm_v]
bench::report power_mw [bench::figure $figures best_amp${lowest}_power_mw]
bench::report f_lowest_amp_ghz [bench::figure $figures best_amp${lowest}_f_ghz]
if {$load_outbuf} {
    bench::report clk_out_swing_lowest_amp_v [bench::figure $figures best_amp${lowest}_clk_swing_v]
}
dict for {name value} $figures {
    if {[string match lowest_amp_band* $name]} {
        if {$value < 0} {
            error "vco: no amplitude code starts [string range $name 11 end]"
        }
        bench::report $name $value
    }
}

bench::report transient_50ns_cpu_s $transient_s
bench::report_cpu vco
if {[llength $dead]} {
    error "vco: no robust oscillation at amplitude code $table_amp for [join $dead {, }]"
}
