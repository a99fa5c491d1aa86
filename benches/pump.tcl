source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]
set fref 50e6
set period [expr {1.0 / $fref}]
set cycles 10
set icp_r_nominal 1.65            ;# 55 uA into 30 kOhm, the loop's design point

# Codes are 0/vdd levels behind kit inverters, so each source holds the
# inverse of the code it sets.
proc code_driver {name net level} {
    return "V${name}_in ${net}_in 0 $level\nX${name}_inv ${net}_in 0 0 vdd vdd $net sky130_fd_sc_hd__inv_1"
}

# MISMATCH AND CODES
# One pump holds up on and a second one dn on, each with its own bias cell;
# both outputs are forced to the same swept voltage.
set lines {}
lappend lines "* pump: up and down currents over vctrl and code"
lappend lines [bench::includes]
lappend lines [bench::kit_cells {inv_1}]
lappend lines "Vdd vdd 0 $vdd"
lappend lines [code_driver en en 0]
lappend lines [code_driver hi high 0]
lappend lines [code_driver lo low $vdd]
lappend lines [code_driver c1 icp1 $vdd]
lappend lines [code_driver c0 icp0 0]
lappend lines "Xbias_up vdd 0 en ibias_up iref_up vmid_up bias"
lappend lines "Xbias_dn vdd 0 en ibias_dn iref_dn vmid_dn bias"
lappend lines "Xcp_up vdd 0 high low low high ibias_up icp1 icp0 out_up cp"
lappend lines "Xcp_dn vdd 0 low high high low ibias_dn icp1 icp0 out_dn cp"
lappend lines "Vctrl vc 0 0.9"
lappend lines "Vup vc out_up 0"
lappend lines "Vdn out_dn vc 0"
lappend lines "* copy of the filter resistor for Icp times R"
lappend lines "Vr rtop 0 1"
lappend lines "XRcopy rtop 0 0 sky130_fd_pr__res_high_po W=1 L=91 mult=1"
lappend lines "* filter with its preset closed, for the gate resistance"
lappend lines "Vmidsrc vmid_force 0 [expr {$vdd / 2}]"
lappend lines "Vgate vgate vmid_force 0"
lappend lines "Vtgc tg_ctrl 0 [expr {$vdd / 2 + 0.01}]"
lappend lines "Xfilter 0 tg_ctrl vgate high low lpf"
lappend lines ".control"
lappend lines "op"
lappend lines "let r_ohm = 1 / i(vr) * -1"
lappend lines "let itotal = -i(vtgc)"
lappend lines "let ipath = (v(tg_ctrl) - v(xfilter.nc1)) / r_ohm"
lappend lines "let ron_kohm = 0.01 / (itotal - ipath) / 1e3"
lappend lines {echo "@fig r_ohm $&r_ohm"}
lappend lines {echo "@fig preset_ron_kohm $&ron_kohm"}
set codes {0 {0 0} 1 {0 1} 2 {1 0} 3 {1 1}}
foreach {code bits} $codes {
    lassign $bits b1 b0
    lappend lines "alter vc1_in = [expr {$b1 ? 0 : $vdd}]"
    lappend lines "alter vc0_in = [expr {$b0 ? 0 : $vdd}]"
    lappend lines "dc vctrl 0.35 1.35 0.05"
    lappend lines "let iup = -i(vup)"
    lappend lines "let idn = -i(vdn)"
    lappend lines "let mismatch = abs(iup / idn - 1) * 100"
    lappend lines "let mm = vecmax(mismatch)"
    lappend lines "let icp = (iup\[11\] + idn\[11\]) / 2 * 1e6"
    lappend lines "let icp_lo = (iup\[0\] + idn\[0\]) / 2 * 1e6"
    lappend lines "let icp_hi = (iup\[20\] + idn\[20\]) / 2 * 1e6"
    lappend lines "echo \"@fig icp_code${code}_ua \$&icp\""
    lappend lines "echo \"@fig icp_code${code}_low_ua \$&icp_lo\""
    lappend lines "echo \"@fig icp_code${code}_high_ua \$&icp_hi\""
    lappend lines "echo \"@fig mismatch_code${code}_pct \$&mm\""
}
lappend lines "* compliance at the default code: mismatch within 3 % and Icp within 10 %"
lappend lines "alter vc1_in = $vdd"
lappend lines "alter vc0_in = 0"
lappend lines "dc vctrl 0.1 1.7 0.01"
lappend lines "let iup = -i(vup)"
lappend lines "let idn = -i(vdn)"
lappend lines "let icp_mid = (iup\[80\] + idn\[80\]) / 2"
lappend lines "let good = (abs(iup / idn - 1) le 0.03) and (abs(iup / icp_mid - 1) le 0.1) and (abs(idn / icp_mid - 1) le 0.1)"
lappend lines "let vlist = v(vc)"
lappend lines "let low = 1.7"
lappend lines "let high = 0.1"
lappend lines "let k = 80"
lappend lines "while k ge 0"
lappend lines "  if good\[k\] eq 0"
lappend lines "    break"
lappend lines "  end"
lappend lines "  let low = vlist\[k\]"
lappend lines "  let k = k - 1"
lappend lines "end"
lappend lines "let k = 80"
lappend lines "while k le 160"
lappend lines "  if good\[k\] eq 0"
lappend lines "    break"
lappend lines "  end"
lappend lines "  let high = vlist\[k\]"
lappend lines "  let k = k + 1"
lappend lines "end"
lappend lines {echo "@fig compliance_low_v $&low"}
lappend lines {echo "@fig compliance_high_v $&high"}
lappend lines ".endc"
lappend lines ".end"
set dc [bench::figures [bench::ngspice pump_dc [join $lines \n]]]

