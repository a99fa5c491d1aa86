package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bands_table.tcl]
source [file join $root model loop.tcl]
set cases [file join $root tests cases]

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc small_table {} {
    set text [bandstable::make [bandstable::read_log [file join $::cases bands_log_small.txt]] tt "test log"]
    set path [makeFile $text small.table]
    return [loopmodel::read_table $path]
}

# KNOWN ANSWERS

test bands_table-1.1 {band 5 keeps its own tuning and amplitude codes} -body {
    set table [small_table]
    set f5 [expr {0.8 * 1.05 ** 5}]
    list [dict get $table vmid] [dict get $table amp_ref] \
        [near [loopmodel::table_frequency $table 5 12 0.9] [expr {$f5 * 1e9}]] \
        [near [loopmodel::table_frequency $table 5 12 0.5] [expr {$f5 * 0.9 * 1e9}]] \
        [near [loopmodel::table_frequency $table 5 4 0.9] [expr {$f5 * 1.02 * 1e9}]] \
        [near [loopmodel::table_swing $table 5 6] 0.160]
} -cleanup {
    removeFile small.table
} -result {0.9 12 1 1 1 1}

test bands_table-1.2 {other bands take band 5's shape at their own frequency and swing} -body {
    set table [small_table]
    set f7 [expr {0.8 * 1.05 ** 7}]
    list [near [loopmodel::table_frequency $table 7 12 0.5] [expr {$f7 * 0.9 * 1e9}]] \
        [near [loopmodel::table_frequency $table 7 12 1.3] [expr {$f7 * 1.08 * 1e9}]] \
        [near [loopmodel::table_swing $table 7 4] [expr {0.140 * 235.0 / 225.0}] 1e-3] \
        [near [loopmodel::table_swing $table 0 12] 0.200]
} -cleanup {
    removeFile small.table
} -result {1 1 1 1}

test bands_table-1.3 {threshold between the failing 150 mV and the passing 160 mV, unsettled point left out} -body {
    set table [small_table]
    dict get $table threshold_mv
} -cleanup {
    removeFile small.table
} -result 155.0

test bands_table-1.4 {threshold with the fewest points on the wrong side, in either order} -body {
    set log [dict create vmid_v 0.9 start_amp_code 12 points [dict create]]
    set values {{100 0} {120 1} {130 0} {140 1} {150 1} {110 0} {125 0}}
    set forward {}
    foreach order [list $values [lreverse $values]] {
        dict set log points [dict create]
        set k 0
        foreach pair $order {
            lassign $pair mv ok
            dict set log points [list 0 [incr k] 0.9] [dict create ghz 1.0 mv $mv ok $ok decided 1 settled 1]
        }
        lappend forward [bandstable::threshold $log]
    }
    set forward
} -result {{135.0 1 between} {135.0 1 between}}

# BAD INPUT

test bands_table-2.1 {a point line cut short} -body {
    bandstable::read_log [file join $cases bands_log_garbled.txt]
} -returnCodes error -match glob -result {*line 8: cannot read*}

test bands_table-2.2 {no vmid_v line} -body {
    bandstable::read_log [file join $cases bands_log_no_vmid.txt]
} -returnCodes error -match glob -result {*has no vmid_v line*}

test bands_table-2.3 {a band without its point at the start-up code} -body {
    bandstable::make [bandstable::read_log [file join $cases bands_log_missing_band.txt]] tt "test log"
} -returnCodes error -match glob -result {*band 9 has no oscillating point at code 12*}

test bands_table-2.4 {a missing log} -body {
    bandstable::read_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {*no log*no_such_log.txt*}

test bands_table-1.5 {amp_ok the same at every point gives a bound, in either order} -body {
    set result {}
    foreach ok {0 1} {
        foreach order {{100 200} {200 100}} {
            set points [dict create]
            foreach mv $order code {1 2} {
                dict set points [list 0 $code 0.9] [dict create ghz 1.0 mv $mv ok $ok decided 1 settled 1]
            }
            lappend result [bandstable::threshold [dict create vmid_v 0.9 start_amp_code 12 points $points]]
        }
    }
    set result
} -result {{201.0 0 above} {201.0 0 above} {99.0 0 below} {99.0 0 below}}

test bands_table-1.6 {a point read before the decision is left out, in either order} -body {
    set result {}
    foreach order {{{100 0 1} {120 1 1} {200 0 0}} {{200 0 0} {120 1 1} {100 0 1}}} {
        set points [dict create]
        set code 0
        foreach point $order {
            lassign $point mv ok decided
            dict set points [list 0 [incr code] 0.9] [dict create ghz 1.0 mv $mv ok $ok decided $decided settled 1]
        }
        lappend result [bandstable::threshold [dict create vmid_v 0.9 start_amp_code 12 points $points]]
    }
    set result
} -result {{110.0 0 between} {110.0 0 between}}

test bands_table-2.5 {no point both settled and decided} -body {
    bandstable::threshold [dict create vmid_v 0.9 start_amp_code 12 points [dict create \
        {0 1 0.9} {ghz 1.0 mv 100 ok 1 decided 1 settled 0} \
        {0 2 0.9} {ghz 1.0 mv 120 ok 1 decided 0 settled 1}]]
} -returnCodes error -match glob -result {*no settled point with a decided amp_ok*}

cleanupTests
