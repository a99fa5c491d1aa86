package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib calibration.tcl]

# MADE-UP OSCILLATOR
# vmid frequencies 40 MHz apart from 0.80 GHz, amp_ok from a threshold code,
# and an optional shift of frequency with the amplitude code.

proc table_from {first step} {
    set table {}
    for {set band 0} {$band < 16} {incr band} {
        lappend table [expr {$first + $band * $step}]
    }
    return $table
}

set oscillator [dict create table [table_from 0.80e9 0.04e9] threshold 5 shift 0.0]

proc fake {band amp purpose} {
    global oscillator
    set f [lindex [dict get $oscillator table] $band]
    set f [expr {$f * (1 + [dict get $oscillator shift] * ($amp - 8))}]
    return [dict create frequency $f ok [expr {$amp >= [dict get $oscillator threshold]}]]
}

proc run {reference args} {
    global oscillator
    set oscillator [dict merge [dict create table [table_from 0.80e9 0.04e9] threshold 5 shift 0.0] $args]
    return [calibration::sequence fake $reference 8]
}

proc pick {result keys} {
    return [lmap key $keys {dict get $result $key}]
}

# LOGIC CONSTANTS

test package-1.1 {start-up code and reach from the logic's package} -body {
    set saved $calibration::reach
    set start [calibration::read_package [file join $root tests cases regs_pkg_good.sv]]
    set result [list $start $calibration::reach]
    set calibration::reach $saved
    set result
} -result {10 2}

test package-2.1 {a package without the reach} -body {
    calibration::read_package [file join $root tests cases regs_pkg_no_reach.sv]
} -returnCodes error -match glob -result {*has no LOCKCFG_REACH_RESET*}

test package-2.2 {a missing package} -body {
    calibration::read_package [file join $root tests cases no_such_pkg.sv]
} -returnCodes error -match glob -result {*no_such_pkg.sv*}

test settle-1.1 {the logic's settle wait from its source} -body {
    calibration::read_settle [file join $root tests cases ctrl_settle_good.sv]
} -result 12

test settle-1.2 {the project's own logic waits 16 cycles} -body {
    calibration::read_settle [file join $root rtl pll_ctrl.sv]
} -result 16

test settle-2.1 {a settle wait that is not a number} -body {
    calibration::read_settle [file join $root tests cases ctrl_settle_missing.sv]
} -returnCodes error -match glob -result {*has no SETTLE_CYCLES*}

test settle-2.2 {a missing logic source} -body {
    calibration::read_settle [file join $root tests cases no_such_ctrl.sv]
} -returnCodes error -match glob -result {*no_such_ctrl.sv*}

# COUNTS

test count-1.1 {target frequency gives the target count} -body {
    calibration::count 1.0e9 50e6
} -result 64

test count-1.2 {a count is the whole divider periods in the window} -body {
    list [calibration::count 0.99e9 50e6] [calibration::count 1.0078e9 50e6] [calibration::count 1.0e9 47.5e6]
} -result {63 64 67}

test count-1.3 {the expected count keeps its fraction} -body {
    format %.4f [calibration::expected_count 1.04e9 50e6]
} -result 66.5600

test count-1.4 {a dead tank counts nothing} -body {
    calibration::count 0.0 50e6
} -result 0

test count-2.1 {a garbled frequency} -body {
    calibration::count 1.0GHz 50e6
} -returnCodes error -match glob -result {*frequency must be zero or positive*}

test count-2.2 {a negative frequency} -body {
    calibration::count -1e9 50e6
} -returnCodes error -match glob -result {*frequency must be zero or positive*}

test count-2.3 {a missing reference} -body {
    calibration::count 1e9 {}
} -returnCodes error -match glob -result {*reference must be a positive number*}

# SEQUENCE

test sequence-1.1 {search at 50 MHz ends on the band with the target count} -body {
    set result [run 50e6]
    list [pick $result {band amp count move cal_err}] [lrange [dict get $result steps] 0 3]
} -result {{5 5 64 0 0} {{search 8 8 71} {search 4 8 61} {search 6 8 66} {search 5 8 64}}}

test sequence-1.2 {the neighbour above is kept when it is nearer} -body {
    set result [run 49e6]
    list [pick $result {searched band count}] [lindex [dict get $result steps] 4]
} -result {{5 5 65} {neighbour 5 8 65}}

test sequence-1.3 {the searched band is kept when the neighbour is farther} -body {
    set result [run 50.2e6]
    list [pick $result {searched band count}] [lindex [dict get $result steps] 4]
} -result {{5 5 63} {neighbour 6 8 66}}

test sequence-1.4 {a tie keeps the searched band} -body {
    pick [run 50.5e6] {band count}
} -result {5 63}

test sequence-1.5 {the trim clears each bit that keeps amp_ok} -body {
    set trims {}
    foreach step [dict get [run 50e6] steps] {
        if {[lindex $step 0] eq "trim"} {
            lappend trims [lrange $step 2 3]
        }
    }
    set trims
} -result {{7 1} {3 0} {5 1} {4 0}}

