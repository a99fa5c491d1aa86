v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 1: NOR pull-up, three in series} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M0b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=e0}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=q2}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=a0}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {W 1: NOR pull-up, three in series} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M0c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=e0}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {W 1: NOR pull-up, three in series} 550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M0d L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {minimum: first-stage pull-down} 810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M0e L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=x0}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=q2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {minimum: first-stage pull-down} 1070 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M0f L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=y0}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {W 0.84: precharges Y while the clock is low} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M0g L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=y0}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=x0}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=b0}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {W 1: Y falls ahead of the output stage} 1590 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M0h L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=b0}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {W 1: Y falls ahead of the output stage} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M0i L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=q0}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=y0}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {W 0.84: output rise into the next gates} 30 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M0j L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l37 lab=q0}
C {lab_pin.sym} 240 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 280 330 0 0 {name=l39 lab=c0}
C {lab_pin.sym} 280 300 0 0 {name=l40 lab=vss}
T {minimum: clock device on the output side, so the held output shares no charge} 290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M0k L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l41 lab=c0}
C {lab_pin.sym} 500 300 0 0 {name=l42 lab=y0}
C {lab_pin.sym} 540 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l44 lab=vss}
T {minimum: weak pull-down keeps the glitch small} 550 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=M1a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 760 300 0 0 {name=l46 lab=q0b}
C {lab_pin.sym} 800 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l48 lab=vdd}
T {W 0.84: first-stage pull-up, two in series} 810 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M1c L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 1020 300 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 1060 270 0 0 {name=l51 lab=a1}
C {lab_pin.sym} 1060 300 0 0 {name=l52 lab=vdd}
T {W 0.84: first-stage pull-up, two in series} 1070 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M1d L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l53 lab=x1}
C {lab_pin.sym} 1280 300 0 0 {name=l54 lab=q0b}
C {lab_pin.sym} 1320 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l56 lab=vss}
T {minimum: first-stage pull-down} 1330 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=M1f L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l57 lab=y1}
C {lab_pin.sym} 1540 300 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1580 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=vdd}
T {W 0.84: precharges Y while the clock is low} 1590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=M1g L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 270 0 0 {name=l61 lab=y1}
C {lab_pin.sym} 1800 300 0 0 {name=l62 lab=x1}
C {lab_pin.sym} 1840 330 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 1840 300 0 0 {name=l64 lab=vss}
T {W 1: Y falls ahead of the output stage} 1850 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1h L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=b1}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {W 1: Y falls ahead of the output stage} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M1i L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 240 600 0 0 {name=l70 lab=y1}
C {lab_pin.sym} 280 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=vdd}
T {W 0.84: output rise into the next gates} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M1j L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l73 lab=q1}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 540 630 0 0 {name=l75 lab=c1}
C {lab_pin.sym} 540 600 0 0 {name=l76 lab=vss}
T {minimum: clock device on the output side, so the held output shares no charge} 550 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M1k L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l77 lab=c1}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=y1}
C {lab_pin.sym} 800 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l80 lab=vss}
T {minimum: weak pull-down keeps the glitch small} 810 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=a2}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=q1b}
C {lab_pin.sym} 1060 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=vdd}
T {W 0.84: first-stage pull-up, two in series} 1070 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M2c L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l85 lab=x2}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1320 570 0 0 {name=l87 lab=a2}
C {lab_pin.sym} 1320 600 0 0 {name=l88 lab=vdd}
T {W 0.84: first-stage pull-up, two in series} 1330 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M2d L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 1540 600 0 0 {name=l90 lab=q1b}
C {lab_pin.sym} 1580 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l92 lab=vss}
T {minimum: first-stage pull-down} 1590 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=M2f L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l93 lab=y2}
C {lab_pin.sym} 1800 600 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1840 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l96 lab=vdd}
T {W 0.84: precharges Y while the clock is low} 1850 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M2g L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=y2}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=x2}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=b2}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {W 1: Y falls ahead of the output stage} 30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M2h L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l101 lab=b2}
C {lab_pin.sym} 240 900 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 280 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 900 0 0 {name=l104 lab=vss}
T {W 1: Y falls ahead of the output stage} 290 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=M2i L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l105 lab=q2}
C {lab_pin.sym} 500 900 0 0 {name=l106 lab=y2}
C {lab_pin.sym} 540 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 900 0 0 {name=l108 lab=vdd}
T {W 0.84: output rise into the next gates} 550 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=M2j L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l109 lab=q2}
C {lab_pin.sym} 760 900 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 800 930 0 0 {name=l111 lab=c2}
C {lab_pin.sym} 800 900 0 0 {name=l112 lab=vss}
T {minimum: clock device on the output side, so the held output shares no charge} 810 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M2k L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l113 lab=c2}
C {lab_pin.sym} 1020 900 0 0 {name=l114 lab=y2}
C {lab_pin.sym} 1060 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l116 lab=vss}
T {minimum: weak pull-down keeps the glitch small} 1070 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=M0p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l117 lab=q0b}
C {lab_pin.sym} 1280 900 0 0 {name=l118 lab=q0}
C {lab_pin.sym} 1320 870 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 900 0 0 {name=l120 lab=vdd}
T {W 0.84/0.42: complement for the next stage} 1330 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=M0n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l121 lab=q0b}
C {lab_pin.sym} 1540 900 0 0 {name=l122 lab=q0}
C {lab_pin.sym} 1580 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l124 lab=vss}
T {W 0.84/0.42: complement for the next stage} 1590 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 900 0 0 {name=M1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 930 0 0 {name=l125 lab=q1b}
C {lab_pin.sym} 1800 900 0 0 {name=l126 lab=q1}
C {lab_pin.sym} 1840 870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1840 900 0 0 {name=l128 lab=vdd}
T {W 0.84/0.42: complement for the next stage} 1850 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=q1b}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=q1}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {W 0.84/0.42: complement for the next stage} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=M2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l133 lab=q2b}
C {lab_pin.sym} 240 1200 0 0 {name=l134 lab=q2}
C {lab_pin.sym} 280 1170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l136 lab=vdd}
T {W 0.84/0.42: complement for the next stage} 290 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=M2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l137 lab=q2b}
C {lab_pin.sym} 500 1200 0 0 {name=l138 lab=q2}
C {lab_pin.sym} 540 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l140 lab=vss}
T {W 0.84/0.42: complement for the next stage} 550 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MOp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l141 lab=q}
C {lab_pin.sym} 760 1200 0 0 {name=l142 lab=q2b}
C {lab_pin.sym} 800 1170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 800 1200 0 0 {name=l144 lab=vdd}
T {W 1.68/0.84: drives the PFD div input} 810 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MOn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l145 lab=q}
C {lab_pin.sym} 1020 1200 0 0 {name=l146 lab=q2b}
C {lab_pin.sym} 1060 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l148 lab=vss}
T {W 1.68/0.84: drives the PFD div input} 1070 1130 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 0 {name=l149 lab=q}
C {lab_pin.sym} 0 1530 0 0 {name=l150 lab=vss}
T {wire load estimate} 30 1430 0 0 0.2 0.2 {}
