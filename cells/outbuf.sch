v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB1 W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {L 95 over L 117: gate level 0.55 vdd, 9 uA} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RB2 W=0.35 L=117 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=vb}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
T {L 95 over L 117: gate level 0.55 vdd, 9 uA} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CCP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=gp}
T {4x4 um: 32 fF coupling, the tank common mode stays out of the pair} 550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CCN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=gn}
T {4x4 um: 32 fF coupling, the tank common mode stays out of the pair} 810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RBP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=gp}
C {lab_pin.sym} 1020 0 0 0 {name=l13 lab=vss}
T {L 60: gate bias, high-pass below 0.1 GHz} 1070 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RBN W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {L 60: gate bias, high-pass below 0.1 GHz} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MAp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 1540 0 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1580 30 0 0 {name=l19 lab=sp}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=vss}
T {W 1.5: pair for clk_out, switches at the crossing of outp and outn} 1590 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MAn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l21 lab=mp}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 1840 30 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 1840 0 0 0 {name=l24 lab=vss}
T {W 1.5: pair for clk_out, switches at the crossing of outp and outn} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MLd L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=mp}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=mp}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {W 1.5: mirror load, turns the pair current into one output} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MLo L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=mp}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=ap}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {W 1.5: mirror load, turns the pair current into one output} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RTP W=1 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 520 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l35 lab=vss}
T {L 17, 5.6 kOhm: tail, about 60 uA} 550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MBn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l36 lab=an}
C {lab_pin.sym} 760 200 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 800 230 0 0 {name=l38 lab=sn}
C {lab_pin.sym} 800 200 0 0 {name=l39 lab=vss}
T {W 1.5: pair for clk_div, same load on both tank nodes} 810 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MBp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l40 lab=mn}
C {lab_pin.sym} 1020 200 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 1060 230 0 0 {name=l42 lab=sn}
C {lab_pin.sym} 1060 200 0 0 {name=l43 lab=vss}
T {W 1.5: pair for clk_div, same load on both tank nodes} 1070 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MKd L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l45 lab=mn}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 1320 200 0 0 {name=l47 lab=vdd}
T {W 1.5: mirror load of the clk_div pair} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MKo L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l49 lab=mn}
C {lab_pin.sym} 1580 230 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=vdd}
T {W 1.5: mirror load of the clk_div pair} 1590 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 200 0 0 {name=RTN W=1 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 170 0 0 {name=l52 lab=sn}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l54 lab=vss}
T {L 17, 5.6 kOhm: tail, about 60 uA} 1850 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CDP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l55 lab=ap}
C {lab_pin.sym} 1040 430 0 0 {name=l56 lab=hp}
T {4x4 um: 32 fF, removes the offset between the first two stages} 1070 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RGP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 1300 430 0 0 {name=l58 lab=hp}
C {lab_pin.sym} 1280 400 0 0 {name=l59 lab=vss}
T {L 60: self-bias of the second stage} 1330 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M2Pp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l61 lab=hp}
C {lab_pin.sym} 1580 430 0 0 {name=l62 lab=bp}
C {lab_pin.sym} 1580 400 0 0 {name=l63 lab=vdd}
T {W 0.84/1.68: second gain stage, self-biased} 1590 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M2Pn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l64 lab=bp}
C {lab_pin.sym} 1800 400 0 0 {name=l65 lab=hp}
C {lab_pin.sym} 1840 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l67 lab=vss}
T {W 0.84/1.68: second gain stage, self-biased} 1850 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M3Pp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 20 630 0 0 {name=l70 lab=cp}
C {lab_pin.sym} 20 600 0 0 {name=l71 lab=vdd}
T {W 1/2: third gain stage} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M3Pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l72 lab=cp}
C {lab_pin.sym} 240 600 0 0 {name=l73 lab=bp}
C {lab_pin.sym} 280 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l75 lab=vss}
T {W 1/2: third gain stage} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M4Pp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l77 lab=cp}
C {lab_pin.sym} 540 630 0 0 {name=l78 lab=dp}
C {lab_pin.sym} 540 600 0 0 {name=l79 lab=vdd}
T {W 1/2.5: predriver, same on both sides for balance} 550 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M4Pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l80 lab=dp}
C {lab_pin.sym} 760 600 0 0 {name=l81 lab=cp}
C {lab_pin.sym} 800 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l83 lab=vss}
T {W 1/2.5: predriver, same on both sides for balance} 810 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CDN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l84 lab=an}
C {lab_pin.sym} 0 830 0 0 {name=l85 lab=hn}
T {4x4 um: 32 fF, removes the offset between the first two stages} 30 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 800 0 0 {name=RGN W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 260 830 0 0 {name=l87 lab=hn}
C {lab_pin.sym} 240 800 0 0 {name=l88 lab=vss}
T {L 60: self-bias of the second stage} 290 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M2Np L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l90 lab=hn}
C {lab_pin.sym} 540 830 0 0 {name=l91 lab=bn}
C {lab_pin.sym} 540 800 0 0 {name=l92 lab=vdd}
T {W 0.84/1.68: second gain stage, self-biased} 550 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M2Nn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l93 lab=bn}
C {lab_pin.sym} 760 800 0 0 {name=l94 lab=hn}
C {lab_pin.sym} 800 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l96 lab=vss}
T {W 0.84/1.68: second gain stage, self-biased} 810 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M3Np L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 1060 830 0 0 {name=l99 lab=cn}
C {lab_pin.sym} 1060 800 0 0 {name=l100 lab=vdd}
T {W 1/2: third gain stage} 1070 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M3Nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l101 lab=cn}
C {lab_pin.sym} 1280 800 0 0 {name=l102 lab=bn}
C {lab_pin.sym} 1320 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l104 lab=vss}
T {W 1/2: third gain stage} 1330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M4Np L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l106 lab=cn}
C {lab_pin.sym} 1580 830 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 1580 800 0 0 {name=l108 lab=vdd}
T {W 1/2.5: predriver, same on both sides for balance} 1590 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=M4Nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 1800 800 0 0 {name=l110 lab=cn}
C {lab_pin.sym} 1840 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l112 lab=vss}
T {W 1/2.5: predriver, same on both sides for balance} 1850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MXPp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=cp}
C {lab_pin.sym} 20 1030 0 0 {name=l115 lab=cn}
C {lab_pin.sym} 20 1000 0 0 {name=l116 lab=vdd}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 30 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MXPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l117 lab=cn}
C {lab_pin.sym} 240 1000 0 0 {name=l118 lab=cp}
C {lab_pin.sym} 280 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l120 lab=vss}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 290 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MXNp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l122 lab=cn}
C {lab_pin.sym} 540 1030 0 0 {name=l123 lab=cp}
C {lab_pin.sym} 540 1000 0 0 {name=l124 lab=vdd}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 550 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MXNn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l125 lab=cp}
C {lab_pin.sym} 760 1000 0 0 {name=l126 lab=cn}
C {lab_pin.sym} 800 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l128 lab=vss}
T {W 0.42/0.84: weak, ties the two sides in antiphase} 810 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=M5Pp L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l130 lab=dp}
C {lab_pin.sym} 1060 1030 0 0 {name=l131 lab=clk_out}
C {lab_pin.sym} 1060 1000 0 0 {name=l132 lab=vdd}
T {W 3/8: drives the 100 fF sampler, ratio centers the duty} 1070 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M5Pn L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l133 lab=clk_out}
C {lab_pin.sym} 1280 1000 0 0 {name=l134 lab=dp}
C {lab_pin.sym} 1320 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l136 lab=vss}
T {W 3/8: drives the 100 fF sampler, ratio centers the duty} 1330 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=M5Np L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 1580 1030 0 0 {name=l139 lab=clk_div}
C {lab_pin.sym} 1580 1000 0 0 {name=l140 lab=vdd}
T {W 0.8/1.6: divider input only} 1590 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=M5Nn L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l141 lab=clk_div}
C {lab_pin.sym} 1800 1000 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 1840 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1840 1000 0 0 {name=l144 lab=vss}
T {W 0.8/1.6: divider input only} 1850 930 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l145 lab=clk_out}
C {lab_pin.sym} 0 1230 0 0 {name=l146 lab=vss}
T {wire load estimate} 30 1130 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1170 0 0 {name=l147 lab=clk_div}
C {lab_pin.sym} 260 1230 0 0 {name=l148 lab=vss}
T {wire load estimate} 290 1130 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=clk_out}
C {opin.sym} -400 -300 0 0 {name=p6 lab=clk_div}