test sequence-1.6 {a trim that lowers the frequency moves one band up, re-trims and counts again} -body {
    set result [run 50e6 shift 0.02]
    list [pick $result {searched band amp count move cal_err}] [lindex [dict get $result steps] end]
} -result {{5 6 5 62 1 0} {final 6 5 62}}

test sequence-1.7 {a count on the target still counts the neighbour, and its step is kept} -body {
    set result [run 50e6]
    list [lindex [dict get $result steps] 4] [dict get $result step]
} -result {{neighbour 6 8 66} 2}

test sequence-1.8 {a re-count off by half the step or less keeps the band} -body {
    pick [run 50e6 shift 0.004] {band count move}
} -result {5 63 0}

test sequence-1.9 {a re-count off by more than half the step moves} -body {
    pick [run 50e6 shift 0.008] {band count move}
} -result {6 64 1}

test sequence-2.1 {a search that ends at code 0 counts code 0, and the reach alone decides} -body {
    set result [run 50e6 table [table_from 1.03e9 0.04e9]]
    list [pick $result {band count move cal_err}] [lindex [dict get $result steps] 4]
} -result {{0 65 0 0} {zero 0 8 65}}

test sequence-2.2 {a target below band 0 sets cal_err without a move} -body {
    pick [run 50e6 table [table_from 1.10e9 0.04e9]] {band count move cal_err reason}
} -result {0 70 0 1 {count 70 outside 64 +- 3}}

test sequence-2.3 {a target above band 15 sets cal_err without a wrap} -body {
    pick [run 50e6 table [table_from 0.35e9 0.04e9]] {band count move cal_err}
} -result {15 60 0 1}

test sequence-2.4 {band 15 takes its step from the search's count of band 14} -body {
    set table [lreplace [table_from 0.35e9 0.04e9] 13 13 0.80e9]
    pick [run 50e6 table $table] {band step}
} -result {15 2}

test sequence-2.5 {band 0 above the target takes its step from band 1} -body {
    set table [lreplace [table_from 1.10e9 0.04e9] 2 2 1.30e9]
    pick [run 50e6 table $table] {band step}
} -result {0 2}

test sequence-2.6 {an amplitude that never reaches the threshold sets cal_err} -body {
    pick [run 50e6 threshold 16] {band amp amp_ok cal_err reason}
} -result {5 15 0 1 {amp_ok low}}

test sequence-2.7 {a measure without amp_ok stops the sequence} -body {
    calibration::sequence {apply {{band amp purpose} {dict create frequency 1e9}}} 50e6 8
} -returnCodes error -match glob -result {*gave no ok*}

test sequence-2.8 {a start-up code outside the table} -body {
    calibration::sequence fake 50e6 16
} -returnCodes error -match glob -result {*start-up code must be a code from 0 to 15*}

# OSCILLATION

proc sine {frequency amplitude step stop} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        lappend times [expr {$k * $step}]
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $frequency * $k * $step + 0.4)}]
    }
    return [list $times $values]
}

test oscillation-1.1 {frequency and peak of a sine} -body {
    lassign [sine 1.2e9 0.15 10e-12 40e-9] times values
    lassign [calibration::oscillation $times $values 20e-9 40e-9] f peak
    list [format %.5f [expr {$f / 1e9}]] [format %.3f $peak]
} -result {1.20000 0.150}

test oscillation-1.2 {a window with too few cycles has no frequency} -body {
    lassign [sine 0.1e9 0.15 10e-12 40e-9] times values
    lindex [calibration::oscillation $times $values 20e-9 40e-9] 0
} -result 0.0

test oscillation-2.1 {an empty window} -body {
    lassign [sine 1e9 0.1 10e-12 10e-9] times values
    calibration::oscillation $times $values 8e-9 2e-9
} -returnCodes error -match glob -result {*is empty*}

test oscillation-2.2 {a garbled sample} -body {
    calibration::oscillation {0 1e-9 2e-9} {0 0.1x -0.1} 0 2e-9
} -returnCodes error -match glob -result {*not a finite number*}

# BAND FIGURES
# Edges in GHz; bands 3 to 7 cover 0.86 to 1.16 GHz.

set edges {3 {0.86 0.97} 4 {0.90 1.01} 5 {0.94 1.06} 6 {0.99 1.11} 7 {1.03 1.16}}

test chain-1.1 {the chain through 1.0 GHz and its span} -body {
    set bands [calibration::chain $edges 1.0]
    list $bands [calibration::span $edges $bands]
} -result {{3 4 5 6 7} {0.86 1.16}}

test chain-1.2 {a gap ends the chain} -body {
    calibration::chain [dict replace $edges 6 {1.07 1.18}] 1.0
} -result {3 4 5}

test chain-1.3 {no band holds the centre} -body {
    calibration::chain {3 {0.86 0.97} 4 {0.90 0.98}} 1.0
} -result {}

