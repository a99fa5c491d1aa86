source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib noise.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [bench::path model loop.tcl]
source [bench::path benches lib logic_checks.tcl]
source [file join [file dirname [info script]] lib corner_fit.tcl]

bench::setup
noise::setup

# CALIBRATION AND CASES
# The oscillator is kicked where calibration leaves it for 50 MHz: the
# case's band, trimmed code and lock point.
set calibration [cornerfit::run noise]
set filter [dict get $calibration filter]
set pfd [dict get $calibration pfd]
set nominal [cornerfit::nominal $calibration]
set band [dict get $nominal band]
set amp [cornerfit::trimmed_code $calibration $band]
set vctrl [dict get $nominal vctrl]
bench::report_cpu calibration

# OSCILLATOR
set settled [noise::settle_run settle $band $amp $vctrl]
noise::classify $settled
noise::describe
set isf [noise::kick_run kicks $band $amp $vctrl $settled]
bench::report_cpu kicks
set sensitivity [noise::step_run steps $band $amp $vctrl $settled]
bench::report_cpu steps
set device_table [noise::device_deck core_noise $settled]
noise::bias_deck bias_noise $band $amp $vctrl $sensitivity

# PUMP
noise::pump_deck pump_noise $vctrl [dict get $calibration icp_code]

# BUDGET
# Every reached case shapes the same oscillator noise with its own loop.
set loops [cornerfit::loops $calibration]
set folder [file join $bench::dir budget]
set duty [expr {[dict get $pfd pulse] * 50e6}]
noise::write_budget $folder $settled $isf $sensitivity $device_table $loops $filter $duty
set budget [noise::run_budget $folder]

# FIGURES
bench::report band $band %d
bench::report amp_code $amp %d
bench::report vctrl_v $vctrl
bench::report f_ghz [expr {[dict get $settled frequency] / 1e9}] %.5g
bench::report peak_mv [expr {[dict get $settled peak] * 1e3}]
bench::report kvco_mhz_per_v [expr {[dict get $nominal kvco] / 1e6}]
bench::report kvco_step_mhz_per_v [expr {[dict get $sensitivity vctrl] / 1e6}]
bench::report band_line_ghz_per_v [expr {[dict get $sensitivity vband] / 1e9}]
bench::report amp_line_ghz_per_v [expr {[dict get $sensitivity vamp] / 1e9}]
bench::report icp_ua [expr {[dict get $nominal icp] * 1e6}]
bench::report pump_duty_pct [expr {$duty * 100}]
bench::report cases [llength $loops] %d
dict for {name value} $budget {
    bench::report [string map {. p} $name] $value
}
bench::report_cpu noise
