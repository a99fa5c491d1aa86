package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts area_estimate.tcl]
set cases [file join $root tests cases]

proc estimate {args} {
    global script
    return [exec tclsh $script {*}$args 2>@1]
}

# A core of 1.31 um2 of devices drawn in 13.1 um2 packs ten times, and the
# pump's 114.32 um2 (MOS 4.32, MIM 100, resistor 10) then estimates 1143 um2.
test area-1.1 {known devices and packing} -body {
    set out [estimate 13.1 [file join $cases area_cells]]
    list [regexp {packing of the drawn core: 10\.00 } $out] \
        [regexp {pump\s+114 um2 of devices\s+1143 um2 estimated} $out]
} -result {1 1}

test area-1.2 {twice the drawn area doubles the estimate} -body {
    regexp {pump\s+114 um2 of devices\s+2286 um2 estimated} [estimate 26.2 [file join $cases area_cells]]
} -result 1

test area-2.1 {a folder without the drawn core fails} -body {
    estimate 13.1 [file join $cases area_no_core]
} -returnCodes error -match glob -result {*no devices found in vco_core*}

test area-2.2 {a garbled or missing area fails} -body {
    list [catch {estimate abc [file join $cases area_cells]}] [catch {estimate}] \
        [catch {estimate -5 [file join $cases area_cells]}]
} -result {1 1 1}

test area-2.3 {an empty folder fails} -body {
    estimate 13.1 [file join $cases area_missing]
} -returnCodes error -match glob -result {*no netlists*}

cleanupTests
