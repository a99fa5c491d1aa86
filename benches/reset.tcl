source [file join [file dirname [info script]] lib bench.tcl]

namespace eval reset {}

# Compiles and runs the reset testbench on the given RTL sources in dir, and
# returns the testbench's output.
proc reset::simulate {dir sources} {
    set program [file join $dir reset_tb.vvp]
    if {[catch {exec iverilog -g2012 -s reset_tb -o $program {*}$sources [bench::path benches reset_tb.sv] 2>@1} message]} {
        error "reset: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        error "reset: vvp failed: $output"
    }
    set handle [open [file join $dir reset_tb.log] w]
    puts $handle $output
    close $handle
    return $output
}

# Figures of the testbench's result lines. A run that printed too few
# samples or left out a result stops here.
proc reset::figures {output} {
    set result [dict create]
    foreach name {samples unknown_outputs reset_value_errors} {
        if {![regexp -line "^@result $name (\\d+)\\s*\$" $output -> value]} {
            error "reset: the testbench printed no $name"
        }
        dict set result $name $value
    }
    if {[dict get $result samples] < 1000} {
        error "reset: only [dict get $result samples] samples, the testbench stopped early"
    }
    return $result
}

# BENCH
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [bench::need_env SIGNOFF_DIR]
    set output [reset::simulate $dir [list [bench::path rtl pll_regs_pkg.sv] [bench::path rtl pll_ctrl.sv]]]
    foreach line [split $output \n] {
        if {[regexp {^@(unknown|value) (.*)$} $line -> kind text]} {
            puts "$kind: $text"
        }
    }
    dict for {name value} [reset::figures $output] {
        bench::report $name $value %d
    }
}
