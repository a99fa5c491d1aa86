v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {6x6 um: 72 fF coupling, passes 90 % of the swing} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RFP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=ap}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=gp}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vss}
T {L 60: self-bias, pole below 0.3 GHz} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M1Pp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 540 30 0 0 {name=l8 lab=ap}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=vdd}
T {W 0.84/1.68: first gain stage, self-biased at its trip point} 550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M1Pn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l13 lab=vss}
T {W 0.84/1.68: first gain stage, self-biased at its trip point} 810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CDP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 1040 30 0 0 {name=l15 lab=hp}
T {4x4 um: 32 fF, removes the offset between the first two stages} 1070 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RGP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 lab=bp}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=hp}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=vss}
T {L 60: self-bias of the second stage} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M2Pp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l20 lab=hp}
C {lab_pin.sym} 1580 30 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vdd}
T {W 0.84/1.68: second gain stage, self-biased} 1590 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M2Pn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l23 lab=bp}
C {lab_pin.sym} 1800 0 0 0 {name=l24 lab=hp}
C {lab_pin.sym} 1840 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l26 lab=vss}
T {W 0.84/1.68: second gain stage, self-biased} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3Pp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=bp}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=cp}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=vdd}
T {W 1/2: third gain stage} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M3Pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=cp}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=bp}
C {lab_pin.sym} 280 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=vss}
T {W 1/2: third gain stage} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M4Pp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l36 lab=cp}
C {lab_pin.sym} 540 230 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 540 200 0 0 {name=l38 lab=vdd}
T {W 1/2.5: predriver, same on both sides for balance} 550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M4Pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=dp}
C {lab_pin.sym} 760 200 0 0 {name=l40 lab=cp}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l42 lab=vss}
T {W 1/2.5: predriver, same on both sides for balance} 810 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CCN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 1040 230 0 0 {name=l44 lab=gn}
T {6x6 um: 72 fF coupling, passes 90 % of the swing} 1070 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=RFN W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l45 lab=an}
C {lab_pin.sym} 1300 230 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=vss}
T {L 60: self-bias, pole below 0.3 GHz} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M1Np L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l49 lab=gn}
C {lab_pin.sym} 1580 230 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=vdd}
T {W 0.84/1.68: first gain stage, self-biased at its trip point} 1590 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=M1Nn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l52 lab=an}
C {lab_pin.sym} 1800 200 0 0 {name=l53 lab=gn}
C {lab_pin.sym} 1840 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l55 lab=vss}
T {W 0.84/1.68: first gain stage, self-biased at its trip point} 1850 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CDN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l56 lab=an}
C {lab_pin.sym} 0 430 0 0 {name=l57 lab=hn}
T {4x4 um: 32 fF, removes the offset between the first two stages} 30 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 400 0 0 {name=RGN W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 370 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 260 430 0 0 {name=l59 lab=hn}
C {lab_pin.sym} 240 400 0 0 {name=l60 lab=vss}
T {L 60: self-bias of the second stage} 290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M2Np L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=hn}
C {lab_pin.sym} 540 430 0 0 {name=l63 lab=bn}
C {lab_pin.sym} 540 400 0 0 {name=l64 lab=vdd}
T {W 0.84/1.68: second gain stage, self-biased} 550 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M2Nn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l65 lab=bn}
C {lab_pin.sym} 760 400 0 0 {name=l66 lab=hn}
C {lab_pin.sym} 800 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l68 lab=vss}
T {W 0.84/1.68: second gain stage, self-biased} 810 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M3Np L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l70 lab=bn}
C {lab_pin.sym} 1060 430 0 0 {name=l71 lab=cn}
C {lab_pin.sym} 1060 400 0 0 {name=l72 lab=vdd}
T {W 1/2: third gain stage} 1070 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M3Nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l73 lab=cn}
C {lab_pin.sym} 1280 400 0 0 {name=l74 lab=bn}
C {lab_pin.sym} 1320 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l76 lab=vss}
T {W 1/2: third gain stage} 1330 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M4Np L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l78 lab=cn}
C {lab_pin.sym} 1580 430 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 1580 400 0 0 {name=l80 lab=vdd}
T {W 1/2.5: predriver, same on both sides for balance} 1590 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M4Nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 1800 400 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 1840 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l84 lab=vss}
T {W 1/2.5: predriver, same on both sides for balance} 1850 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MXPp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l86 lab=cp}
C {lab_pin.sym} 20 630 0 0 {name=l87 lab=cn}
C {lab_pin.sym} 20 600 0 0 {name=l88 lab=vdd}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MXPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l89 lab=cn}
C {lab_pin.sym} 240 600 0 0 {name=l90 lab=cp}
C {lab_pin.sym} 280 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l92 lab=vss}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MXNp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l94 lab=cn}
C {lab_pin.sym} 540 630 0 0 {name=l95 lab=cp}
C {lab_pin.sym} 540 600 0 0 {name=l96 lab=vdd}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 550 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MXNn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l97 lab=cp}
C {lab_pin.sym} 760 600 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 800 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l100 lab=vss}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 810 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M5Pp L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l102 lab=dp}
C {lab_pin.sym} 1060 630 0 0 {name=l103 lab=clk_out}
C {lab_pin.sym} 1060 600 0 0 {name=l104 lab=vdd}
T {W 3/8: drives the 100 fF sampler, ratio centers the duty} 1070 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M5Pn L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l105 lab=clk_out}
C {lab_pin.sym} 1280 600 0 0 {name=l106 lab=dp}
C {lab_pin.sym} 1320 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l108 lab=vss}
T {W 3/8: drives the 100 fF sampler, ratio centers the duty} 1330 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M5Np L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1580 630 0 0 {name=l111 lab=clk_div}
C {lab_pin.sym} 1580 600 0 0 {name=l112 lab=vdd}
T {W 0.8/1.6: divider input only} 1590 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=M5Nn L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l113 lab=clk_div}
C {lab_pin.sym} 1800 600 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 1840 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l116 lab=vss}
T {W 0.8/1.6: divider input only} 1850 530 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l117 lab=clk_out}
C {lab_pin.sym} 0 830 0 0 {name=l118 lab=vss}
T {wire load estimate} 30 730 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 770 0 0 {name=l119 lab=clk_div}
C {lab_pin.sym} 260 830 0 0 {name=l120 lab=vss}
T {wire load estimate} 290 730 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=clk_out}
C {opin.sym} -400 -300 0 0 {name=p6 lab=clk_div}