# RIPPLE IN LOCK
# The divider input is a copy of the reference through the same kit
# inverters, so the loop sits in lock with the filter started at 0.9 V.
set stop [expr {(4 + $cycles) * $period}]
set start [expr {$stop - $cycles * $period}]
set half [expr {$period / 2 - 50e-12}]
set deck [subst {* pump: pfd, cp, lpf and bias in lock at 50 MHz
[bench::includes]
[bench::kit_cells {inv_1}]
.options method=trap
Vdd vdd 0 $vdd
Vclk clk 0 pulse(0 $vdd 1n 50p 50p $half $period)
Xref_a clk 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_1
Xref_b ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xdiv_a clk 0 0 vdd vdd div_n sky130_fd_sc_hd__inv_1
Xdiv_b div_n 0 0 vdd vdd div sky130_fd_sc_hd__inv_1
[code_driver en en 0]
[code_driver pfd pfd_en 0]
[code_driver c1 icp1 $vdd]
[code_driver c0 icp0 0]
[code_driver pre preset $vdd]
[code_driver preb presetb 0]
Xbias vdd 0 en ibias iref vmid bias
Vsup_pump vdd vdd_pump 0
Xpfd vdd_pump 0 ref div pfd_en up upb dn dnb pfd
Xcp vdd_pump 0 up upb dn dnb ibias icp1 icp0 pump_out cp
Vmeter pump_out vctrl 0
Xfilter 0 vctrl vmid preset presetb lpf
.ic v(vctrl)=0.9 v(xfilter.nc1)=0.9

.control
tran 10p $stop
let ipump = i(vmeter)
let wt = 2 * pi * $fref * time
let ic = ipump * cos(wt)
let is = ipump * sin(wt)
meas tran a_cos integ ic from=$start to=$stop
meas tran a_sin integ is from=$start to=$stop
meas tran i_avg avg ipump from=$start to=$stop
meas tran i_sup avg i(vsup_pump) from=$start to=$stop
meas tran rep_max max v(xcp.vrep) from=$start to=$stop
meas tran rep_min min v(xcp.vrep) from=$start to=$stop
meas tran v_start find v(vctrl) at=$start
meas tran v_stop find v(vctrl) at=$stop
let ripple_ua = 2 / ([expr {$stop - $start}]) * sqrt(a_cos^2 + a_sin^2) * 1e6
let offset_na = i_avg * 1e9
let drift_mv = (v_stop - v_start) * 1e3
echo "@fig ripple_ua \$&ripple_ua"
echo "@fig mean_current_na \$&offset_na"
let power_mw = i_sup * $vdd * 1e3
let swing_mv = (rep_max - rep_min) * 1e3
echo "@fig replica_swing_mv \$&swing_mv"
echo "@fig vctrl_drift_mv \$&drift_mv"
echo "@fig pfd_cp_power_mw \$&power_mw"
.endc
.end
}]
set lock [bench::figures [bench::ngspice pump_lock $deck]]

