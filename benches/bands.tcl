source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib session.tcl]
source [file join [file dirname [info script]] lib calibration.tcl]
source [file join [file dirname [info script]] lib oscillator.tcl]

bench::setup

# SETTINGS
set references {47.5e6 50e6 52.5e6}
set start_amp 12                ;# AMP_START reset value of the logic
set range_low 0.95e9
set range_high 1.05e9
set center 1.0e9
set edge_low 0.35
set edge_high 1.35
set reach_offset 0.40
set kvco_offset 0.10

# The logic's own reset values win when its package is in the tree.
set package [bench::path rtl pll_regs_pkg.sv]
if {[file exists $package]} {
    set start_amp [calibration::read_package $package]
}
set settle_cycles [calibration::read_settle [bench::path rtl pll_ctrl.sv]]
bench::report settle_cycles $settle_cycles %d
bench::report start_amp_code $start_amp %d
bench::report reach_counts $calibration::reach %d

proc tag {reference} {
    return [string map {. p} [format %g [expr {$reference / 1e6}]]]
}

# amp_ok as the logic at the reference under calibration reads it
proc logic_measure {band amp purpose} {
    global vmid reference
    set point [oscillator::point $band $amp $vmid $purpose]
    if {$purpose eq "level"} {
        dict set point ok [dict get $point reads $reference]
    }
    return $point
}

# Reference whose target lies nearest a band's vmid frequency
proc nearest_reference {band} {
    global references table
    set frequency [dict get $table $band frequency]
    set best ""
    foreach candidate $references {
        set distance [expr {abs($calibration::divide * $candidate - $frequency)}]
        if {$best eq "" || $distance < $nearest} {
            set best $candidate
            set nearest $distance
        }
    }
    return $best
}

oscillator::read_at $references $settle_cycles
set vmid [oscillator::start bands "bands: band table, calibration order and band edges"]
bench::report vmid_v $vmid

# BAND TABLE AT VMID
# At the start-up code, which is also the code of the logic's band search.
# Each band's first guess is its lower neighbour's frequency.
set previous 1.0e9
set table [dict create]
for {set band 0} {$band < 16} {incr band} {
    dict set oscillator::guess $band $previous
    set result [oscillator::point $band $start_amp $vmid]
    dict set table $band $result
    if {[dict get $result frequency] > 0} {
        set previous [dict get $result frequency]
    }
}

puts "bands: band table done after [format %.0f [bench::elapsed]] s"

# SAFE START-UP CODE
# Lowest code at which every band starts from the DC point. A band that
# starts at one code starts at every higher one, so the weakest band's own
# lowest code is found first, and each other band is tried at the code found
# so far and searched above it only when it fails there.
set order [lsort -real -index 1 [lmap band [dict keys $table] {list $band [dict get $table $band peak]}]]
set order [lmap pair $order {lindex $pair 0}]
proc starts_at {band amp} {
    global table start_amp vmid
    if {$amp == $start_amp} {
        return [dict get $table $band started]
    }
    return [oscillator::starts $band $amp $vmid]
}

set safe -1
foreach band $order {
    if {$safe >= 0 && [starts_at $band $safe]} {
        continue
    }
    set low $safe
    if {$start_amp > $low && [starts_at $band $start_amp]} {
        set high $start_amp
    } else {
        set low [expr {max($low, $start_amp)}]
        if {$low >= 15 || ![starts_at $band 15]} {
            set safe 16
            break
        }
        set high 15
    }
    set safe [calibration::lowest_start [list starts_at $band] $low $high]
}
set high $safe
puts "bands: safe start-up code found after [format %.0f [bench::elapsed]] s"
bench::report safe_start_amp_code $high %d

# CALIBRATION AT EACH REFERENCE
set outcome [dict create]
foreach reference $references {
    set name [tag $reference]
    set result [calibration::sequence logic_measure $reference $start_amp]
    puts "bands: $name MHz calibrated after [format %.0f [bench::elapsed]] s"
    dict set outcome $reference $result
    foreach step [dict get $result steps] {
        lassign $step what band amp value
        puts "bands: $name MHz $what band $band code $amp [expr {$what eq {trim} ? {amp_ok} : {count}}] $value"
    }
    foreach key {band amp count move cal_err} {
        bench::report ${key}_$name [dict get $result $key] %d
    }
    if {[dict get $result cal_err]} {
        puts "bands: $name MHz cal_err, [dict get $result reason]"
    }
}

