package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root scripts registers.tcl]
source [file join $root model loop.tcl]
source [file join $root benches lib logic_checks.tcl]
set cases [file join $root tests cases]
set table [loopmodel::read_table [file join $cases table_small.table]]

# A digital result of ref edges every 20 ns from 10 ns, and div edges offset
# from them by the given seconds (empty: no edge)
proc clocks {count offsets} {
    set ref {}
    set div {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {10e-9 + $k * 20e-9}]
        lappend ref $edge 1 [expr {$edge + 10e-9}] 0
        set offset [lindex $offsets $k]
        if {$offset eq ""} {
            set offset 0.0
        }
        if {$offset ne "none"} {
            lappend div [expr {$edge + $offset}] 1 [expr {$edge + $offset + 10e-9}] 0
        }
    }
    return [dict create digital [dict create ref $ref div $div rst_n {0.0 0 100e-9 1}]]
}

proc ps {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

# TABLE

test count-1.1 {count of a band at vmid} -body {
    list [format %.3f [logiccheck::vmid_count $table 1 8 50e6]] \
         [format %.3f [logiccheck::vmid_count $table 0 0 50e6]] \
         [format %.3f [logiccheck::vmid_count $table 0 8 47.5e6]]
} -result {67.200 70.400 67.368}

test count-1.2 {lowest amplitude code at the threshold} -body {
    set high [dict replace $table threshold_mv 300]
    list [logiccheck::lowest_ok $table 0] [logiccheck::lowest_ok $table 1] [logiccheck::lowest_ok $high 1]
} -result {10 5 16}

test count-1.3 {distance of a band at its trimmed code} -body {
    format %.3f [logiccheck::trimmed_distance $table 1 50e6]
} -result 3.200

# WAVEFORMS

test lock-1.1 {worst edge error over the last ten reference edges, late} -body {
    set offsets [lrepeat 60 50e-12]
    lset offsets 57 400e-12
    lassign [logiccheck::lock_quality [clocks 60 $offsets] [expr {60 * 20e-9}]] worst difference
    list [ps $worst] $difference
} -result {400.0 0}

test lock-1.2 {worst edge error over the last ten reference edges, early} -body {
    set offsets [lrepeat 60 -50e-12]
    lset offsets 50 -400e-12
    lassign [logiccheck::lock_quality [clocks 60 $offsets] [expr {60 * 20e-9}]] worst difference
    list [ps $worst] $difference
} -result {400.0 0}

test lock-1.3 {the last reference edge is left out} -body {
    set offsets [lrepeat 60 50e-12]
    lset offsets 59 900e-12
    lset offsets 48 900e-12
    ps [lindex [logiccheck::lock_quality [clocks 60 $offsets] [expr {60 * 20e-9}]] 0]
} -result 50.0

test lock-1.4 {a divider edge missing in the last microsecond} -body {
    set offsets [lrepeat 60 0.0]
    lset offsets 55 none
    lindex [logiccheck::lock_quality [clocks 60 $offsets] [expr {60 * 20e-9}]] 1
} -result 1

test lock-2.1 {too few edges to judge} -body {
    logiccheck::lock_quality [clocks 5 {}] 100e-9
} -returnCodes error -match glob -result {*too few edges*}

test slip-1.1 {cycles lost by the divider} -body {
    set offsets [lrepeat 60 0.0]
    foreach k {20 21 22} {
        lset offsets $k none
    }
    list [logiccheck::net_slip [clocks 60 $offsets] 300e-9 1.2e-6] [logiccheck::net_slip [clocks 60 $offsets] 0 300e-9]
} -result {3 0}

test reset-1.1 {the last release of rst_n} -body {
    set result [clocks 10 {}]
    dict set result digital rst_n {0.0 0 100e-9 1 6e-6 0 6.2e-6 1}
    logiccheck::reset_end $result
} -result 6.2e-6

test reset-2.1 {rst_n never released} -body {
    set result [clocks 10 {}]
    dict set result digital rst_n {0.0 0}
    logiccheck::reset_end $result
} -returnCodes error -match glob -result {*rst_n never rose*}

# LISTED MISSES

set misses [logiccheck::read_misses [file join $cases logic_misses_good.txt]]
set amplitude_miss {amplitude code 4, the lowest with amp_ok on band 10 is 3}

test misses-1.1 {a known list} -body {
    set rows {}
    foreach miss $misses {
        lappend rows [dict get $miss case] [dict get $miss check] [dict get $miss reason] [dict get $miss line]
    }
    set rows
} -result {ss_47.5MHz {amplitude code 4, the lowest with amp_ok on band 10 is 3} {swing on the threshold} 3 ff_47.5MHz {cal_err rose (amp_ok low at amplitude code 15 on band 0)} {no code reaches the threshold} 4}

test misses-1.2 {the listed check is kept out, every other failure of the case counts} -body {
    set first [logiccheck::sort_failures $misses ss_47.5MHz [list $amplitude_miss {lock never rose}]]
    set second [logiccheck::sort_failures $misses ss_47.5MHz [list {lock never rose} $amplitude_miss]]
    list [dict get $first counted] [dict get $first listed] [dict get $first passed] \
         [dict get $second counted] [dict get $second listed] [dict get $second passed]
} -result {{{lock never rose}} {amplitude code 4, the lowest with amp_ok on band 10 is 3} {} {{lock never rose}} {amplitude code 4, the lowest with amp_ok on band 10 is 3} {}}

test misses-1.3 {a check that differs only in the band counts} -body {
    set sorted [logiccheck::sort_failures $misses ss_47.5MHz {{amplitude code 4, the lowest with amp_ok on band 11 is 3}}]
    list [dict get $sorted counted] [dict get $sorted listed] [dict get $sorted passed]
} -result {{{amplitude code 4, the lowest with amp_ok on band 11 is 3}} {} {amplitude code 4, the lowest with amp_ok on band 10 is 3}}

test misses-1.4 {the listed check in another case counts} -body {
    set sorted [logiccheck::sort_failures $misses ss_50MHz [list $amplitude_miss]]
    list [dict get $sorted counted] [dict get $sorted listed] [dict get $sorted passed]
} -result {{{amplitude code 4, the lowest with amp_ok on band 10 is 3}} {} {}}

test misses-1.5 {a listed case that passes reports its check} -body {
    set sorted [logiccheck::sort_failures $misses ff_47.5MHz {}]
    list [dict get $sorted counted] [dict get $sorted listed] [dict get $sorted passed]
} -result {{} {} {cal_err rose (amp_ok low at amplitude code 15 on band 0)}}

test misses-1.6 {the listed check failing twice is kept out once} -body {
    dict get [logiccheck::sort_failures $misses ss_47.5MHz [list $amplitude_miss $amplitude_miss]] counted
} -result {{amplitude code 4, the lowest with amp_ok on band 10 is 3}}

test misses-1.7 {listed cases that the bench did not run} -body {
    list [logiccheck::unknown_cases $misses {tt_50MHz ss_47.5MHz ff_47.5MHz}] \
         [logiccheck::unknown_cases $misses {tt_50MHz ss_47.5MHz}] \
         [logiccheck::unknown_cases $misses {}]
} -result {{} ff_47.5MHz {ss_47.5MHz ff_47.5MHz}}

test misses-2.1 {a garbled line} -body {
    logiccheck::read_misses [file join $cases logic_misses_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not a case, a check and a reason*}

test misses-2.2 {a line without its reason} -body {
    logiccheck::read_misses [file join $cases logic_misses_two_fields.txt]
} -returnCodes error -match glob -result {*line 1 is not a case, a check and a reason*}

test misses-2.3 {an empty reason} -body {
    logiccheck::read_misses [file join $cases logic_misses_empty_reason.txt]
} -returnCodes error -match glob -result {*line 1 has an empty field*}

test misses-2.4 {a case listed twice} -body {
    logiccheck::read_misses [file join $cases logic_misses_twice.txt]
} -returnCodes error -match glob -result {*line 2 lists case ss_47.5MHz a second time*}

test misses-2.5 {a missing list} -body {
    logiccheck::read_misses [file join $cases logic_misses_none.txt]
} -returnCodes error -match glob -result {*no list of misses*}

test misses-3.1 {the bench's own list reads} -body {
    llength [logiccheck::read_misses [file join $root benches logic_misses.txt]]
} -match regexp -result {^[0-9]+$}

cleanupTests
