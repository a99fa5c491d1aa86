v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MK1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 0.84/1.68: clock for three flip-flops} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MK1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {W 0.84/1.68: clock for three flip-flops} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MK2p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=clki}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {W 0.84/1.68: clock for three flip-flops} 550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MK2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {W 0.84/1.68: clock for three flip-flops} 810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MG1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=g1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {W 1: nor pull-up, two in series} 1070 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MG2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=g1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=q2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=d0}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {W 1: nor pull-up, two in series} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=d0}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {minimum: nor pull-down} 1590 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MG4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=q2}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {minimum: nor pull-down} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MA0p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=d0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=ma0p}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {W 0.42/0.84: master input, open while clk is low} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MA0p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=ma0p}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=clki}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=m0}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
T {W 0.42/0.84: master input, open while clk is low} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MA0n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=m0}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=ma0n}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
T {W 0.42/0.84: master input, open while clk is low} 550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MA0n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=ma0n}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=d0}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
T {W 0.42/0.84: master input, open while clk is low} 810 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MB0p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=m0}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=mb0}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
T {W 0.42/0.84: master inverter, 550 MHz at most} 1070 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MB0n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=mb0}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=m0}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {W 0.42/0.84: master inverter, 550 MHz at most} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MC0p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=mb0}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=mc0p}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=vdd}
T {minimum: master keeper} 1590 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MC0p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=mc0p}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=m0}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=vdd}
T {minimum: master keeper} 1850 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MC0n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=m0}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=clki}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=mc0n}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {minimum: master keeper} 30 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MC0n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=mc0n}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=mb0}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
T {minimum: master keeper} 290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MD0p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l74 lab=m0}
C {lab_pin.sym} 540 430 0 0 {name=l75 lab=md0p}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=vdd}
T {W 0.42/0.84: slave input, open while clk is high} 550 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MD0p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=md0p}
C {lab_pin.sym} 760 400 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 800 430 0 0 {name=l79 lab=q0}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=vdd}
T {W 0.42/0.84: slave input, open while clk is high} 810 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MD0n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=q0}
C {lab_pin.sym} 1020 400 0 0 {name=l82 lab=clki}
C {lab_pin.sym} 1060 430 0 0 {name=l83 lab=md0n}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=vss}
T {W 0.42/0.84: slave input, open while clk is high} 1070 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MD0n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=md0n}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=m0}
C {lab_pin.sym} 1320 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=vss}
T {W 0.42/0.84: slave input, open while clk is high} 1330 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=ME0p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=q0}
C {lab_pin.sym} 1580 430 0 0 {name=l91 lab=q0b}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=vdd}
T {W 0.42/0.84: slave inverter, 550 MHz at most} 1590 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=ME0n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=q0b}
C {lab_pin.sym} 1800 400 0 0 {name=l94 lab=q0}
C {lab_pin.sym} 1840 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=vss}
T {W 0.42/0.84: slave inverter, 550 MHz at most} 1850 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MF0p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=q0b}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=mf0p}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
T {minimum: slave keeper} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MF0p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=mf0p}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=clki}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=q0}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=vdd}
T {minimum: slave keeper} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MF0n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=q0}
C {lab_pin.sym} 500 600 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 540 630 0 0 {name=l107 lab=mf0n}
C {lab_pin.sym} 540 600 0 0 {name=l108 lab=vss}
T {minimum: slave keeper} 550 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MF0n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l109 lab=mf0n}
C {lab_pin.sym} 760 600 0 0 {name=l110 lab=q0b}
C {lab_pin.sym} 800 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l112 lab=vss}
T {minimum: slave keeper} 810 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MA1p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l114 lab=q0}
C {lab_pin.sym} 1060 630 0 0 {name=l115 lab=ma1p}
C {lab_pin.sym} 1060 600 0 0 {name=l116 lab=vdd}
T {W 0.42/0.84: master input, open while clk is low} 1070 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MA1p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=ma1p}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=clki}
C {lab_pin.sym} 1320 630 0 0 {name=l119 lab=m1}
C {lab_pin.sym} 1320 600 0 0 {name=l120 lab=vdd}
T {W 0.42/0.84: master input, open while clk is low} 1330 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MA1n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l121 lab=m1}
C {lab_pin.sym} 1540 600 0 0 {name=l122 lab=clkb}
C {lab_pin.sym} 1580 630 0 0 {name=l123 lab=ma1n}
C {lab_pin.sym} 1580 600 0 0 {name=l124 lab=vss}
T {W 0.42/0.84: master input, open while clk is low} 1590 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MA1n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l125 lab=ma1n}
C {lab_pin.sym} 1800 600 0 0 {name=l126 lab=q0}
C {lab_pin.sym} 1840 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l128 lab=vss}
T {W 0.42/0.84: master input, open while clk is low} 1850 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MB1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=m1}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=mb1}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
T {W 0.42/0.84: master inverter, 550 MHz at most} 30 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MB1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l133 lab=mb1}
C {lab_pin.sym} 240 800 0 0 {name=l134 lab=m1}
C {lab_pin.sym} 280 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l136 lab=vss}
T {W 0.42/0.84: master inverter, 550 MHz at most} 290 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MC1p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l138 lab=mb1}
C {lab_pin.sym} 540 830 0 0 {name=l139 lab=mc1p}
C {lab_pin.sym} 540 800 0 0 {name=l140 lab=vdd}
T {minimum: master keeper} 550 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MC1p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l141 lab=mc1p}
C {lab_pin.sym} 760 800 0 0 {name=l142 lab=clkb}
C {lab_pin.sym} 800 830 0 0 {name=l143 lab=m1}
C {lab_pin.sym} 800 800 0 0 {name=l144 lab=vdd}
T {minimum: master keeper} 810 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MC1n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l145 lab=m1}
C {lab_pin.sym} 1020 800 0 0 {name=l146 lab=clki}
C {lab_pin.sym} 1060 830 0 0 {name=l147 lab=mc1n}
C {lab_pin.sym} 1060 800 0 0 {name=l148 lab=vss}
T {minimum: master keeper} 1070 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MC1n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l149 lab=mc1n}
C {lab_pin.sym} 1280 800 0 0 {name=l150 lab=mb1}
C {lab_pin.sym} 1320 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l152 lab=vss}
T {minimum: master keeper} 1330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MD1p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l154 lab=m1}
C {lab_pin.sym} 1580 830 0 0 {name=l155 lab=md1p}
C {lab_pin.sym} 1580 800 0 0 {name=l156 lab=vdd}
T {W 0.42/0.84: slave input, open while clk is high} 1590 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=MD1p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l157 lab=md1p}
C {lab_pin.sym} 1800 800 0 0 {name=l158 lab=clkb}
C {lab_pin.sym} 1840 830 0 0 {name=l159 lab=q1}
C {lab_pin.sym} 1840 800 0 0 {name=l160 lab=vdd}
T {W 0.42/0.84: slave input, open while clk is high} 1850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MD1n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=q1}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=clki}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=md1n}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {W 0.42/0.84: slave input, open while clk is high} 30 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MD1n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l165 lab=md1n}
C {lab_pin.sym} 240 1000 0 0 {name=l166 lab=m1}
C {lab_pin.sym} 280 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l168 lab=vss}
T {W 0.42/0.84: slave input, open while clk is high} 290 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=ME1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l170 lab=q1}
C {lab_pin.sym} 540 1030 0 0 {name=l171 lab=q1b}
C {lab_pin.sym} 540 1000 0 0 {name=l172 lab=vdd}
T {W 0.42/0.84: slave inverter, 550 MHz at most} 550 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=ME1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l173 lab=q1b}
C {lab_pin.sym} 760 1000 0 0 {name=l174 lab=q1}
C {lab_pin.sym} 800 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l176 lab=vss}
T {W 0.42/0.84: slave inverter, 550 MHz at most} 810 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MF1p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l178 lab=q1b}
C {lab_pin.sym} 1060 1030 0 0 {name=l179 lab=mf1p}
C {lab_pin.sym} 1060 1000 0 0 {name=l180 lab=vdd}
T {minimum: slave keeper} 1070 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MF1p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l181 lab=mf1p}
C {lab_pin.sym} 1280 1000 0 0 {name=l182 lab=clki}
C {lab_pin.sym} 1320 1030 0 0 {name=l183 lab=q1}
C {lab_pin.sym} 1320 1000 0 0 {name=l184 lab=vdd}
T {minimum: slave keeper} 1330 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=MF1n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l185 lab=q1}
C {lab_pin.sym} 1540 1000 0 0 {name=l186 lab=clkb}
C {lab_pin.sym} 1580 1030 0 0 {name=l187 lab=mf1n}
C {lab_pin.sym} 1580 1000 0 0 {name=l188 lab=vss}
T {minimum: slave keeper} 1590 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=MF1n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l189 lab=mf1n}
C {lab_pin.sym} 1800 1000 0 0 {name=l190 lab=q1b}
C {lab_pin.sym} 1840 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1840 1000 0 0 {name=l192 lab=vss}
T {minimum: slave keeper} 1850 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MA2p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=q1}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=ma2p}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
T {W 0.42/0.84: master input, open while clk is low} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MA2p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l197 lab=ma2p}
C {lab_pin.sym} 240 1200 0 0 {name=l198 lab=clki}
C {lab_pin.sym} 280 1230 0 0 {name=l199 lab=m2}
C {lab_pin.sym} 280 1200 0 0 {name=l200 lab=vdd}
T {W 0.42/0.84: master input, open while clk is low} 290 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MA2n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l201 lab=m2}
C {lab_pin.sym} 500 1200 0 0 {name=l202 lab=clkb}
C {lab_pin.sym} 540 1230 0 0 {name=l203 lab=ma2n}
C {lab_pin.sym} 540 1200 0 0 {name=l204 lab=vss}
T {W 0.42/0.84: master input, open while clk is low} 550 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MA2n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l205 lab=ma2n}
C {lab_pin.sym} 760 1200 0 0 {name=l206 lab=q1}
C {lab_pin.sym} 800 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l208 lab=vss}
T {W 0.42/0.84: master input, open while clk is low} 810 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MB2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l210 lab=m2}
C {lab_pin.sym} 1060 1230 0 0 {name=l211 lab=mb2}
C {lab_pin.sym} 1060 1200 0 0 {name=l212 lab=vdd}
T {W 0.42/0.84: master inverter, 550 MHz at most} 1070 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MB2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l213 lab=mb2}
C {lab_pin.sym} 1280 1200 0 0 {name=l214 lab=m2}
C {lab_pin.sym} 1320 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l216 lab=vss}
T {W 0.42/0.84: master inverter, 550 MHz at most} 1330 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MC2p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l218 lab=mb2}
C {lab_pin.sym} 1580 1230 0 0 {name=l219 lab=mc2p}
C {lab_pin.sym} 1580 1200 0 0 {name=l220 lab=vdd}
T {minimum: master keeper} 1590 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1200 0 0 {name=MC2p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l221 lab=mc2p}
C {lab_pin.sym} 1800 1200 0 0 {name=l222 lab=clkb}
C {lab_pin.sym} 1840 1230 0 0 {name=l223 lab=m2}
C {lab_pin.sym} 1840 1200 0 0 {name=l224 lab=vdd}
T {minimum: master keeper} 1850 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MC2n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=m2}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=clki}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=mc2n}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
T {minimum: master keeper} 30 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MC2n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l229 lab=mc2n}
C {lab_pin.sym} 240 1400 0 0 {name=l230 lab=mb2}
C {lab_pin.sym} 280 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l232 lab=vss}
T {minimum: master keeper} 290 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MD2p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l234 lab=m2}
C {lab_pin.sym} 540 1430 0 0 {name=l235 lab=md2p}
C {lab_pin.sym} 540 1400 0 0 {name=l236 lab=vdd}
T {W 0.42/0.84: slave input, open while clk is high} 550 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=MD2p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l237 lab=md2p}
C {lab_pin.sym} 760 1400 0 0 {name=l238 lab=clkb}
C {lab_pin.sym} 800 1430 0 0 {name=l239 lab=q2}
C {lab_pin.sym} 800 1400 0 0 {name=l240 lab=vdd}
T {W 0.42/0.84: slave input, open while clk is high} 810 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MD2n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l241 lab=q2}
C {lab_pin.sym} 1020 1400 0 0 {name=l242 lab=clki}
C {lab_pin.sym} 1060 1430 0 0 {name=l243 lab=md2n}
C {lab_pin.sym} 1060 1400 0 0 {name=l244 lab=vss}
T {W 0.42/0.84: slave input, open while clk is high} 1070 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MD2n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l245 lab=md2n}
C {lab_pin.sym} 1280 1400 0 0 {name=l246 lab=m2}
C {lab_pin.sym} 1320 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l248 lab=vss}
T {W 0.42/0.84: slave input, open while clk is high} 1330 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=ME2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l250 lab=q2}
C {lab_pin.sym} 1580 1430 0 0 {name=l251 lab=q2b}
C {lab_pin.sym} 1580 1400 0 0 {name=l252 lab=vdd}
T {W 0.42/0.84: slave inverter, 550 MHz at most} 1590 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1400 0 0 {name=ME2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l253 lab=q2b}
C {lab_pin.sym} 1800 1400 0 0 {name=l254 lab=q2}
C {lab_pin.sym} 1840 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l256 lab=vss}
T {W 0.42/0.84: slave inverter, 550 MHz at most} 1850 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MF2p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=q2b}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=mf2p}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vdd}
T {minimum: slave keeper} 30 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=MF2p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l261 lab=mf2p}
C {lab_pin.sym} 240 1600 0 0 {name=l262 lab=clki}
C {lab_pin.sym} 280 1630 0 0 {name=l263 lab=q2}
C {lab_pin.sym} 280 1600 0 0 {name=l264 lab=vdd}
T {minimum: slave keeper} 290 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=MF2n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l265 lab=q2}
C {lab_pin.sym} 500 1600 0 0 {name=l266 lab=clkb}
C {lab_pin.sym} 540 1630 0 0 {name=l267 lab=mf2n}
C {lab_pin.sym} 540 1600 0 0 {name=l268 lab=vss}
T {minimum: slave keeper} 550 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MF2n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l269 lab=mf2n}
C {lab_pin.sym} 760 1600 0 0 {name=l270 lab=q2b}
C {lab_pin.sym} 800 1630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l272 lab=vss}
T {minimum: slave keeper} 810 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MOp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l274 lab=q2b}
C {lab_pin.sym} 1060 1630 0 0 {name=l275 lab=q}
C {lab_pin.sym} 1060 1600 0 0 {name=l276 lab=vdd}
T {W 0.84/1.68: drives the PFD div input} 1070 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MOn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l277 lab=q}
C {lab_pin.sym} 1280 1600 0 0 {name=l278 lab=q2b}
C {lab_pin.sym} 1320 1630 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l280 lab=vss}
T {W 0.84/1.68: drives the PFD div input} 1330 1530 0 0 0.2 0.2 {}
C {capa.sym} 1560 1600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1570 0 0 {name=l281 lab=q}
C {lab_pin.sym} 1560 1630 0 0 {name=l282 lab=vss}
T {wire load estimate} 1590 1530 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
