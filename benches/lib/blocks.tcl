source [file join [file dirname [info script]] .. .. scripts registers.tcl]

namespace eval blocks {}

# Reset value of a field of the logic's registers, which the benches set as
# the logic would
proc blocks::logic_reset {register field} {
    set registers [registers::read [bench::path rtl registers.tcl]]
    foreach item [dict get [registers::find $registers $register] fields] {
        if {[dict get $item name] eq $field} {
            return [dict get $item reset]
        }
    }
    error "blocks: no field $register.$field"
}

proc blocks::driver {net level} {
    return "v$net ${net}_in 0 $level\nx$net ${net}_in 0 0 vdrv vdrv $net sky130_fd_sc_hd__inv_1"
}

# Code inputs go through one kit inverter, so the source holds the inverse.
proc blocks::code_level {bit} {
    return [expr {$bit ? 0.0 : [bench::vdd]}]
}

# PUMP
# One pump holds up on and a second one dn on, each with its own bias cell,
# both outputs at the swept voltage. The default code is swept over vctrl
# ({vctrl iup idn ...} in V and A); every code is read at vmid.
proc blocks::pump {name code vmid {step 0.05}} {
    set vdd [bench::vdd]
    set lines [list "* blocks: pump currents over vctrl" [bench::includes] [bench::kit_cells {inv_1}] \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" \
        [driver en [code_level 1]] [driver high [code_level 1]] [driver low [code_level 0]] \
        [driver icp1 [code_level [expr {($code >> 1) & 1}]]] [driver icp0 [code_level [expr {$code & 1}]]] \
        "xbias_up vdd 0 en ibias_up iref_up vmid_up bias" \
        "xbias_dn vdd 0 en ibias_dn iref_dn vmid_dn bias" \
        "xcp_up vdd 0 high low low high ibias_up icp1 icp0 out_up cp" \
        "xcp_dn vdd 0 low high high low ibias_dn icp1 icp0 out_dn cp" \
        "vctrl vc 0 $vmid" "vup vc out_up 0" "vdn out_dn vc 0" ".control" \
        "dc vctrl 0 $vdd $step" "let iup = -i(vup)" "let idn = -i(vdn)" \
        "wrdata $name.txt iup idn" "destroy all"]
    foreach other {0 1 2 3} {
        lappend lines "alter vicp1 = [code_level [expr {($other >> 1) & 1}]]" \
            "alter vicp0 = [code_level [expr {$other & 1}]]" "op" \
            "let icp = (-i(vup) - i(vdn)) / 2" "echo \"@fig icp$other \$&icp\""
    }
    lappend lines ".endc" ".end"
    set figures [bench::figures [bench::ngspice $name [join $lines \n]]]
    set wave [bench::read_wrdata [file join $bench::dir $name.txt] {up dn}]
    set sweep {}
    foreach v [dict get $wave time] up [dict get $wave up] dn [dict get $wave dn] {
        lappend sweep $v $up $dn
    }
    set codes {}
    foreach other {0 1 2 3} {
        lappend codes [bench::figure $figures icp$other]
    }
    return [dict create sweep $sweep codes $codes]
}

# FILTER
# Small-signal admittance at vctrl with the preset gates off, at a low
# frequency (C1 + C2) and above the zero (R and C2), fitted to R, C1 and C2.
# With the gates on, the admittance at a low frequency less the path through
# R gives the vctrl gate's resistance. vmid is the bias cell's own.
proc blocks::filter {name} {
    set vdd [bench::vdd]
    set low 1e3
    set high 1e7
    set lines [list "* blocks: loop filter values" [bench::includes] [bench::kit_cells {inv_1}] \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" \
        [driver preset [code_level 0]] [driver presetb [code_level 1]] [driver en [code_level 1]] \
        "xbias vdd 0 en ibias iref vmid_bias bias" \
        "xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" \
        "vmid vmid 0 [expr {$vdd / 2}]" \
        "vdrive drive 0 dc [expr {$vdd / 2}] ac 1" "vsense drive vctrl 0" \
        "xlpf 0 vctrl vmid preset presetb lpf" \
        ".control" "op" "let vmid_bias = v(vmid_bias)" {echo "@fig vmid $&vmid_bias"} \
        "ac lin 1 $low $low" "let y = i(vsense)" \
        "let re = real(y)" "let im = imag(y)" {echo "@fig low_re $&re"} {echo "@fig low_im $&im"} \
        "ac lin 1 $high $high" "let y = i(vsense)" \
        "let re = real(y)" "let im = imag(y)" {echo "@fig high_re $&re"} {echo "@fig high_im $&im"} \
        "alter vpreset = [code_level 1]" "alter vpresetb = [code_level 0]" \
        "ac lin 1 $low $low" "let re = real(i(vsense))" {echo "@fig preset_re $&re"} \
        ".endc" ".end"]
    set figures [bench::figures [bench::ngspice $name [join $lines \n]]]
    foreach key {low_re low_im high_re high_im preset_re vmid} {
        set $key [bench::figure $figures $key]
    }
    set result [fit_filter $low $low_re $low_im $high $high_re $high_im]
    set gate [expr {$preset_re - 1.0 / [dict get $result r]}]
    if {!($gate > 0)} {
        error "blocks: the preset gates show no conductance"
    }
    dict set result preset [expr {1.0 / $gate}]
    dict set result vmid $vmid
    return $result
}

# R, C1 and C2 from the admittance Y = jwC2 + 1 / (R + 1 / (jwC1)) at two
# frequencies, the first far below the zero.
proc blocks::fit_filter {low low_re low_im high high_re high_im} {
    set pi [expr {acos(-1)}]
    foreach value [list $low $low_im $high $high_re $high_im] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "blocks: filter admittance '$value' is not a number"
        }
    }
    set total [expr {$low_im / (2 * $pi * $low)}]
    if {!($total > 0)} {
        error "blocks: the filter shows no capacitance at [expr {$low}] Hz"
    }
    # With C1 = total - C2 the series branch's reactance is known; its
    # conductance gives R (the root above the reactance), and the rest of the
    # susceptance is C2.
    set w [expr {2 * $pi * $high}]
    set c2 0.0
    for {set i 0} {$i < 50} {incr i} {
        set c1 [expr {$total - $c2}]
        set x [expr {1.0 / ($w * $c1)}]
        set root [expr {1 - 4 * $high_re * $high_re * $x * $x}]
        if {!($high_re > 0) || $root < 0} {
            error "blocks: the filter admittance at $high Hz fits no series R and C1"
        }
        set r [expr {(1 + sqrt($root)) / (2 * $high_re)}]
        set c2 [expr {($high_im - $x / ($r * $r + $x * $x)) / $w}]
    }
    if {!($c2 > 0) || !($c2 < $total)} {
        error "blocks: the filter admittance fits no C2 (C2 $c2, C1 + C2 $total)"
    }
    return [dict create r $r c1 [expr {$total - $c2}] c2 $c2]
}