# TRIMMED BANDS NEAR THE RANGE
# Every band that the logic can keep for a target in 0.95 to 1.05 GHz: the
# ones it kept above, their neighbours, and any band whose vmid frequency
# lies within one reach of the range. Each is trimmed as the logic would.
set chosen [lmap reference $references {dict get $outcome $reference band}]
set first [expr {max(0, [tcl::mathfunc::min {*}$chosen] - 1)}]
set last [expr {min(15, [tcl::mathfunc::max {*}$chosen] + 1)}]
set slack [expr {1.0 + $calibration::reach / double($calibration::target)}]
dict for {band result} $table {
    set frequency [dict get $result frequency]
    if {$frequency >= $range_low / $slack && $frequency <= $range_high * $slack} {
        set first [expr {min($first, $band)}]
        set last [expr {max($last, $band)}]
    }
}
set trimmed [dict create]
foreach reference $references {
    set result [dict get $outcome $reference]
    dict set trimmed [dict get $result band] [dict get $result amp]
}
for {set band $first} {$band <= $last} {incr band} {
    if {![dict exists $trimmed $band]} {
        set steps {}
        set reference [nearest_reference $band]
        dict set trimmed $band [calibration::trim logic_measure $band steps]
    }
}

puts "bands: bands $first to $last trimmed after [format %.0f [bench::elapsed]] s"

# EDGES AND REACH OF THE TRIMMED BANDS
set edges [dict create]
for {set band $first} {$band <= $last} {incr band} {
    set amp [dict get $trimmed $band]
    foreach {name vc} [list low $edge_low below [expr {$vmid - $reach_offset}] \
            middle $vmid above [expr {$vmid + $reach_offset}] high $edge_high] {
        set f($band,$name) [dict get [oscillator::point $band $amp $vc] frequency]
        if {$f($band,$name) <= 0} {
            error "bands: band $band at code $amp does not oscillate at vctrl $vc V"
        }
    }
    dict set edges $band [list $f($band,low) $f($band,high)]
}
puts "bands: edges done after [format %.0f [bench::elapsed]] s"

# A band whose trimmed code leaves amp_ok low ends in cal_err, so the loop
# can never use it and it is left out of the chain.
set usable [dict create]
dict for {band pair} $edges {
    set amp [dict get $trimmed $band]
    set reference [nearest_reference $band]
    if {[dict get [calibration::point logic_measure $band $amp level] ok]} {
        dict set usable $band $pair
    } else {
        puts "bands: band $band ends its trim at code $amp with amp_ok low, left out of the chain"
    }
}
puts "bands: trimmed codes read after [format %.0f [bench::elapsed]] s"
bench::report failed_trims [expr {[dict size $edges] - [dict size $usable]}] %d

set worst_reach ""
for {set band $first} {$band <= $last} {incr band} {
    set middle $f($band,middle)
    set down [expr {$band > $first ? $middle - $f([expr {$band - 1}],middle) : ""}]
    set up [expr {$band < $last ? $f([expr {$band + 1}],middle) - $middle : ""}]
    if {$down eq ""} {
        set down $up
    }
    if {$up eq ""} {
        set up $down
    }
    if {$down eq "" || $down <= 0 || $up <= 0} {
        error "bands: band $band has no step up to its neighbours at its trimmed code"
    }
    set reach [calibration::reach $f($band,below) $middle $f($band,above) $down $up]
    bench::report band${band}_trim_amp_code [dict get $trimmed $band] %d
    foreach name {low below middle above high} {
        bench::report band${band}_${name}_ghz [expr {$f($band,$name) / 1e9}]
    }
    foreach key {down_pct up_pct need_down_pct need_up_pct margin_pct} {
        bench::report band${band}_reach_$key [dict get $reach $key]
    }
    if {$worst_reach eq "" || [dict get $reach margin_pct] < $worst_reach} {
        set worst_reach [dict get $reach margin_pct]
    }
}
bench::report reach_margin_pct $worst_reach

