source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib session.tcl]

bench::setup
set vdd [bench::vdd]
set kit [bench::kit_cells {inv_1}]

# BUFFER AND CHAIN
# The tank is a differential sine behind 1 kOhm a side. clk_out carries the
# 100 fF sampler, clk_div the real chain, and the chain output a kit inverter
# standing for the PFD input. Buffer and dividers have separate supplies so
# that their power is read apart.

set chain [string map [list @INCLUDES [bench::includes] @KIT $kit @VDD $vdd] {* dividers: outbuf and divider chain
@INCLUDES
@KIT
.param freq=1e9 amp=0.1 cm=1.0
vbuf vbuf 0 @VDD
vdiv vdiv 0 @VDD
vp sp 0 sin({cm} {amp} {freq} 0 0 0)
vn sn 0 sin({cm} {-amp} {freq} 0 0 0)
rp sp inp 1k
rn sn inn 1k
xbuf vbuf 0 inp inn clk_out clk_div outbuf
csampler clk_out 0 100f
xtspc vdiv 0 clk_div q2 div2_tspc
xdiv2 vdiv 0 q2 q4 div2
xdiv5 vdiv 0 q4 q20 div5
xpfd q20 0 0 vdiv vdiv qload sky130_fd_sc_hd__inv_1
.options method=trap
.control
let cases = 7
let freqs = vector(7)
let amps = vector(7)
compose freqs values 1e9 1e9 2.2e9 2.2e9 0.5e9 2.5e9 2.5e9
compose amps values 0.1 0.3 0.1 0.3 0.1 0.1 0.3
let k = 0
while k < cases
  let f = freqs[k]
  let a = amps[k]
  alterparam freq=$&f
  alterparam amp=$&a
  reset
  let period = 1 / f
  let tstep = period / 50
  let tstop = 100 * period
  tran $&tstep $&tstop

  meas tran tr1 when v(clk_out)=@HALF rise=40
  meas tran tr2 when v(clk_out)=@HALF rise=50
  meas tran tf1 when v(clk_out)=@HALF fall=1 td=$&tr1
  let duty = 100 * (tf1 - tr1) / ((tr2 - tr1) / 10)
  meas tran ibuf avg i(vbuf) from=$&tr1 to=$&tr2
  meas tran idiv avg i(vdiv) from=$&tr1 to=$&tr2
  let pbuf = -1000 * @VDD * ibuf
  let pdiv = -1000 * @VDD * idiv

  meas tran a1 when v(q2)=@HALF rise=20
  meas tran a2 when v(q2)=@HALF rise=40
  meas tran b1 when v(q4)=@HALF rise=10
  meas tran b2 when v(q4)=@HALF rise=20
  meas tran c1 when v(q20)=@HALF rise=2
  meas tran c2 when v(q20)=@HALF rise=4
  let n2 = (a2 - a1) / 20 / period
  let n4 = (b2 - b1) / 10 / period
  let n20 = (c2 - c1) / 2 / period
  meas tran h1 when v(q20)=@HALF fall=1 td=$&c1
  let duty20 = 100 * (h1 - c1) / (c2 - c1) * 2

  * input load: the quadrature part of the source current at the fundamental
  let quadrature = i(vp) * cos(2 * pi * f * time)
  meas tran iq avg quadrature from=$&tr1 to=$&tr2
  let cin_ff = 1e15 * abs(2 * iq / (a * 2 * pi * f))

  echo "@case $&k $&f $&a $&duty $&pbuf $&pdiv $&n2 $&n4 $&n20 $&duty20 $&cin_ff"
  let k = k + 1
end
.endc
.end
}]
set chain [string map [list @HALF [expr {$vdd / 2.0}]] $chain]
set output [bench::ngspice dividers_chain $chain]

set cases {}
foreach line [split $output \n] {
    if {[regexp {^@case\s+(.*)$} $line -> fields]} {
        lappend cases [regexp -all -inline {\S+} $fields]
    }
}
if {[llength $cases] != 7} {
    error "dividers: expected 7 chain cases, got [llength $cases]"
}

# Ratios within 1 % of the ideal count; a missed or extra edge moves the mean
# period of the measured window by 5 % or more.
proc counts {n2 n4 n20} {
    foreach {value ideal} [list $n2 2 $n4 4 $n20 20] {
        if {abs($value - $ideal) > 0.01 * $ideal} {
            return 0
        }
    }
    return 1
}

array set label {0 1g_low 1 1g_high 2 2g2_low 3 2g2_high 4 0g5_low 5 2g5_low 6 2g5_high}
foreach row $cases {
    lassign $row k freq amp duty pbuf pdiv n2 n4 n20 duty20 cin
    foreach value [list $duty $pbuf $pdiv $n2 $n4 $n20 $duty20 $cin] {
        if {![string is double -strict $value]} {
            error "dividers: case $k printed a non-number: $row"
        }
    }
    set tag $label([expr {int($k)}])
    set result($tag,duty) $duty
    set result($tag,pbuf) $pbuf
    set result($tag,pdiv) $pdiv
    set result($tag,tspc) [expr {abs($n2 - 2) <= 0.02}]
    set result($tag,chain) [counts $n2 $n4 $n20]
    set result($tag,duty20) $duty20
    set result($tag,cin) $cin
}

