* arbgyr closed loop: every analog block of the IP, the control logic outside

.subckt pll vdd vss ref_in en band3 band2 band1 band0 amp3 amp2 amp1 amp0 icp1 icp0
+ preset presetb pfd_en det_clk clk_out div_out amp_ok vctrl

* BIAS
xbias vdd vss en ibias iref vmid bias

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss ref_in div_out pfd_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb ibias icp1 icp0 vctrl cp
xlpf vss vctrl vmid preset presetb lpf

* OSCILLATOR AND AMPLITUDE DETECTOR
xvco vdd vss iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn vco
xpeak vdd vss outp outn det_clk amp_ok peakdet

* OUTPUT BUFFER AND DIVIDERS
xbuf vdd vss outp outn clk_out clk_div outbuf
xdiv1 vdd vss clk_div div_2 div2_tspc
xdiv2 vdd vss div_2 div_4 div2
xdiv5 vdd vss div_4 div_out div5

* WIRE LOAD ESTIMATES
* Routes between blocks, taken as 0.2 fF/um over the floorplan distances;
* removed once the blocks are drawn and extracted.
cw_ibias ibias vss 8f
cw_iref iref vss 20f
cw_vmid vmid vss 10f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 20f
cw_clk_div clk_div vss 6f
cw_div_2 div_2 vss 4f
cw_div_4 div_4 vss 4f
cw_div_out div_out vss 12f
cw_ref_in ref_in vss 12f
.ends pll
