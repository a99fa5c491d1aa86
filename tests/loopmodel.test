package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root scripts registers.tcl]
source [file join $root model loop.tcl]
set cases [file join $root tests cases]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# BAND TABLES

test table-1.1 {a corner table from the bands bench} -body {
    set table [loopmodel::read_table [file join $cases bands_tt.table]]
    list [dict get $table corner] [dict get $table vmid] [dict get $table threshold_mv] \
        [dict size [dict get $table freq]] [string range [dict get $table source] 0 10]
} -result {tt 0.8904 215.1 16 {bands bench}}

test table-1.2 {frequency interpolated over vctrl, scaled by the amplitude ratio} -body {
    set table [loopmodel::read_table [file join $cases table_small.table]]
    list [near [loopmodel::table_frequency $table 0 8 0.9] 1.0e9] \
         [near [loopmodel::table_frequency $table 0 0 0.9] 1.1e9] \
         [near [loopmodel::table_frequency $table 0 4 0.9] 1.05e9] \
         [near [loopmodel::table_frequency $table 1 8 0.65] 1.025e9] \
         [near [loopmodel::table_frequency $table 1 8 2.0] 1.2e9] \
         [near [loopmodel::table_frequency $table 1 8 0.0] 1.0e9]
} -result {1 1 1 1 1 1}

test table-1.3 {swing in volts between codes} -body {
    set table [loopmodel::read_table [file join $cases table_small.table]]
    list [near [loopmodel::table_swing $table 0 6] 0.110] [near [loopmodel::table_swing $table 1 12] 0.200]
} -result {1 1}

test table-2.1 {a band left out} -body {
    loopmodel::read_table [file join $cases table_missing_band.table]
} -returnCodes error -match glob -result {*no freq line for band 7*}

test table-2.2 {a garbled number} -body {
    loopmodel::read_table [file join $cases table_garbled.table]
} -returnCodes error -match glob -result {*table_garbled.table line 14: freq of band 3 has '0.9 1.O5' where numbers belong*}

test table-2.3 {vctrl points out of order} -body {
    loopmodel::read_table [file join $cases table_unsorted.table]
} -returnCodes error -match glob -result {*does not rise in x at 0.9*}

test table-2.4 {no line naming the run} -body {
    loopmodel::read_table [file join $cases table_no_source.table]
} -returnCodes error -match glob -result {*has no source line*}

test table-2.5 {a missing table} -body {
    loopmodel::read_table [file join $cases no_such.table]
} -returnCodes error -match glob -result {*no_such.table is missing*}

# VCD FILES

test vcd-1.1 {value changes of a small file} -body {
    set digital [loopmodel::read_vcd [file join $cases wave_small.vcd]]
    list [dict get $digital ref] [lindex [dict get $digital band0] 1]
} -result {{0.0 0 1e-9 1 2e-9 0 3e-9 1} x}

test vcd-1.2 {values, buses and edges} -body {
    set result [dict create digital [loopmodel::read_vcd [file join $cases wave_small.vcd]]]
    list [loopmodel::bus_at $result {band1 band0} 0.5e-9] [loopmodel::bus_at $result {band1 band0} 1.2e-9] \
        [loopmodel::bus_at $result {band1 band0} 1.6e-9] [loopmodel::bus_at $result {band1 band0} 3.5e-9] \
        [loopmodel::edges $result ref 1] [loopmodel::edges $result ref 0] [loopmodel::first_edge $result ref 1 1.5e-9]
} -result {x 1 3 2 {1e-9 3e-9} {0.0 2e-9} 3e-9}

test vcd-2.1 {a value change of an undeclared signal} -body {
    loopmodel::read_vcd [file join $cases wave_garbled.vcd]
} -returnCodes error -match glob -result {*garbled value change '1$'*}

test vcd-2.2 {no timescale} -body {
    loopmodel::read_vcd [file join $cases wave_no_timescale.vcd]
} -returnCodes error -match glob -result {*no readable $timescale*}

test vcd-2.3 {a file cut inside a value change} -body {
    loopmodel::read_vcd [file join $cases wave_cut.vcd]
} -returnCodes error -match glob -result {*garbled value change '0'*}

test vcd-2.4 {a signal the run did not write} -body {
    set result [dict create digital [loopmodel::read_vcd [file join $cases wave_small.vcd]]]
    loopmodel::value_at $result lock 1e-9
} -returnCodes error -match glob -result {*no signal lock*}

# STIMULUS

test stimulus-1.1 {a register write lands on the falling edge before the sampling edge} -setup {
    set out [makeDirectory stimulus]
} -body {
    set table [loopmodel::read_table [file join $cases table_small.table]]
    set params [loopmodel::parameters [dict create table $table events {{write 1.0e-6 BAND 5}}]]
    set registers [registers::read [file join $root rtl registers.tcl]]
    loopmodel::write_control [file join $out control] $params $registers
    set handle [open [file join $out control]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lrange $lines 2 3
} -cleanup {
    removeDirectory stimulus
} -result {{1.000000000000e-06 1s 0s 0s 1s 0s 0s 0s 0s 0s 0s 1s 0s 1s 1s 0s 1s} {1.020000000000e-06 1s 0s 0s 1s 0s 0s 0s 0s 0s 0s 1s 0s 1s 0s 0s 1s}}

test stimulus-1.2 {reference edges after a phase step} -body {
    set table [loopmodel::read_table [file join $cases table_small.table]]
    set params [loopmodel::parameters [dict create table $table tstop_s 80e-9 ref_steps {{35e-9 2e-9}}]]
    set edges {}
    foreach edge [loopmodel::reference_edges $params] {
        lappend edges [format %.1f [expr {$edge * 1e9}]]
    }
    set edges
} -result {10.0 30.0 52.0 72.0}

test stimulus-2.1 {an unknown parameter} -body {
    loopmodel::parameters [dict create table {} fref 50e6]
} -returnCodes error -match glob -result {*unknown parameter fref*}

test stimulus-2.2 {an event of the wrong shape} -body {
    set table [loopmodel::read_table [file join $cases table_small.table]]
    loopmodel::parameters [dict create table $table events {{slip 1e-6}}]
} -returnCodes error -match glob -result {*wrong number of fields*}

test stimulus-2.3 {no table} -body {
    loopmodel::parameters [dict create fref_hz 50e6]
} -returnCodes error -match glob -result {*no band table*}

cleanupTests
