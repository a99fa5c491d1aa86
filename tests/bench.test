package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
set cases [file join $root tests cases]

# FIGURES

test figures-1.1 {figures echoed by a deck} -body {
    bench::figures "Circuit: nokit pfd\n@fig reset_ps 212.5\n@fig power_mw 1.2e-1\nngspice done"
} -result {reset_ps 212.5 power_mw 1.2e-1}

test figures-1.2 {one figure out of the dict} -body {
    bench::figure [bench::figures "@fig reset_ps 212.5\n"] reset_ps
} -result 212.5

test figures-2.1 {a figure whose value is garbled} -body {
    bench::figures "@fig reset_ps 212.5\n@fig power_mw 1.2e-1mW\n"
} -returnCodes error -match glob -result {*figure power_mw is not a number*}

test figures-2.2 {a figure that ngspice could not evaluate} -body {
    bench::figures "@fig reset_ps nan\n"
} -returnCodes error -match glob -result {*figure reset_ps is not a number*}

test figures-2.3 {a figure line without a value is never read as the figure} -body {
    bench::figure [bench::figures "@fig reset_ps\n"] reset_ps
} -returnCodes error -match glob -result {*printed no figure reset_ps*}

test figures-2.4 {a figure the deck did not print} -body {
    bench::figure [bench::figures "@fig reset_ps 212.5\n"] power_mw
} -returnCodes error -match glob -result {*printed no figure power_mw*}

# WAVEFORM FILES

test wrdata-1.1 {columns of a two-vector file} -body {
    set waves [bench::read_wrdata [file join $cases wave_good.data] {sine square}]
    list [dict keys $waves] [llength [dict get $waves time]] \
        [lindex [dict get $waves square] 2] [lindex [dict get $waves time] end]
} -result {{time sine square} 201 1.800000000000000e+00 1.000000000000000e-07}

test wrdata-2.1 {a missing file} -body {
    bench::read_wrdata [file join $cases no_such_wave.data] {sine square}
} -returnCodes error -match glob -result {*no_such_wave.data is missing*}

test wrdata-2.2 {a file cut inside its last line} -body {
    bench::read_wrdata [file join $cases wave_truncated.data] {sine square}
} -returnCodes error -match glob -result {*line with 1 fields, expected 4*}

test wrdata-2.3 {an empty file} -body {
    bench::read_wrdata [file join $cases wave_empty.data] {sine square}
} -returnCodes error -match glob -result {*holds no data*}

test wrdata-2.4 {a file read with the wrong vector count} -body {
    bench::read_wrdata [file join $cases wave_good.data] {sine}
} -returnCodes error -match glob -result {*line with 4 fields, expected 2*}

# SIDE BY SIDE RUNS

proc divider_deck {ratio} {
    return "* divider $ratio\nv1 a 0 dc 1\nr1 a b [expr {$ratio - 1}]k\nr2 b 0 1k\n.control\nop\nlet out = v(b)\necho \"@fig out \$&out\"\n.endc\n.end"
}

test ngspice_all-1.1 {outputs come back in the order of the jobs} -setup {
    set bench::dir [makeDirectory side_by_side]
} -body {
    set outputs [bench::ngspice_all [list two [divider_deck 2] four [divider_deck 4]]]
    lmap output $outputs {format %.3f [bench::figure [bench::figures $output] out]}
} -cleanup {
    removeDirectory side_by_side
} -result {0.500 0.250}

test ngspice_all-1.2 {a deck that fails stops the bench after the others end} -setup {
    set bench::dir [makeDirectory side_by_side]
} -body {
    bench::ngspice_all [list good [divider_deck 2] bad "* bad\nv1 a 0 dc 1\nx1 a 0 nosuch\n.control\nop\n.endc\n.end"]
} -cleanup {
    removeDirectory side_by_side
} -returnCodes error -match glob -result {bench: *bad*}

cleanupTests