# FIGURES
# Low means 200 mV and high 600 mV peak-to-peak on each side.
set worst_duty $result(1g_low,duty)
if {abs($result(1g_high,duty) - 50) > abs($worst_duty - 50)} {
    set worst_duty $result(1g_high,duty)
}
bench::report outbuf_duty_pct_1g $worst_duty
bench::report outbuf_duty_pct_1g_low $result(1g_low,duty)
bench::report outbuf_duty_pct_1g_high $result(1g_high,duty)
bench::report outbuf_duty_pct_2g2 $result(2g2_low,duty)
bench::report outbuf_duty_pct_2g5 $result(2g5_low,duty)
bench::report outbuf_power_mw [expr {max($result(1g_low,pbuf), $result(1g_high,pbuf))}]
bench::report outbuf_power_mw_2g2 $result(2g2_low,pbuf)
bench::report outbuf_power_mw_2g5 $result(2g5_low,pbuf)
bench::report divider_power_mw $result(1g_low,pdiv)
bench::report tspc_ok_2g2 [expr {$result(2g2_low,tspc) && $result(2g2_high,tspc)}] %d
bench::report tspc_ok_2g5 [expr {$result(2g5_low,tspc) && $result(2g5_high,tspc)}] %d
bench::report tspc_ok_0g5 $result(0g5_low,tspc) %d
bench::report chain_ok_2g2 [expr {$result(2g2_low,chain) && $result(2g2_high,chain)}] %d
bench::report chain_ok_2g5 [expr {$result(2g5_low,chain) && $result(2g5_high,chain)}] %d
bench::report chain_ok_1g [expr {$result(1g_low,chain) && $result(1g_high,chain)}] %d
bench::report chain_ok_0g5 $result(0g5_low,chain) %d
bench::report div_duty_pct $result(1g_low,duty20)
bench::report outbuf_input_ff [expr {max($result(1g_low,cin), $result(1g_high,cin))}]

# DIV5 SELF-START
# Four copies start from 000, 111, 101 and 010, the last three outside the
# count. Each must divide by five from its third output edge on.

set start [string map [list @INCLUDES [bench::includes] @KIT $kit @VDD $vdd] {* dividers: div5 start states
@INCLUDES
@KIT
vdd vdd 0 @VDD
vclk src 0 pulse(0 @VDD 1n 50p 50p 1.95n 4n)
xdrive1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xdrive2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xs0 vdd 0 clk q0 div5
xs7 vdd 0 clk q7 div5
xs5 vdd 0 clk q5 div5
xs2 vdd 0 clk q2 div5
xl0 q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
.ic v(xs0.q0)=0 v(xs0.q1)=0 v(xs0.q2)=0
.ic v(xs7.q0)=@VDD v(xs7.q1)=@VDD v(xs7.q2)=@VDD
.ic v(xs5.q0)=@VDD v(xs5.q1)=0 v(xs5.q2)=@VDD
.ic v(xs2.q0)=0 v(xs2.q1)=@VDD v(xs2.q2)=0
.options method=trap
.tran 80p 140n
.control
run
@STATES
foreach node q0 q7 q5 q2
  meas tran r1 when v($node)=@HALF rise=3
  meas tran r2 when v($node)=@HALF rise=6
  let n = (r2 - r1) / 3 / 4e-9
  echo "@start $node $&n"
end
.endc
.end
}]
set states ""
foreach inst {xs0 xs7 xs5 xs2} {
    foreach bit {0 1 2} {
        append states "meas tran v$bit find v($inst.q$bit) at=0.5n\n"
    }
    append states "echo \"@state $inst \$&v2 \$&v1 \$&v0\"\n"
}
set start [string map [list @HALF [expr {$vdd / 2.0}] @STATES $states] $start]
set output [bench::ngspice dividers_start $start]

array set state {q0 000 q7 111 q5 101 q2 010}
array set instance {xs0 000 xs7 111 xs5 101 xs2 010}
set found 0
set selfstart 1
foreach line [split $output \n] {
    # the start state must hold until the first clock edge
    if {[regexp {^@state\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> inst v2 v1 v0]} {
        set bits ""
        foreach value [list $v2 $v1 $v0] {
            append bits [expr {$value > $vdd / 2.0}]
        }
        if {$bits ne $instance($inst)} {
            error "dividers: $inst started at $bits, not $instance($inst)"
        }
    }
    if {[regexp {^@start\s+(\S+)\s+(\S+)\s*$} $line -> node ratio]} {
        incr found
        if {![string is double -strict $ratio] || abs($ratio - 5) > 0.05} {
            set selfstart 0
        }
        bench::report div5_ratio_from_$state($node) $ratio
    }
}
if {$found != 4} {
    error "dividers: expected 4 start cases, got $found"
}
bench::report div5_selfstart_ok $selfstart %d

# HIGHEST FREQUENCY COUNTED
# The chain at the low drive, 200 input periods a point, from 2.5 GHz up
# until the first frequency at which a stage miscounts.
set top_deck [string range $chain 0 [expr {[string first .control $chain] - 1}]]
append top_deck ".end"
session::start dividers_top $top_deck
set top 0.0
foreach freq {2.5e9 2.8e9 3.1e9 3.4e9 3.7e9 4.0e9} {
    set period [expr {1.0 / $freq}]
    foreach command [list "alterparam freq=$freq" "alterparam amp=0.1" reset "destroy all" \
            "tran [expr {$period / 50}] [expr {200 * $period}]" "wrdata dividers_top.txt v(q2) v(q20)"] {
        session::command $command
    }
    set wave [bench::read_wrdata [file join $bench::dir dividers_top.txt] {q2 q20}]
    set good 1
    foreach node {q2 q20} ratio {2 20} {
        set rises [measure::crossings [dict get $wave time] [dict get $wave $node] [expr {$vdd / 2.0}] rise]
        set rises [lrange $rises 1 end]
        if {[llength $rises] < 3} {
            set good 0
            continue
        }
        set measured [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) * $freq}]
        if {abs($measured - $ratio) > 0.01 * $ratio} {
            set good 0
        }
    }
    if {!$good} {
        break
    }
    set top $freq
}
session::finish
bench::report chain_top_ghz [expr {$top / 1e9}]

bench::report_cpu dividers
