source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]

# Iu is read on a unit pfet (W 2 L 1) with its drain at mid-supply, and ibias
# is sunk by a copy of the pump's own NMOS diode. ibias times the resistance of
# a copy of the filter resistor shows how Icp times R holds over the corners.
# The first cut's ibias loop oscillated at ss, which its operating point could
# not show, so ibias is watched over the last microsecond of a start-up.
set deck [subst {* bias: currents, vmid, power and start-up
[bench::includes]
[bench::kit_cells {inv_1}]
.options method=trap
Vdd vdd 0 $vdd
Vsup vdd vdd_bias 0
Vstep step 0 pwl(0 $vdd 100n $vdd 100.05n 0)
Xdrive step 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
X1 vdd_bias 0 en ibias iref vmid bias
Vunit unit_drain 0 [expr {$vdd / 2}]
XMunit unit_drain iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vsink ibias diode 0
XMdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vrtest rtest 0 1
XRfilter rtest 0 0 sky130_fd_pr__res_high_po W=1 L=91 mult=1

.control
tran 0.2n 3u
let iu = i(vunit)
let ib = i(vsink)
meas tran iu_off avg iu from=50n to=100n
meas tran ibias_off avg ib from=50n to=100n
meas tran vmid_off avg v(vmid) from=50n to=100n
meas tran iu_on avg iu from=2u to=3u
meas tran ibias_on avg ib from=2u to=3u
meas tran ibias_max max ib from=2u to=3u
meas tran ibias_min min ib from=2u to=3u
meas tran vmid_on avg v(vmid) from=2u to=3u
meas tran isup_on avg i(vsup) from=2u to=3u
meas tran ir_test avg i(vrtest) from=2u to=3u
let iu_target = 0.9 * iu_on
let ibias_target = 0.9 * ibias_on
meas tran t_en when v(en)=[expr {$vdd / 2}] rise=1
meas tran t_iu when iu=iu_target rise=1
meas tran t_ibias when ib=ibias_target rise=1
let startup_ns = (t_iu - t_en) * 1e9
let ibias_startup_ns = (t_ibias - t_en) * 1e9
let ibias_swing_pct = (ibias_max - ibias_min) / ibias_on * 100
let power_mw = isup_on * $vdd * 1e3
let iu_ua = iu_on * 1e6
let ibias_ua = ibias_on * 1e6
let vmid_mv = vmid_on * 1e3
let iu_off_ua = iu_off * 1e6
let ibias_off_ua = ibias_off * 1e6
let vmid_off_mv = vmid_off * 1e3
let ibias_r_v = -ibias_on / ir_test
echo "@fig ibias_r_v \$&ibias_r_v"
echo "@fig iu_ua \$&iu_ua"
echo "@fig ibias_ua \$&ibias_ua"
echo "@fig vmid_mv \$&vmid_mv"
echo "@fig power_mw \$&power_mw"
echo "@fig startup_ns \$&startup_ns"
echo "@fig ibias_startup_ns \$&ibias_startup_ns"
echo "@fig ibias_swing_pct \$&ibias_swing_pct"
echo "@fig iu_off_ua \$&iu_off_ua"
echo "@fig ibias_off_ua \$&ibias_off_ua"
echo "@fig vmid_off_mv \$&vmid_off_mv"
.endc
.end
}]

set figures [bench::figures [bench::ngspice bias $deck]]
foreach name {iu_ua ibias_ua ibias_r_v ibias_swing_pct vmid_mv power_mw startup_ns ibias_startup_ns iu_off_ua ibias_off_ua vmid_off_mv} {
    bench::report $name [bench::figure $figures $name]
}
bench::report_cpu bias
