package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches reset.tcl]

# A copy of the RTL with one edit applied to pll_ctrl.sv
proc edited_rtl {dir old new} {
    set handle [open [file join $::root rtl pll_ctrl.sv]]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "reset.test: '$old' is not in pll_ctrl.sv"
    }
    set path [file join $dir pll_ctrl.sv]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return [list [file join $::root rtl pll_regs_pkg.sv] $path]
}

test reset-1.1 {the product's logic} -setup {
    set dir [makeDirectory clean]
} -body {
    set figures [reset::figures [reset::simulate $dir [list [file join $root rtl pll_regs_pkg.sv] [file join $root rtl pll_ctrl.sv]]]]
    list [dict get $figures unknown_outputs] [dict get $figures reset_value_errors] [expr {[dict get $figures samples] > 1000}]
} -cleanup {
    removeDirectory clean
} -result {0 0 1}

test reset-1.2 {a strobe flop left out of reset} -setup {
    set dir [makeDirectory no_reset]
} -body {
    set sources [edited_rtl $dir "      det_clk        <= 1'b0;\n      lock " "      lock "]
    set figures [reset::figures [reset::simulate $dir $sources]]
    expr {[dict get $figures unknown_outputs] >= 1}
} -cleanup {
    removeDirectory no_reset
} -result 1

test reset-1.3 {a register that resets to the wrong value} -setup {
    set dir [makeDirectory wrong_value]
} -body {
    set sources [edited_rtl $dir "reach          <= LOCKCFG_REACH_RESET;" "reach          <= 4'd2;"]
    set figures [reset::figures [reset::simulate $dir $sources]]
    list [dict get $figures unknown_outputs] [expr {[dict get $figures reset_value_errors] >= 1}]
} -cleanup {
    removeDirectory wrong_value
} -result {0 1}

test reset-2.1 {output cut before the results} -body {
    reset::figures "@result samples 1287\n@result unknown_outputs 0\n"
} -returnCodes error -match glob -result {*printed no reset_value_errors*}

test reset-2.2 {a testbench that stopped early} -body {
    reset::figures "@result samples 12\n@result unknown_outputs 0\n@result reset_value_errors 0\n"
} -returnCodes error -match glob -result {*only 12 samples*}

test reset-2.3 {a garbled count} -body {
    reset::figures "@result samples 1287\n@result unknown_outputs O\n@result reset_value_errors 0\n"
} -returnCodes error -match glob -result {*printed no unknown_outputs*}

cleanupTests
