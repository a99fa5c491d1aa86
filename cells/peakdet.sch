v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L 200: pulls d up, about 3 uA into MA, also the start-up} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {W 20 L 0.3: its Vgs sits across RG, weak inversion for headroom at -40 C} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MA L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l4 lab=d}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=g}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vss}
T {W 4 L 0.5: follower that closes the loop} 550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l8 lab=pb}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=d}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=g}
C {lab_pin.sym} 540 0 0 0 {name=l11 lab=vss}
T {L 320: Vgs / RG is about 2 uA} 810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RG W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l12 lab=g}
C {lab_pin.sym} 780 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vss}
T {W 16 L 0.5: mirror diode, wide so MB keeps 0.1 V at -40 C} 1070 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP0 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vdd}
T {W 16 L 0.5: copy of MP0 into the NMOS diode} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vdd}
T {W 2 L 2: mirror diode, long for matching} 1590 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MB0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
T {L 160: ladder top, vb near 1.0 V} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=RB1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=vss}
T {L 200: ladder bottom, 5 uA} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 0 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=vss}
T {16x16 um: keeps vb quiet} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=CVB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l33 lab=vb}
C {lab_pin.sym} 260 230 0 0 {name=l34 lab=vss}
T {5x5 um: couples the tank into the preamplifier} 550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CIP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 520 230 0 0 {name=l36 lab=gp}
T {5x5 um: couples the tank into the preamplifier} 810 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CIN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 780 230 0 0 {name=l38 lab=gn}
T {L 50: sets the gate at vb, high-pass corner below 0.1 GHz} 1070 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RBP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 0 {name=l39 lab=vb}
C {lab_pin.sym} 1040 230 0 0 {name=l40 lab=gp}
C {lab_pin.sym} 1020 200 0 0 {name=l41 lab=vss}
T {L 50: sets the gate at vb, high-pass corner below 0.1 GHz} 1330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=RBN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l42 lab=vb}
C {lab_pin.sym} 1300 230 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=vss}
T {W 6: pair, 2.4 from the tank to ap and an at 1 GHz} 1590 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MA1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l45 lab=an}
C {lab_pin.sym} 1540 200 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 1580 230 0 0 {name=l47 lab=src}
C {lab_pin.sym} 1580 200 0 0 {name=l48 lab=vss}
T {W 6: pair, 2.4 from the tank to ap and an at 1 GHz} 1850 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MA2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l49 lab=ap}
C {lab_pin.sym} 1800 200 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 1840 230 0 0 {name=l51 lab=src}
C {lab_pin.sym} 1840 200 0 0 {name=l52 lab=vss}
T {W 3: off device, its overlap cancels the Miller load of MA1} 30 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l53 lab=ap}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 20 430 0 0 {name=l55 lab=ap}
C {lab_pin.sym} 20 400 0 0 {name=l56 lab=vss}
T {W 3: off device, its overlap cancels the Miller load of MA2} 290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l57 lab=an}
C {lab_pin.sym} 240 400 0 0 {name=l58 lab=gn}
C {lab_pin.sym} 280 430 0 0 {name=l59 lab=an}
C {lab_pin.sym} 280 400 0 0 {name=l60 lab=vss}
T {W 90 L 2: tail, 45 units of MB0} 550 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MTA L=2 W=90 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l61 lab=src}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 540 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l64 lab=vss}
T {L 7: load, sets the gain with the pair} 810 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 400 0 0 {name=RLP W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 370 0 0 {name=l65 lab=top}
C {lab_pin.sym} 780 430 0 0 {name=l66 lab=ap}
C {lab_pin.sym} 760 400 0 0 {name=l67 lab=vss}
T {L 7: load, sets the gain with the pair} 1070 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RLN W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l68 lab=top}
C {lab_pin.sym} 1040 430 0 0 {name=l69 lab=an}
C {lab_pin.sym} 1020 400 0 0 {name=l70 lab=vss}
T {L 4: drops the output level near 1.0 V for the followers} 1330 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RT W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1300 430 0 0 {name=l72 lab=top}
C {lab_pin.sym} 1280 400 0 0 {name=l73 lab=vss}
T {L 108: 100 kOhm, senses the output common mode} 1590 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=RCP W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 0 {name=l74 lab=ap}
C {lab_pin.sym} 1560 430 0 0 {name=l75 lab=cm}
C {lab_pin.sym} 1540 400 0 0 {name=l76 lab=vss}
T {L 108: 100 kOhm, senses the output common mode} 1850 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 400 0 0 {name=RCN W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 370 0 0 {name=l77 lab=an}
C {lab_pin.sym} 1820 430 0 0 {name=l78 lab=cm}
C {lab_pin.sym} 1800 400 0 0 {name=l79 lab=vss}
T {16x16 um: filters the second harmonic} 30 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l80 lab=cm}
C {lab_pin.sym} 0 630 0 0 {name=l81 lab=vss}
T {5x5 um: blocks the preamplifier offset from the rectifier} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CDP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l82 lab=ap}
C {lab_pin.sym} 260 630 0 0 {name=l83 lab=fp}
T {5x5 um: blocks the preamplifier offset from the rectifier} 550 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CDN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l84 lab=an}
C {lab_pin.sym} 520 630 0 0 {name=l85 lab=fn}
T {L 50: holds the follower gate at the output common mode} 810 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 600 0 0 {name=RFP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 570 0 0 {name=l86 lab=cm}
C {lab_pin.sym} 780 630 0 0 {name=l87 lab=fp}
C {lab_pin.sym} 760 600 0 0 {name=l88 lab=vss}
T {L 50: holds the follower gate at the output common mode} 1070 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=RFN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 0 {name=l89 lab=cm}
C {lab_pin.sym} 1040 630 0 0 {name=l90 lab=fn}
C {lab_pin.sym} 1020 600 0 0 {name=l91 lab=vss}
T {W 2 L 1: follower in weak inversion} 1330 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MR1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l93 lab=fp}
C {lab_pin.sym} 1320 630 0 0 {name=l94 lab=pk}
C {lab_pin.sym} 1320 600 0 0 {name=l95 lab=vss}
T {W 2 L 1: follower in weak inversion} 1590 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MR2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l97 lab=fn}
C {lab_pin.sym} 1580 630 0 0 {name=l98 lab=pk}
C {lab_pin.sym} 1580 600 0 0 {name=l99 lab=vss}
T {W 2 L 2: unit sink, 2 uA} 1850 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l100 lab=pk}
C {lab_pin.sym} 1800 600 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 1840 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l103 lab=vss}
T {16x16 um: hold, 4 mV droop a cycle} 30 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CPK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l104 lab=pk}
C {lab_pin.sym} 0 830 0 0 {name=l105 lab=vss}
T {W 2 L 1: replica of MR1 at the output common mode} 290 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MR3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l107 lab=cm}
C {lab_pin.sym} 280 830 0 0 {name=l108 lab=rep}
C {lab_pin.sym} 280 800 0 0 {name=l109 lab=vss}
T {W 2 L 1: replica of MR2 at the output common mode} 550 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MR4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l111 lab=cm}
C {lab_pin.sym} 540 830 0 0 {name=l112 lab=rep}
C {lab_pin.sym} 540 800 0 0 {name=l113 lab=vss}
T {W 2 L 2: unit sink, replica current} 810 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MS2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l114 lab=rep}
C {lab_pin.sym} 760 800 0 0 {name=l115 lab=nb}
C {lab_pin.sym} 800 830 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l117 lab=vss}
T {W 2 L 2: unit sink, returns the offset current} 1070 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MS3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l118 lab=rep}
C {lab_pin.sym} 1020 800 0 0 {name=l119 lab=nb}
C {lab_pin.sym} 1060 830 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l121 lab=vss}
T {16x16 um: same as the hold capacitor} 1330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CREP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l122 lab=rep}
C {lab_pin.sym} 1300 830 0 0 {name=l123 lab=vss}
T {W 16 L 0.5: unit source through ROFF} 1590 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MP1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 1580 830 0 0 {name=l126 lab=thr}
C {lab_pin.sym} 1580 800 0 0 {name=l127 lab=vdd}
T {L 27: 2 uA across it puts the threshold at 160 mV differential peak, near mid swing of the tank} 1850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 800 0 0 {name=ROFF W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 770 0 0 {name=l128 lab=rep}
C {lab_pin.sym} 1820 830 0 0 {name=l129 lab=thr}
C {lab_pin.sym} 1800 800 0 0 {name=l130 lab=vss}
T {16x16 um: same as the hold capacitor, so the strobe kicks both inputs alike} 30 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CTHR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l131 lab=thr}
C {lab_pin.sym} 0 1030 0 0 {name=l132 lab=vss}
T {W 0.84: local clock inverter} 290 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 280 1030 0 0 {name=l135 lab=clkb}
C {lab_pin.sym} 280 1000 0 0 {name=l136 lab=vdd}
T {W 0.42: local clock inverter} 550 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l137 lab=clkb}
C {lab_pin.sym} 500 1000 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 540 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l140 lab=vss}
T {W 2: tail switch, on while clk is high} 810 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l142 lab=clkb}
C {lab_pin.sym} 800 1030 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 800 1000 0 0 {name=l144 lab=vdd}
T {W 8 L 1: input pair, large area for a low offset} 1070 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MI1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 1020 1000 0 0 {name=l146 lab=thr}
C {lab_pin.sym} 1060 1030 0 0 {name=l147 lab=x1}
C {lab_pin.sym} 1060 1000 0 0 {name=l148 lab=vdd}
T {W 8 L 1: input pair, held peak side} 1330 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MI2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l149 lab=tail}
C {lab_pin.sym} 1280 1000 0 0 {name=l150 lab=pk}
C {lab_pin.sym} 1320 1030 0 0 {name=l151 lab=x2}
C {lab_pin.sym} 1320 1000 0 0 {name=l152 lab=vdd}
T {W 1: regenerates in under 1 ns} 1590 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l153 lab=x1}
C {lab_pin.sym} 1540 1000 0 0 {name=l154 lab=o2}
C {lab_pin.sym} 1580 1030 0 0 {name=l155 lab=o1}
C {lab_pin.sym} 1580 1000 0 0 {name=l156 lab=vdd}
T {W 1: regenerates in under 1 ns} 1850 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1000 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l157 lab=x2}
C {lab_pin.sym} 1800 1000 0 0 {name=l158 lab=o1}
C {lab_pin.sym} 1840 1030 0 0 {name=l159 lab=o2}
C {lab_pin.sym} 1840 1000 0 0 {name=l160 lab=vdd}
T {W 0.5: regenerates in under 1 ns} 30 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MC3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=o1}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=o2}
C {lab_pin.sym} 20 1230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
T {W 0.5: regenerates in under 1 ns} 290 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MC4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l165 lab=o2}
C {lab_pin.sym} 240 1200 0 0 {name=l166 lab=o1}
C {lab_pin.sym} 280 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l168 lab=vss}
T {minimum: resets low while clk is low} 550 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MZ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l169 lab=o1}
C {lab_pin.sym} 500 1200 0 0 {name=l170 lab=clkb}
C {lab_pin.sym} 540 1230 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l172 lab=vss}
T {minimum: resets low while clk is low} 810 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MZ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l173 lab=o2}
C {lab_pin.sym} 760 1200 0 0 {name=l174 lab=clkb}
C {lab_pin.sym} 800 1230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l176 lab=vss}
T {minimum: resets low while clk is low} 1070 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MZ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l177 lab=x1}
C {lab_pin.sym} 1020 1200 0 0 {name=l178 lab=clkb}
C {lab_pin.sym} 1060 1230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l180 lab=vss}
T {minimum: resets low while clk is low} 1330 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MZ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l181 lab=x2}
C {lab_pin.sym} 1280 1200 0 0 {name=l182 lab=clkb}
C {lab_pin.sym} 1320 1230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l184 lab=vss}
T {W 0.84: NOR latch, holds amp_ok between strobes} 1590 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=ML1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l186 lab=o2}
C {lab_pin.sym} 1580 1230 0 0 {name=l187 lab=l1}
C {lab_pin.sym} 1580 1200 0 0 {name=l188 lab=vdd}
T {W 0.84: NOR latch, holds amp_ok between strobes} 1850 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1200 0 0 {name=ML2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l189 lab=l1}
C {lab_pin.sym} 1800 1200 0 0 {name=l190 lab=qb}
C {lab_pin.sym} 1840 1230 0 0 {name=l191 lab=q}
C {lab_pin.sym} 1840 1200 0 0 {name=l192 lab=vdd}
T {W 0.42: NOR latch, holds amp_ok between strobes} 30 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=ML3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l193 lab=q}
C {lab_pin.sym} -20 1400 0 0 {name=l194 lab=o2}
C {lab_pin.sym} 20 1430 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l196 lab=vss}
T {W 0.42: NOR latch, holds amp_ok between strobes} 290 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=ML4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l197 lab=q}
C {lab_pin.sym} 240 1400 0 0 {name=l198 lab=qb}
C {lab_pin.sym} 280 1430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l200 lab=vss}
T {W 0.84: NOR latch, holds amp_ok between strobes} 550 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=ML5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l202 lab=o1}
C {lab_pin.sym} 540 1430 0 0 {name=l203 lab=l2}
C {lab_pin.sym} 540 1400 0 0 {name=l204 lab=vdd}
T {W 0.84: NOR latch, holds amp_ok between strobes} 810 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=ML6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l205 lab=l2}
C {lab_pin.sym} 760 1400 0 0 {name=l206 lab=q}
C {lab_pin.sym} 800 1430 0 0 {name=l207 lab=qb}
C {lab_pin.sym} 800 1400 0 0 {name=l208 lab=vdd}
T {W 0.42: NOR latch, holds amp_ok between strobes} 1070 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=ML7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l209 lab=qb}
C {lab_pin.sym} 1020 1400 0 0 {name=l210 lab=o1}
C {lab_pin.sym} 1060 1430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l212 lab=vss}
T {W 0.42: NOR latch, holds amp_ok between strobes} 1330 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l213 lab=qb}
C {lab_pin.sym} 1280 1400 0 0 {name=l214 lab=q}
C {lab_pin.sym} 1320 1430 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l216 lab=vss}
T {W 0.42/0.84: drives the logic input} 1590 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=MOp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l218 lab=qb}
C {lab_pin.sym} 1580 1430 0 0 {name=l219 lab=amp_ok}
C {lab_pin.sym} 1580 1400 0 0 {name=l220 lab=vdd}
T {W 0.42/0.84: drives the logic input} 1850 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1400 0 0 {name=MOn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l221 lab=amp_ok}
C {lab_pin.sym} 1800 1400 0 0 {name=l222 lab=qb}
C {lab_pin.sym} 1840 1430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l224 lab=vss}
C {capa.sym} 0 1600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1570 0 0 {name=l225 lab=amp_ok}
C {lab_pin.sym} 0 1630 0 0 {name=l226 lab=vss}
T {wire load estimate} 30 1530 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -300 0 0 {name=p6 lab=amp_ok}
