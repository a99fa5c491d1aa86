v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -780 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -720 0 0 {name=p4 lab=amp3}
C {ipin.sym} -600 -700 0 0 {name=p5 lab=amp2}
C {ipin.sym} -600 -680 0 0 {name=p6 lab=amp1}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=amp0}
C {opin.sym} -600 -640 0 0 {name=p8 lab=vamp}
T {W 2 L 1: two units in series, 5 uA} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MH0A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=h0}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vdd}
T {W 2 L 1: lower half of the 5 uA weight} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MH0B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l5 lab=h0}
C {lab_pin.sym} 380 600 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 630 0 0 {name=l7 lab=x0}
C {lab_pin.sym} 420 600 0 0 {name=l8 lab=vdd}
T {W 1: steers the weight into the load, 1 V overdrive} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 780 600 0 0 {name=l10 lab=amp0}
C {lab_pin.sym} 820 630 0 0 {name=l11 lab=vamp}
C {lab_pin.sym} 820 600 0 0 {name=l12 lab=vss}
T {W 1: dumps the weight when off, drain held near the load voltage} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 1180 600 0 0 {name=l14 lab=amp0_b}
C {lab_pin.sym} 1220 630 0 0 {name=l15 lab=dump}
C {lab_pin.sym} 1220 600 0 0 {name=l16 lab=vss}
T {W 1: local inverter for the dump switch} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l18 lab=amp0}
C {lab_pin.sym} 1620 630 0 0 {name=l19 lab=amp0_b}
C {lab_pin.sym} 1620 600 0 0 {name=l20 lab=vdd}
T {W 0.5: local inverter for the dump switch} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l21 lab=amp0_b}
C {lab_pin.sym} 1980 600 0 0 {name=l22 lab=amp0}
C {lab_pin.sym} 2020 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l24 lab=vss}
T {W 2 L 1: unit, 10 uA weight} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MW1_0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vdd}
T {W 1: steers the weight into the load, 1 V overdrive} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 380 1200 0 0 {name=l30 lab=amp1}
C {lab_pin.sym} 420 1230 0 0 {name=l31 lab=vamp}
C {lab_pin.sym} 420 1200 0 0 {name=l32 lab=vss}
T {W 1: dumps the weight when off, drain held near the load voltage} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 780 1200 0 0 {name=l34 lab=amp1_b}
C {lab_pin.sym} 820 1230 0 0 {name=l35 lab=dump}
C {lab_pin.sym} 820 1200 0 0 {name=l36 lab=vss}
T {W 1: local inverter for the dump switch} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l38 lab=amp1}
C {lab_pin.sym} 1220 1230 0 0 {name=l39 lab=amp1_b}
C {lab_pin.sym} 1220 1200 0 0 {name=l40 lab=vdd}
T {W 0.5: local inverter for the dump switch} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l41 lab=amp1_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l42 lab=amp1}
C {lab_pin.sym} 1620 1230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l44 lab=vss}
T {W 2 L 1: unit, 20 uA weight} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MW2_0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 20 1830 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 20 1800 0 0 {name=l48 lab=vdd}
T {W 2 L 1: unit, 20 uA weight} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MW2_1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 420 1830 0 0 {name=l51 lab=x2}
C {lab_pin.sym} 420 1800 0 0 {name=l52 lab=vdd}
T {W 2: steers the weight into the load, 1 V overdrive} 840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 780 1800 0 0 {name=l54 lab=amp2}
C {lab_pin.sym} 820 1830 0 0 {name=l55 lab=vamp}
C {lab_pin.sym} 820 1800 0 0 {name=l56 lab=vss}
T {W 2: dumps the weight when off, drain held near the load voltage} 1240 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MSB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 1180 1800 0 0 {name=l58 lab=amp2_b}
C {lab_pin.sym} 1220 1830 0 0 {name=l59 lab=dump}
C {lab_pin.sym} 1220 1800 0 0 {name=l60 lab=vss}
T {W 1: local inverter for the dump switch} 1640 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l62 lab=amp2}
C {lab_pin.sym} 1620 1830 0 0 {name=l63 lab=amp2_b}
C {lab_pin.sym} 1620 1800 0 0 {name=l64 lab=vdd}
T {W 0.5: local inverter for the dump switch} 2040 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l65 lab=amp2_b}
C {lab_pin.sym} 1980 1800 0 0 {name=l66 lab=amp2}
C {lab_pin.sym} 2020 1830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l68 lab=vss}
T {W 2 L 1: unit, 40 uA weight} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MW3_0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 20 2430 0 0 {name=l71 lab=x3}
C {lab_pin.sym} 20 2400 0 0 {name=l72 lab=vdd}
T {W 2 L 1: unit, 40 uA weight} 440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MW3_1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 420 2430 0 0 {name=l75 lab=x3}
C {lab_pin.sym} 420 2400 0 0 {name=l76 lab=vdd}
T {W 2 L 1: unit, 40 uA weight} 840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MW3_2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 820 2430 0 0 {name=l79 lab=x3}
C {lab_pin.sym} 820 2400 0 0 {name=l80 lab=vdd}
T {W 2 L 1: unit, 40 uA weight} 1240 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MW3_3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l82 lab=iref}
C {lab_pin.sym} 1220 2430 0 0 {name=l83 lab=x3}
C {lab_pin.sym} 1220 2400 0 0 {name=l84 lab=vdd}
T {W 4: steers the weight into the load, 1 V overdrive} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l85 lab=x3}
C {lab_pin.sym} 1580 2400 0 0 {name=l86 lab=amp3}
C {lab_pin.sym} 1620 2430 0 0 {name=l87 lab=vamp}
C {lab_pin.sym} 1620 2400 0 0 {name=l88 lab=vss}
T {W 4: dumps the weight when off, drain held near the load voltage} 2040 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MSB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l89 lab=x3}
C {lab_pin.sym} 1980 2400 0 0 {name=l90 lab=amp3_b}
C {lab_pin.sym} 2020 2430 0 0 {name=l91 lab=dump}
C {lab_pin.sym} 2020 2400 0 0 {name=l92 lab=vss}
T {W 1: local inverter for the dump switch} 2440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2400 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 2400 0 0 {name=l94 lab=amp3}
C {lab_pin.sym} 2420 2430 0 0 {name=l95 lab=amp3_b}
C {lab_pin.sym} 2420 2400 0 0 {name=l96 lab=vdd}
T {W 0.5: local inverter for the dump switch} 2840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2400 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l97 lab=amp3_b}
C {lab_pin.sym} 2780 2400 0 0 {name=l98 lab=amp3}
C {lab_pin.sym} 2820 2430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2820 2400 0 0 {name=l100 lab=vss}
T {W 4 L 0.3: diode load, sets the core mirror ratio} 40 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MD L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l101 lab=vamp}
C {lab_pin.sym} -20 3200 0 0 {name=l102 lab=vamp}
C {lab_pin.sym} 20 3230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l104 lab=vss}
T {W 4 L 0.3: dump diode, copy of the load so the mirror drains barely move} 440 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MDD L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l105 lab=dump}
C {lab_pin.sym} 380 3200 0 0 {name=l106 lab=dump}
C {lab_pin.sym} 420 3230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l108 lab=vss}
