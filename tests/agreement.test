package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib agreement.tcl]

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# A step of 2 ns decaying by half each cycle, after ten cycles at rest
proc response {offset {scale 1.0}} {
    set before [lrepeat 10 $offset]
    set after {}
    for {set k 0} {$k < 20} {incr k} {
        lappend after [expr {$offset - $scale * 2e-9 * 0.5 ** $k}]
    }
    list $before $after
}

test compare-1.1 {identical responses agree exactly} -body {
    lassign [response 0] tb ta
    agreement::compare $tb $ta $tb $ta 2e-9
} -result 0.0

test compare-1.2 {one cycle 100 ps apart is 5 % of a 2 ns step} -body {
    lassign [response 0] tb ta
    set model $ta
    lset model 3 [expr {[lindex $model 3] + 100e-12}]
    agreement::compare $tb $ta $tb $model 2e-9
} -match within -result {5.0 1e-9}

test compare-1.3 {a static offset before the step is not a difference} -body {
    lassign [response 0] tb ta
    lassign [response 30e-12] mb ma
    agreement::compare $tb $ta $mb $ma 2e-9
} -match within -result {0.0 1e-9}

test compare-1.4 {a response of the wrong sign is twice the step} -body {
    lassign [response 0] tb ta
    lassign [response 0 -1.0] mb ma
    agreement::compare $tb $ta $mb $ma 2e-9
} -match within -result {200.0 1e-9}

test compare-1.5 {a slower model differs by the gap of the two decays} -body {
    lassign [response 0] tb ta
    set model {}
    for {set k 0} {$k < 20} {incr k} {
        lappend model [expr {-2e-9 * 0.75 ** $k}]
    }
    # largest gap 2 (0.75^k - 0.5^k) at k = 2: 0.625 ns, 31.25 %
    agreement::compare $tb $ta $tb $model 2e-9
} -match within -result {31.25 1e-9}

test compare-2.1 {a model run shorter than the transistor run fails} -body {
    lassign [response 0] tb ta
    agreement::compare $tb $ta $tb [lrange $ta 0 14] 2e-9
} -returnCodes error -match glob -result {*model gives 15 cycles*}

test compare-2.2 {a garbled error fails} -body {
    lassign [response 0] tb ta
    lset ta 4 1.2e-9x
    agreement::compare $tb $ta $tb $ta 2e-9
} -returnCodes error -match glob -result {*not a number*}

test compare-2.3 {a zero step fails} -body {
    lassign [response 0] tb ta
    agreement::compare $tb $ta $tb $ta 0
} -returnCodes error -match glob -result {*not a non-zero number*}

cleanupTests