# LOCK POINTS
# The kept band's curve at its trimmed code gives a first lock point, and
# two runs 0.1 V either side of it give Kvco there.
set gains {}
foreach reference $references {
    set name [tag $reference]
    set band [dict get $outcome $reference band]
    set amp [dict get $outcome $reference amp]
    set target [expr {$calibration::divide * $reference}]
    set curve {}
    foreach vc [list $edge_low [expr {$vmid - $reach_offset}] $vmid [expr {$vmid + $reach_offset}] $edge_high] {
        lappend curve [list $vc [dict get [oscillator::point $band $amp $vc] frequency]]
    }
    set coarse [calibration::lock_point $curve $target]
    if {$coarse eq ""} {
        puts "bands: $name MHz band $band does not reach [expr {$target / 1e9}] GHz from $edge_low to $edge_high V"
        continue
    }
    set lower [expr {max($edge_low, [lindex $coarse 0] - $kvco_offset)}]
    set upper [expr {min($edge_high, [lindex $coarse 0] + $kvco_offset)}]
    set fine {}
    foreach vc [list $lower $upper] {
        lappend fine [list $vc [dict get [oscillator::point $band $amp $vc] frequency]]
    }
    set lock [calibration::lock_point $fine $target]
    if {$lock eq ""} {
        set lock [list [lindex $coarse 0] [expr {([lindex $fine 1 1] - [lindex $fine 0 1]) / ($upper - $lower)}]]
    }
    lassign $lock lock_v kvco
    bench::report lock_vctrl_v_$name $lock_v
    bench::report kvco_mhz_per_v_$name [expr {$kvco / 1e6}]
    lappend gains $kvco
}
if {[llength $gains] == [llength $references]} {
    bench::report kvco_ratio [expr {[tcl::mathfunc::max {*}$gains] / [tcl::mathfunc::min {*}$gains]}]
}

puts "bands: lock points done after [format %.0f [bench::elapsed]] s"
session::finish

# BAND TABLE
dict for {band result} $table {
    bench::report band${band}_vmid_ghz [expr {[dict get $result frequency] / 1e9}]
    bench::report band${band}_swing_mv [expr {[dict get $result peak] * 1e3}]
}
bench::report points $oscillator::runs %d
bench::report extensions $oscillator::extensions %d
bench::report longest_run_ns [expr {$oscillator::longest * 1e9}]
bench::report unsettled_points [llength $oscillator::unsettled] %d
foreach entry $oscillator::unsettled {
    lassign $entry band amp vc
    puts "bands: band $band code $amp at $vc V had not settled when the logic would count"
}

# RUNS
# Each transient in run order with its simulated and wall time, and for a
# point whose amp_ok is used, how it ended and amp_ok at each read time
set endings [dict create margin 0 risen 0 read 0]
set split_reads 0
dict for {key point} $oscillator::cache {
    if {[dict get $point decision]} {
        dict incr endings [dict get $point ended]
        if {[llength [lsort -unique [dict values [dict get $point reads]]]] > 1} {
            incr split_reads
        }
    }
}
dict for {how count} $endings {
    bench::report level_points_$how $count %d
}
bench::report level_points_split_reads $split_reads %d
foreach entry $oscillator::history {
    lassign $entry band amp vc decision end wall
    set line [format "bands: run band %d code %d vctrl %.4f end_ns %.1f wall_s %.1f" $band $amp $vc [expr {$end * 1e9}] $wall]
    set key [list $band $amp [format %.4f $vc]]
    if {$decision && [dict exists $oscillator::cache $key] && [dict get $oscillator::cache $key decision]} {
        set point [dict get $oscillator::cache $key]
        append line " ended [dict get $point ended]"
        dict for {reference ok} [dict get $point reads] {
            append line " amp_ok_[tag $reference] $ok"
        }
    } elseif {$decision < 0} {
        append line " start check"
    }
    puts $line
}

# POINTS
# Every point run, for the logic's band tables: frequency, differential peak
# and amp_ok by band, code and vctrl, and whether amp_ok was read at a
# settled decision.
foreach key [lsort -dictionary [dict keys $oscillator::cache]] {
    lassign $key band amp vc
    set point [dict get $oscillator::cache $key]
    puts [format "bands: point band %d code %d vctrl %s f_ghz %.6f swing_mv %.1f amp_ok %d decided %d settled %d" \
        $band $amp $vc [expr {[dict get $point frequency] / 1e9}] [expr {[dict get $point peak] * 1e3}] \
        [dict get $point ok] [dict get $point decision] [dict get $point settled]]
}

# ROW FIGURES
if {[dict size $usable] == 0} {
    error "bands: no band near the range passes its trim, so every reference ends in cal_err"
}
set bands [calibration::chain $usable $center]
if {[llength $bands] == 0} {
    error "bands: no band that passes its trim covers [expr {$center / 1e9}] GHz"
}
lassign [calibration::span $usable $bands] f_low f_high
lassign [calibration::overlap $usable $range_low $range_high] overlap pair
puts "bands: chain [join $bands { }], smallest overlap between bands [join $pair { and }]"
bench::report f_low_ghz [expr {$f_low / 1e9}]
bench::report f_high_ghz [expr {$f_high / 1e9}]
bench::report overlap_pct $overlap
bench::report_cpu bands
