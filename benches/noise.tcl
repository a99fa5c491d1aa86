source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib noise.tcl]

bench::setup
noise::setup
set vdd [bench::vdd]
set vmid [expr {$vdd / 2}]
set target 1e9
set icp_code [blocks::logic_reset ICP CODE]

# The amplitude code defaults to the band search's start code. A designer can
# set ARBGYR_AMP_CODE to look at the trimmed code instead.
set amp_code 8
if {[info exists env(ARBGYR_AMP_CODE)] && $env(ARBGYR_AMP_CODE) ne ""} {
    set amp_code $env(ARBGYR_AMP_CODE)
    if {![string is integer -strict $amp_code] || $amp_code < 0 || $amp_code > 15} {
        error "noise: ARBGYR_AMP_CODE must be a code from 0 to 15, got '$amp_code'"
    }
}

# BAND
# Binary search at vmid for the last band below the target, then the nearer
# of it and the next one up.
set low 0
set high 16
set measured [dict create]
while {$high - $low > 1} {
    set band [expr {($low + $high) / 2}]
    set point [lindex [noise::sweep band$band [list [dict create band $band amp $amp_code vc $vmid]] 30e-9] 0]
    dict set measured $band [dict get $point frequency]
    if {[dict get $point frequency] <= 0} {
        error "noise: band $band does not oscillate at vmid"
    }
    if {[dict get $point frequency] <= $target} {
        set low $band
    } else {
        set high $band
    }
}
foreach band [list $low [expr {$low + 1}]] {
    if {$band <= 15 && ![dict exists $measured $band]} {
        set point [lindex [noise::sweep band$band [list [dict create band $band amp $amp_code vc $vmid]] 30e-9] 0]
        dict set measured $band [dict get $point frequency]
    }
}
set band $low
if {$low < 15 && abs([dict get $measured [expr {$low + 1}]] - $target) < abs([dict get $measured $low] - $target)} {
    set band [expr {$low + 1}]
}

# OSCILLATOR
set settled [noise::settle_run settle $band $amp_code $vmid]
noise::classify $settled
noise::describe
lassign [noise::kick_run kicks $band $amp_code $vmid $settled] isf sensitivity
set table [noise::device_deck core_noise $settled]
noise::bias_deck bias_noise $band $amp_code $vmid $sensitivity

# PUMP, FILTER AND PHASE DETECTOR
noise::pump_deck pump_noise $vmid $icp_code
set icp [lindex [dict get [blocks::pump pump $icp_code $vmid] codes] $icp_code]
set filter [blocks::filter filter]
set pfd [blocks::pfd pfd 50e6]
set duty [expr {[dict get $pfd pulse] * 50e6}]

# BUDGET
set kvco [dict get $sensitivity vctrl]
set loops {}
foreach fref {47.5e6 50e6 52.5e6} {
    lappend loops [list ref[expr {int($fref / 1e5)}] $fref $icp $kvco]
}
set folder [file join $bench::dir budget]
noise::write_budget $folder $settled $isf $sensitivity $table $loops $filter $duty
set budget [noise::run_budget $folder]

# FIGURES
bench::report band $band %d
bench::report amp_code $amp_code %d
bench::report f_ghz [expr {[dict get $settled frequency] / 1e9}] %.5g
bench::report peak_mv [expr {[dict get $settled peak] * 1e3}]
bench::report kvco_mhz_per_v [expr {$kvco / 1e6}]
bench::report band_line_ghz_per_v [expr {[dict get $sensitivity vband] / 1e9}]
bench::report amp_line_ghz_per_v [expr {[dict get $sensitivity vamp] / 1e9}]
bench::report icp_ua [expr {$icp * 1e6}]
bench::report filter_r_kohm [expr {[dict get $filter r] / 1e3}]
bench::report filter_c1_pf [expr {[dict get $filter c1] * 1e12}]
bench::report filter_c2_pf [expr {[dict get $filter c2] * 1e12}]
bench::report pump_duty_pct [expr {$duty * 100}]
dict for {name value} $budget {
    bench::report $name $value
}
bench::report_cpu noise