# PRESET
# The bias runs from its operating point with the gates open, and preset is
# asserted at 200 ns through kit inverters, once with the filter empty and once
# with it charged to vdd (a re-calibration after the loop railed high).
proc preset_deck {level} {
    global vdd
    return [subst {* pump: preset of the filter to vmid from $level V
[bench::includes]
[bench::kit_cells {inv_1}]
.options method=trap
Vdd vdd 0 $vdd
[code_driver en en 0]
Vpre_in preset_in 0 pwl(0 $vdd 200n $vdd 200.05n 0)
Xpre preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1
Xpreb preset 0 0 vdd vdd presetb sky130_fd_sc_hd__inv_1
Xbias vdd 0 en ibias iref vmid bias
XMpump_diode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xfilter 0 vctrl vmid preset presetb lpf
Cload_ctrl vctrl 0 50f
.ic v(vctrl)=$level v(xfilter.nc1)=$level

.control
tran 1n 3u
meas tran vmid_end find v(vmid) at=3u
let err_ctrl = abs(v(vctrl) - vmid_end)
let err_c1 = abs(v(xfilter.nc1) - vmid_end)
let err = (err_ctrl gt err_c1) * err_ctrl + (err_c1 ge err_ctrl) * err_c1
meas tran t_settle when err=0.01 fall=last
let preset_us = (t_settle - 200n) * 1e6
echo "@fig preset_us \$&preset_us"
.endc
.end
}]
}
set preset [bench::figures [bench::ngspice pump_preset [preset_deck 0]]]
set preset_full [bench::figures [bench::ngspice pump_preset_full [preset_deck $vdd]]]

# FIGURES
foreach code {0 1 2 3} {
    foreach suffix {{} _low _high} {
        bench::report icp_code${code}${suffix}_ua [bench::figure $dc icp_code${code}${suffix}_ua]
    }
    bench::report mismatch_code${code}_pct [bench::figure $dc mismatch_code${code}_pct]
}
bench::report compliance_low_v [bench::figure $dc compliance_low_v]
bench::report compliance_high_v [bench::figure $dc compliance_high_v]
set r [bench::figure $dc r_ohm]
bench::report filter_r_kohm [expr {$r / 1e3}]
set icp_r [expr {[bench::figure $dc icp_code1_ua] * 1e-6 * $r}]
bench::report icp_r_v $icp_r
bench::report icp_r_shift_pct [expr {($icp_r / $icp_r_nominal - 1) * 100}]
bench::report preset_ron_kohm [bench::figure $dc preset_ron_kohm]

set ripple [bench::figure $lock ripple_ua]
bench::report ripple_ua $ripple
bench::report mean_current_na [bench::figure $lock mean_current_na]
bench::report vctrl_drift_mv [bench::figure $lock vctrl_drift_mv]
bench::report pfd_cp_power_mw [bench::figure $lock pfd_cp_power_mw]
bench::report replica_swing_mv [bench::figure $lock replica_swing_mv]

# Spur estimate from the nominal filter and a nominal Kvco of 140 MHz/V:
# narrow-band FM, spur = 20 log10(Kvco * I1 * |Z| / (2 * fref)).
set w [expr {2 * acos(-1) * $fref}]
set c1 13.6e-12
set c2 0.70e-12
set zr 30e3
set zi [expr {-1.0 / ($w * $c1)}]
set yr [expr {$zr / ($zr * $zr + $zi * $zi)}]
set yi [expr {-$zi / ($zr * $zr + $zi * $zi) + $w * $c2}]
set z [expr {1.0 / sqrt($yr * $yr + $yi * $yi)}]
set beta [expr {140e6 * $ripple * 1e-6 * $z / $fref}]
bench::report ref_spur_est_dbc [expr {20 * log10($beta / 2)}]

bench::report preset_us [bench::figure $preset preset_us]
bench::report preset_full_us [bench::figure $preset_full preset_us]
bench::report_cpu pump
