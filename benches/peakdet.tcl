source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]
set kit [bench::kit_cells {inv_1}]

# THRESHOLD SEARCH
# The tank is a 1 GHz differential sine behind 1 kOhm a side, started at full
# amplitude at time zero. The strobe is a 50 MHz clock through two kit
# inverters, and amp_ok drives a kit inverter standing for the logic's
# synchronizer. amp is the single-ended amplitude, so the differential peak is
# twice amp. amp_ok is read at 128 ns, after the sixth strobe and while clk is
# low, so each case also shows that the latch holds between strobes. The
# rectifier and its preamplifier take about 70 ns to settle from a step, well
# inside the logic's wait after a code change. The detector has its own supply
# so that its power is its own.

set deck [string map [list @INCLUDES [bench::includes] @KIT $kit @VDD $vdd @HALF [expr {$vdd / 2.0}]] {* peakdet: threshold search
@INCLUDES
@KIT
.param amp=0.05 cm=0.7
vdd vdd 0 @VDD
vdet vdet 0 @VDD
vp sp 0 sin({cm} {amp} 1e9 0 0 0) ac 1
vn sn 0 sin({cm} {-amp} 1e9 0 0 0)
rp sp inp 1k
rn sn inn 1k
vstrobe src 0 pulse(0 @VDD 10n 50p 50p 9.95n 20n)
xdrive1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xdrive2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xdet vdet 0 inp inn clk amp_ok peakdet
xsync amp_ok 0 0 vdd vdd sync sky130_fd_sc_hd__inv_1
.options method=trap
.control
* loop vectors are made before the first analysis, so they live in the const
* plot and outlive each analysis
let cms = vector(3)
compose cms values 0.7 0.6 0.8
let m = 0
let c = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let threshold = 0
let low_end = 0
let high_end = 0
let power = 0
let cin_ff = 0

* input load from the small-signal current into inp at 1 GHz
ac lin 1 1e9 1e9
let cin_ff = 1e15 * abs(imag(i(vp))) / (2 * pi * 1e9)
echo "@fig peakdet_input_ff $&cin_ff"

while m < 3
  let c = cms[m]
  alterparam cm=$&c

  * both ends of the search must decide the right way
  alterparam amp=0.02
  reset
  tran 20p 130n
  meas tran low find v(amp_ok) at=128n
  let low_end = low
  alterparam amp=0.20
  reset
  tran 20p 130n
  meas tran high find v(amp_ok) at=128n
  meas tran supply avg i(vdet) from=10n to=130n
  meas tran vt_high avg v(xdet.vbt) from=120n to=128n
  meas tran vt_mid avg v(xdet.vb) from=120n to=128n
  let high_end = high
  let power = -1000 * @VDD * supply
  let vt = 1000 * (vt_high - vt_mid)
  echo "@ends $&m $&low_end $&high_end $&power $&vt"

  let lo = 0.02
  let hi = 0.20
  let step = 0
  while step < 9
    let mid = (lo + hi) / 2
    alterparam amp=$&mid
    reset
    tran 20p 130n
    meas tran ok find v(amp_ok) at=128n
    if ok > @HALF
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let threshold = 1000 * (lo + hi)
  echo "@threshold $&m $&threshold"
  let m = m + 1
end
.endc
.end
}]
set output [bench::ngspice peakdet_threshold $deck]
set figures [bench::figures $output]

set found 0
foreach line [split $output \n] {
    if {[regexp {^@ends\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> m low high power vt]} {
        if {$low > $vdd / 2.0 || $high < $vdd / 2.0} {
            error "peakdet: amp_ok is $low V at 40 mV and $high V at 400 mV differential peak (common mode case $m), so the search has no crossing"
        }
        set power_mw([expr {int($m)}]) $power
        set vt_mv([expr {int($m)}]) $vt
    }
    if {[regexp {^@threshold\s+(\S+)\s+(\S+)\s*$} $line -> m value]} {
        set threshold([expr {int($m)}]) $value
        incr found
    }
}
if {$found != 3 || [array size power_mw] != 3} {
    error "peakdet: expected three common-mode cases, got $found"
}

# FIGURES
# Thresholds are differential peak amplitudes. Case 0 is the 0.70 V design
# common mode, cases 1 and 2 are 0.60 V and 0.80 V.
bench::report threshold_mv $threshold(0)
bench::report threshold_mv_cm0v6 $threshold(1)
bench::report threshold_mv_cm0v8 $threshold(2)
set spread 0
foreach m {1 2} {
    set shift [expr {100.0 * ($threshold($m) - $threshold(0)) / $threshold(0)}]
    if {abs($shift) > abs($spread)} {
        set spread $shift
    }
}
bench::report threshold_cm_shift_pct $spread
bench::report vt_mv $vt_mv(0)
bench::report threshold_to_vt [expr {$threshold(0) / $vt_mv(0)}]
bench::report peakdet_power_mw $power_mw(0)
bench::report peakdet_input_ff [bench::figure $figures peakdet_input_ff]

bench::report_cpu peakdet
