v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -500 0 0 {name=p6 lab=amp_ok}
T {W 2 L 4: strong inversion, so the mirror holds 1.5 % under mismatch} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pc}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core mirror diode} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPC2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=pc}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {W 40 L 2: weak inversion at 1.3 uA, large for matching} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNC1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=na}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=na}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {8 x MNC1: nVt ln 8 across R1} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNC2 L=2 W=320 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=pc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=nr}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {R1 unit, same width as the RT units} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1a W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=nr1}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vss}
T {R1 unit, same width as the RT units} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1b W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l20 lab=nr1}
C {lab_pin.sym} 2000 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
T {L 8: weak start-up pull-up} 2440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=ns}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=vdd}
T {twice MNC1: turns the start-up off once the core runs} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS2 L=2 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=ns}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=na}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l30 lab=vss}
T {start-up kick into the core diode} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=pc}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=ns}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=na}
C {lab_pin.sym} 420 300 0 0 {name=l34 lab=vss}
T {tank gate bias, about 0.56 vdd} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RB1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 800 330 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 780 300 0 0 {name=l37 lab=vss}
T {tank gate bias} 1240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RB2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CVB W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 1600 330 0 0 {name=l42 lab=vss}
T {copy of MPC2 down the threshold string} 2040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=pc}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=vbt}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdd}
T {L 21: RT at 0.84 of R1, so the threshold sits under the top code on the tank's own waveform at every corner} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RTa W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l47 lab=vbt}
C {lab_pin.sym} 2400 330 0 0 {name=l48 lab=nt1}
C {lab_pin.sym} 2380 300 0 0 {name=l49 lab=vss}
T {L 21: RT at 0.84 of R1, so the threshold sits under the top code on the tank's own waveform at every corner} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RTb W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l50 lab=nt1}
C {lab_pin.sym} 0 630 0 0 {name=l51 lab=vb}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=vss}
T {L 21: mirror image of RT below vb} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RLa W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=vb}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=nl1}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=vss}
T {L 21: mirror image of RT below vb} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RLb W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l56 lab=nl1}
C {lab_pin.sym} 800 630 0 0 {name=l57 lab=vbl}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=vss}
T {returns the string current, so vb keeps its divider level} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNT L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=vbl}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=na}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CVT W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l63 lab=vbt}
C {lab_pin.sym} 1600 630 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CVL W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l65 lab=vbl}
C {lab_pin.sym} 2000 630 0 0 {name=l66 lab=vss}
T {50 fF: most of the tank reaches the follower} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CIP W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 2400 630 0 0 {name=l68 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CIN W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l69 lab=inn}
C {lab_pin.sym} 0 930 0 0 {name=l70 lab=gn}
T {gate bias, 2 ns with the coupler} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RBP W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l71 lab=gp}
C {lab_pin.sym} 400 930 0 0 {name=l72 lab=vb}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RBN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l74 lab=gn}
C {lab_pin.sym} 800 930 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=vss}
T {W 5 L 0.5: rectifier, small so that the tank sees under 10 fF} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MR1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=pk}
C {lab_pin.sym} 1220 900 0 0 {name=l80 lab=vss}
T {rectifier, other side} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MR2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l82 lab=gn}
C {lab_pin.sym} 1620 930 0 0 {name=l83 lab=pk}
C {lab_pin.sym} 1620 900 0 0 {name=l84 lab=vss}
T {sink, copy of MNC1} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MSP L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l85 lab=pk}
C {lab_pin.sym} 1980 900 0 0 {name=l86 lab=na}
C {lab_pin.sym} 2020 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l88 lab=vss}
T {8 x 8: holds the peak between cycles and settles in 10 ns} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CPK W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l89 lab=pk}
C {lab_pin.sym} 2400 930 0 0 {name=l90 lab=vss}
T {4 x MR1 at vb + VT, carries 4 x the current} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MR3 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=vbt}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=thr}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vss}
T {4 x MR2 at vb - VT} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MR4 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l96 lab=vbl}
C {lab_pin.sym} 420 1230 0 0 {name=l97 lab=thr}
C {lab_pin.sym} 420 1200 0 0 {name=l98 lab=vss}
T {4 x MSP, same current density as the tank side} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSR L=2 W=160 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l99 lab=thr}
C {lab_pin.sym} 780 1200 0 0 {name=l100 lab=na}
C {lab_pin.sym} 820 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l102 lab=vss}
T {same as the hold capacitor} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CTHR W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l103 lab=thr}
C {lab_pin.sym} 1200 1230 0 0 {name=l104 lab=vss}
T {3 x MPC1: 4 uA preamplifier tail} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPP L=4 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l106 lab=pc}
C {lab_pin.sym} 1620 1230 0 0 {name=l107 lab=ptail}
C {lab_pin.sym} 1620 1200 0 0 {name=l108 lab=vdd}
T {W 64 L 1: static preamplifier in weak inversion, its gain divides the latch offset} 2040 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MA1 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l109 lab=ptail}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=thr}
C {lab_pin.sym} 2020 1230 0 0 {name=l111 lab=athr}
C {lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vdd}
T {preamplifier, held peak side} 2440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MA2 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l113 lab=ptail}
C {lab_pin.sym} 2380 1200 0 0 {name=l114 lab=pk}
C {lab_pin.sym} 2420 1230 0 0 {name=l115 lab=apk}
C {lab_pin.sym} 2420 1200 0 0 {name=l116 lab=vdd}
T {gain near 10, set by the PTAT tail times this resistor} 40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RAT W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l117 lab=athr}
C {lab_pin.sym} 0 1530 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=RAP W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l120 lab=apk}
C {lab_pin.sym} 400 1530 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l122 lab=vss}
T {equal caps take the latch kickback alike} 840 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CAT W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l123 lab=athr}
C {lab_pin.sym} 800 1530 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CAP W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l125 lab=apk}
C {lab_pin.sym} 1200 1530 0 0 {name=l126 lab=vss}
T {W 0.84: local clock inverter} 1640 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l128 lab=clk}
C {lab_pin.sym} 1620 1530 0 0 {name=l129 lab=clkb}
C {lab_pin.sym} 1620 1500 0 0 {name=l130 lab=vdd}
T {W 0.42: local clock inverter} 2040 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l131 lab=clkb}
C {lab_pin.sym} 1980 1500 0 0 {name=l132 lab=clk}
C {lab_pin.sym} 2020 1530 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l134 lab=vss}
T {tail switch, on while clk is high} 2440 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l136 lab=clkb}
C {lab_pin.sym} 2420 1530 0 0 {name=l137 lab=tail}
C {lab_pin.sym} 2420 1500 0 0 {name=l138 lab=vdd}
T {W 4 L 0.5: small latch pair keeps the preamplifier fast} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MI1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l139 lab=tail}
C {lab_pin.sym} -20 1800 0 0 {name=l140 lab=apk}
C {lab_pin.sym} 20 1830 0 0 {name=l141 lab=x1}
C {lab_pin.sym} 20 1800 0 0 {name=l142 lab=vdd}
T {latch input pair} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MI2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 380 1800 0 0 {name=l144 lab=athr}
C {lab_pin.sym} 420 1830 0 0 {name=l145 lab=x2}
C {lab_pin.sym} 420 1800 0 0 {name=l146 lab=vdd}
T {W 2 L 0.5: latch, long for a lower offset} 840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l147 lab=x1}
C {lab_pin.sym} 780 1800 0 0 {name=l148 lab=o2}
C {lab_pin.sym} 820 1830 0 0 {name=l149 lab=o1}
C {lab_pin.sym} 820 1800 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l151 lab=x2}
C {lab_pin.sym} 1180 1800 0 0 {name=l152 lab=o1}
C {lab_pin.sym} 1220 1830 0 0 {name=l153 lab=o2}
C {lab_pin.sym} 1220 1800 0 0 {name=l154 lab=vdd}
T {W 1 L 0.5: latch, long for a lower offset} 1640 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MC3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l155 lab=o1}
C {lab_pin.sym} 1580 1800 0 0 {name=l156 lab=o2}
C {lab_pin.sym} 1620 1830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MC4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l159 lab=o2}
C {lab_pin.sym} 1980 1800 0 0 {name=l160 lab=o1}
C {lab_pin.sym} 2020 1830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l162 lab=vss}
T {minimum: resets low while clk is low} 2440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MZ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l163 lab=o1}
C {lab_pin.sym} 2380 1800 0 0 {name=l164 lab=clkb}
C {lab_pin.sym} 2420 1830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2420 1800 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MZ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l167 lab=o2}
C {lab_pin.sym} -20 2100 0 0 {name=l168 lab=clkb}
C {lab_pin.sym} 20 2130 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MZ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l171 lab=x1}
C {lab_pin.sym} 380 2100 0 0 {name=l172 lab=clkb}
C {lab_pin.sym} 420 2130 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MZ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l175 lab=x2}
C {lab_pin.sym} 780 2100 0 0 {name=l176 lab=clkb}
C {lab_pin.sym} 820 2130 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=l178 lab=vss}
T {W 0.84: NOR latch, holds amp_ok between strobes} 1240 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=ML1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1180 2100 0 0 {name=l180 lab=o2}
C {lab_pin.sym} 1220 2130 0 0 {name=l181 lab=l1}
C {lab_pin.sym} 1220 2100 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=ML2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l183 lab=l1}
C {lab_pin.sym} 1580 2100 0 0 {name=l184 lab=qb}
C {lab_pin.sym} 1620 2130 0 0 {name=l185 lab=q}
C {lab_pin.sym} 1620 2100 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=ML3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l187 lab=q}
C {lab_pin.sym} 1980 2100 0 0 {name=l188 lab=o2}
C {lab_pin.sym} 2020 2130 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=ML4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l191 lab=q}
C {lab_pin.sym} 2380 2100 0 0 {name=l192 lab=qb}
C {lab_pin.sym} 2420 2130 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 2420 2100 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=ML5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l196 lab=o1}
C {lab_pin.sym} 20 2430 0 0 {name=l197 lab=l2}
C {lab_pin.sym} 20 2400 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=ML6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l199 lab=l2}
C {lab_pin.sym} 380 2400 0 0 {name=l200 lab=q}
C {lab_pin.sym} 420 2430 0 0 {name=l201 lab=qb}
C {lab_pin.sym} 420 2400 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=ML7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l203 lab=qb}
C {lab_pin.sym} 780 2400 0 0 {name=l204 lab=o1}
C {lab_pin.sym} 820 2430 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l207 lab=qb}
C {lab_pin.sym} 1180 2400 0 0 {name=l208 lab=q}
C {lab_pin.sym} 1220 2430 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l210 lab=vss}
T {W 0.42/0.84: drives the logic input} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MOp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l212 lab=qb}
C {lab_pin.sym} 1620 2430 0 0 {name=l213 lab=amp_ok}
C {lab_pin.sym} 1620 2400 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MOn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l215 lab=amp_ok}
C {lab_pin.sym} 1980 2400 0 0 {name=l216 lab=qb}
C {lab_pin.sym} 2020 2430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l218 lab=vss}
T {wire load estimate} 2440 2320 0 0 0.2 0.2 {}
C {capa.sym} 2400 2400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 2370 0 0 {name=l219 lab=amp_ok}
C {lab_pin.sym} 2400 2430 0 0 {name=l220 lab=vss}