test chain-2.1 {a band that tunes the wrong way} -body {
    calibration::chain [dict replace $edges 5 {1.06 0.94}] 1.0
} -returnCodes error -match glob -result {*band 5 tunes the wrong way*}

test chain-2.2 {a band with one edge} -body {
    calibration::chain [dict replace $edges 5 {0.94}] 1.0
} -returnCodes error -match glob -result {*band 5 needs a low and a high edge*}

test overlap-1.1 {smallest overlap in the range, bands 5 and 6} -body {
    lassign [calibration::overlap $edges 0.95 1.05] share pair
    list [format %.2f $share] $pair
} -result {58.33 {5 6}}

test overlap-1.2 {smallest overlap in the range, bands 3 and 4} -body {
    lassign [calibration::overlap [dict replace $edges 3 {0.84 0.96} 6 {0.98 1.11}] 0.95 1.05] share pair
    list [format %.2f $share] $pair
} -result {50.00 {3 4}}

test overlap-1.3 {a pair outside the range is left out} -body {
    lassign [calibration::overlap [dict replace $edges 8 {1.155 1.30}] 0.95 1.05] share pair
    list [format %.2f $share] $pair
} -result {58.33 {5 6}}

test overlap-1.4 {a gap in the range is a negative overlap} -body {
    lassign [calibration::overlap [dict replace $edges 5 {0.94 1.02} 6 {1.03 1.11}] 0.95 1.05] share pair
    list [format %.2f $share] $pair
} -result {-12.50 {5 6}}

test overlap-1.5 {a gap just outside the range is left out} -body {
    lassign [calibration::overlap [dict replace $edges 6 {1.07 1.18}] 0.95 1.05] share pair
    list [format %.2f $share] $pair
} -result {63.64 {3 4}}

test overlap-2.1 {no measured pair meets the range} -body {
    calibration::overlap {3 {0.86 0.97} 4 {0.90 1.01}} 1.2 1.3
} -returnCodes error -match glob -result {*no pair of measured bands*}

test reach-1.1 {reach against half the step to each side plus one count} -body {
    set reach [calibration::reach 0.96 1.0 1.06 0.04 0.06]
    lmap key {down_pct up_pct need_down_pct need_up_pct margin_pct} {format %.4f [dict get $reach $key]}
} -result {4.0000 6.0000 3.5625 4.5625 0.4375}

test reach-1.2 {the worst side is the upper one} -body {
    format %.4f [dict get [calibration::reach 0.94 1.0 1.04 0.04 0.06] margin_pct]
} -result -0.5625

test reach-2.1 {a missing frequency} -body {
    calibration::reach 0.94 {} 1.04 0.04 0.06
} -returnCodes error -match glob -result {*vmid frequency must be a positive number*}

test lock-1.1 {lock point and gain on the segment that holds the target} -body {
    set curve {{0.35 0.90} {0.5 0.93} {0.9 1.00} {1.3 1.05} {1.35 1.055}}
    lmap value [calibration::lock_point $curve 1.02] {format %.4f $value}
} -result {1.0600 0.1250}

test lock-1.2 {a target outside the curve has no lock point} -body {
    calibration::lock_point {{0.35 0.90} {1.35 0.99}} 1.0
} -result {}

test lock-2.1 {points out of order} -body {
    calibration::lock_point {{0.9 1.0} {0.5 0.93}} 0.95
} -returnCodes error -match glob -result {*not in rising vctrl*}

# A tank that starts from the given code up, counting the codes tried
proc starts_from {first code} {
    lappend ::tried $code
    return [expr {$code >= $first}]
}

test start-1.1 {a tank that starts at every code takes one try} -body {
    set ::tried {}
    list [calibration::lowest_start {starts_from 0} -1 12] $::tried
} -result {0 0}

test start-1.2 {one above the bottom takes two tries} -body {
    set ::tried {}
    list [calibration::lowest_start {starts_from 1} -1 12] $::tried
} -result {1 {0 1}}

test start-1.3 {a higher code is found by halving above the two tries} -body {
    set ::tried {}
    list [calibration::lowest_start {starts_from 7} -1 12] $::tried
} -result {7 {0 1 6 9 7}}

test start-1.4 {every code from the bound up is found} -body {
    lmap first {4 5 6 9 11 12} {calibration::lowest_start [list starts_from $first] 3 12}
} -result {4 5 6 9 11 12}

test start-1.5 {nothing is tried when only the top code is left} -body {
    set ::tried {}
    list [calibration::lowest_start {starts_from 0} 11 12] $::tried
} -result {12 {}}

test start-2.1 {a garbled lower bound} -body {
    calibration::lowest_start {starts_from 0} x 12
} -returnCodes error -match glob -result {*lower bound must be a code*}

test start-2.2 {an upper bound at or below the lower one} -body {
    calibration::lowest_start {starts_from 0} 5 5
} -returnCodes error -match glob -result {*not above the lower bound*}

test start-2.3 {an upper bound past the top code} -body {
    calibration::lowest_start {starts_from 0} -1 16
} -returnCodes error -match glob -result {*upper bound must be a code*}

cleanupTests