# PHASE DETECTOR
# Reference and divider edges together through kit inverters: the reset
# pulse on up and the delay from the reference to up.
proc blocks::pfd {name fref} {
    set vdd [bench::vdd]
    set half [expr {$vdd / 2}]
    set period [expr {1.0 / $fref}]
    set lines [list "* blocks: phase detector timing" [bench::includes] [bench::kit_cells {inv_1}] \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" \
        "vclk clk 0 pulse(0 $vdd 1n 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "xref_a clk 0 0 vdrv vdrv ref_n sky130_fd_sc_hd__inv_1" \
        "xref_b ref_n 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_1" \
        "xdiv_a clk 0 0 vdrv vdrv div_n sky130_fd_sc_hd__inv_1" \
        "xdiv_b div_n 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_1" \
        [driver en [code_level 1]] \
        "xpfd vdd 0 ref div en up upb dn dnb pfd" \
        "cw_up up 0 5f" "cw_upb upb 0 5f" "cw_dn dn 0 5f" "cw_dnb dnb 0 5f" \
        ".control" "tran 2p [expr {2 * $period + 5e-9}] 0 10p" \
        "meas tran ref_rise when v(ref)=$half rise=2" \
        "meas tran up_rise when v(up)=$half rise=2" \
        "meas tran up_fall when v(up)=$half fall=2" \
        "meas tran dn_rise when v(dn)=$half rise=2" \
        "meas tran dn_fall when v(dn)=$half fall=2" \
        "let pulse = (up_fall - up_rise + dn_fall - dn_rise) / 2" \
        "let delay = up_rise - ref_rise" \
        {echo "@fig pulse $&pulse"} {echo "@fig delay $&delay"} ".endc" ".end"]
    set figures [bench::figures [bench::ngspice $name [join $lines \n]]]
    return [dict create pulse [bench::figure $figures pulse] delay [bench::figure $figures delay]]
}

# DETECTOR THRESHOLD
# A differential sine at the tank's frequency and common mode, 1 kOhm a
# side, strobed at 50 MHz; a binary search on the amplitude for amp_ok read
# after the third strobe. Returns the differential peak in V. Each run stops
# at 69 ns, short of the strobe edge at 70 ns, because a run that ends on the
# edge's breakpoint failed with a time step too small at ss.
proc blocks::threshold {name frequency cm} {
    set vdd [bench::vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* blocks: detector threshold" [bench::includes] [bench::kit_cells {inv_1}] \
        ".param amp=0.05" "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" \
        "vp sp 0 sin($cm {amp} $frequency 0 0 0)" "vn sn 0 sin($cm {-amp} $frequency 0 0 0)" \
        "rp sp inp 1k" "rn sn inn 1k" \
        "vstrobe strobe 0 pulse(0 $vdd 10n 50p 50p 9.95n 20n)" \
        "xstrobe_a strobe 0 0 vdrv vdrv strobe_n sky130_fd_sc_hd__inv_1" \
        "xstrobe_b strobe_n 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1" \
        "xdet vdd 0 inp inn clk amp_ok peakdet" \
        "xsync amp_ok 0 0 vdrv vdrv sync sky130_fd_sc_hd__inv_1" \
        ".options method=trap" ".control" \
        "let lo = 0.005" "let hi = 0.3" "let mid = 0" "let step = 0" \
        "alterparam amp=0.005" "reset" "tran 20p 69n" "meas tran low_ok find v(amp_ok) at=68n" \
        {echo "@fig low_ok $&low_ok"} \
        "alterparam amp=0.3" "reset" "tran 20p 69n" "meas tran high_ok find v(amp_ok) at=68n" \
        {echo "@fig high_ok $&high_ok"} \
        "while step < 10" "  let mid = (lo + hi) / 2" "  alterparam amp=\$&mid" "  reset" \
        "  tran 20p 69n" "  meas tran ok find v(amp_ok) at=68n" \
        "  if ok > $half" "    let hi = mid" "  else" "    let lo = mid" "  end" \
        "  let step = step + 1" "end" \
        "let threshold = lo + hi" {echo "@fig threshold $&threshold"} ".endc" ".end"]
    set figures [bench::figures [bench::ngspice $name [join $lines \n]]]
    if {[bench::figure $figures low_ok] > $half || [bench::figure $figures high_ok] < $half} {
        error "blocks: amp_ok does not change between 10 and 600 mV of differential peak"
    }
    return [bench::figure $figures threshold]
}

# DIVIDER CHAIN
# Delay from a rising zero crossing of a differential sine at the buffer's
# input to the rising edge of the divide-by-20 output, summed stage by
# stage: each output rise less the last input rise before it.
proc blocks::divider_delay {name frequency cm amplitude} {
    set vdd [bench::vdd]
    set half [expr {$vdd / 2}]
    set period [expr {1.0 / $frequency}]
    set lines [list "* blocks: output buffer and divider delay" [bench::includes] [bench::kit_cells {inv_1}] \
        "vsupply vdd 0 $vdd" "vdriver vdrv 0 $vdd" \
        "vp sp 0 sin($cm [expr {$amplitude / 2}] $frequency 0 0 0)" \
        "vn sn 0 sin($cm [expr {-$amplitude / 2}] $frequency 0 0 0)" \
        "rp sp inp 1k" "rn sn inn 1k" \
        "xbuf vdd 0 inp inn clk_out clk_div outbuf" "csampler clk_out 0 100f" \
        "xdiv1 vdd 0 clk_div div_2 div2_tspc" "xdiv2 vdd 0 div_2 div_4 div2" \
        "xdiv5 vdd 0 div_4 div_out div5" "cw_div_out div_out 0 12f" \
        "xpfd div_out 0 0 vdrv vdrv div_load sky130_fd_sc_hd__inv_1" \
        ".options method=trap" ".control" \
        "tran 2p [expr {70 * $period}] [expr {25 * $period}] [expr {$period / 100}]" \
        "let vd = v(inp) - v(inn)" \
        "wrdata $name.txt vd v(clk_div) v(div_2) v(div_4) v(div_out)" ".endc" ".end"]
    bench::ngspice $name [join $lines \n]
    set wave [bench::read_wrdata [file join $bench::dir $name.txt] {vd clk_div div_2 div_4 div_out}]
    set time [dict get $wave time]
    set previous [measure::crossings $time [dict get $wave vd] 0.0 rise]
    set total 0.0
    foreach stage {clk_div div_2 div_4 div_out} {
        set rises [measure::crossings $time [dict get $wave $stage] $half rise]
        set edge [lindex $rises end]
        if {$edge eq ""} {
            error "blocks: $stage does not toggle in the divider run"
        }
        set before ""
        foreach t $previous {
            if {$t < $edge} {
                set before $t
            }
        }
        if {$before eq ""} {
            error "blocks: no input edge before the last rise of $stage"
        }
        set total [expr {$total + $edge - $before}]
        set previous $rises
    }
    return $total
}
