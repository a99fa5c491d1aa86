source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]
set half_vdd [expr {$vdd / 2}]
set period 20n

# The pump is not in this bench's cell list, so each output carries a copy of
# the pump switch it drives, with its drain and source held near mid-supply.
set deck [subst {* pfd: reset pulse, dead zone and enable
[bench::includes]
[bench::kit_cells {inv_1}]
.options method=trap
.param skew=0 enable_in=0
Vdd vdd 0 $vdd
Vref_src ref_src 0 pulse($vdd 0 1n 50p 50p 9.95n $period)
Vdiv_src div_src 0 pulse($vdd 0 '1n + skew' 50p 50p 9.95n $period)
Xref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xdiv div_src 0 0 vdd vdd div sky130_fd_sc_hd__inv_1
* en is held low through the first edges, because flip-flops that power up
* with dn set would otherwise lock the detector a whole cycle off.
Ven_src en_in 0 pwl(0 $vdd 15n $vdd 15.05n {enable_in})
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
X1 vdd 0 ref div en up upb dn dnb pfd
Vsw_mid sw_mid 0 0.9
Vsw_hi sw_hi 0 1.3
Vsw_lo sw_lo 0 0.3
XMup_dump sw_mid up sw_hi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMup sw_mid upb sw_hi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMdn sw_mid dn sw_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMdn_dump sw_mid dnb sw_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f

.control
}]

# Skew is the delay of div after ref, so a positive skew means ref leads.
set cases {zero 0 lead5 5p lag5 -5p lead1n 1n lag1n -1n}
foreach {name skew} $cases {
    append deck [subst {
alterparam skew=$skew
reset
tran 2p 90n 0 10p
meas tran up_rise when v(up)=$half_vdd rise=1 td=50n
meas tran up_fall when v(up)=$half_vdd fall=1 td=50n
meas tran dn_rise when v(dn)=$half_vdd rise=1 td=50n
meas tran dn_fall when v(dn)=$half_vdd fall=1 td=50n
meas tran upb_fall when v(upb)=$half_vdd fall=1 td=50n
meas tran dnb_fall when v(dnb)=$half_vdd fall=1 td=50n
let up_ps = (up_fall - up_rise) * 1e12
let dn_ps = (dn_fall - dn_rise) * 1e12
let net_ps = up_ps - dn_ps
let overlap_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
let upb_skew_ps = (upb_fall - up_rise) * 1e12
let dnb_skew_ps = (dnb_fall - dn_rise) * 1e12
echo "@fig ${name}_up_ps \$&up_ps"
echo "@fig ${name}_dn_ps \$&dn_ps"
echo "@fig ${name}_net_ps \$&net_ps"
echo "@fig ${name}_overlap_ps \$&overlap_ps"
echo "@fig ${name}_upb_skew_ps \$&upb_skew_ps"
echo "@fig ${name}_dnb_skew_ps \$&dnb_skew_ps"
}]
}

# en low, with ref leading by 1 ns so that up would otherwise fire
append deck [subst {
alterparam skew=1n
alterparam enable_in=$vdd
reset
tran 2p 90n 0 10p
meas tran up_max max v(up) from=10n to=90n
meas tran dn_max max v(dn) from=10n to=90n
meas tran upb_min min v(upb) from=10n to=90n
meas tran dnb_min min v(dnb) from=10n to=90n
let up_mv = up_max * 1e3
let dn_mv = dn_max * 1e3
let upb_mv = upb_min * 1e3
let dnb_mv = dnb_min * 1e3
echo "@fig disabled_up_max_mv \$&up_mv"
echo "@fig disabled_dn_max_mv \$&dn_mv"
echo "@fig disabled_upb_min_mv \$&upb_mv"
echo "@fig disabled_dnb_min_mv \$&dnb_mv"
.endc
.end
}]

set figures [bench::figures [bench::ngspice pfd $deck]]

bench::report reset_pulse_ps [bench::figure $figures zero_overlap_ps]
foreach {name skew} $cases {
    foreach item {up dn net overlap} {
        bench::report ${name}_${item}_ps [bench::figure $figures ${name}_${item}_ps]
    }
}
bench::report gain_5ps [expr {([bench::figure $figures lead5_net_ps] - [bench::figure $figures lag5_net_ps]) / 10.0}]
bench::report up_upb_skew_ps [bench::figure $figures zero_upb_skew_ps]
bench::report dn_dnb_skew_ps [bench::figure $figures zero_dnb_skew_ps]
foreach name {disabled_up_max_mv disabled_dn_max_mv disabled_upb_min_mv disabled_dnb_min_mv} {
    bench::report $name [bench::figure $figures $name]
}
bench::report_cpu pfd
