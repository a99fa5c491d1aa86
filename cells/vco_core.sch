v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -780 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=vctrl}
C {opin.sym} -600 -720 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -700 0 0 {name=p5 lab=outn}
C {ipin.sym} -600 -680 0 0 {name=p6 lab=vband}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=vamp}
T {W 200 L 0.3: gyrator load at the tank, four times the pb diode} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLOADPA L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n3pa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 20: cascode, keeps the gm drain near 0.9 V} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCASPA L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=n3pa}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=n2pa}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W 64 L 0.15: forward gm, short to keep gate load off the tank} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MGMPA L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=n2pa}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W 80: follower, returns the gyrator node into the tank} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MFBPA L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=n3pa}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W 100: centre-side load, half scale because vcenp carries no signal} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLOADPB L=0.3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=n3pb}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {W 10: centre-side cascode, half scale} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCASPB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=n3pb}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=n2pb}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {W 32: centre-side gm, half scale} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MGMPB L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=n2pb}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=vcenp}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=vss}
T {W 40: centre-side follower, half scale} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MFBPB L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=n3pb}
C {lab_pin.sym} 820 630 0 0 {name=l31 lab=vcenp}
C {lab_pin.sym} 820 600 0 0 {name=l32 lab=vss}
T {W 65 L 0.3: diode sink for the centre followers, half a tank device, so vcenp sits at the tank level} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSINKP L=0.3 W=65 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l33 lab=vcenp}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=vcenp}
C {lab_pin.sym} 1220 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l36 lab=vss}
T {W 16: negative resistance into the tank-side gyrator node} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNRPA L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l37 lab=n3pa}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=n3pb}
C {lab_pin.sym} 1620 630 0 0 {name=l39 lab=tpa}
C {lab_pin.sym} 1620 600 0 0 {name=l40 lab=vss}
T {W 8: negative resistance into the centre-side node, half scale} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNRPB L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l41 lab=n3pb}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=n3pa}
C {lab_pin.sym} 20 1230 0 0 {name=l43 lab=tpb}
C {lab_pin.sym} 20 1200 0 0 {name=l44 lab=vss}
T {W 4 L 0.3: tail, the amplitude DAC current} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MTAILPA L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l45 lab=tpa}
C {lab_pin.sym} 380 1200 0 0 {name=l46 lab=vamp}
C {lab_pin.sym} 420 1230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l48 lab=vss}
T {W 2 L 0.3: tail, half scale} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MTAILPB L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l49 lab=tpb}
C {lab_pin.sym} 780 1200 0 0 {name=l50 lab=vamp}
C {lab_pin.sym} 820 1230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l52 lab=vss}
T {450 fF: splits the tails at DC, so the pair cannot latch or steer bias with amplitude} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CDEGP W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l53 lab=tpa}
C {lab_pin.sym} 1200 1230 0 0 {name=l54 lab=tpb}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CC0P W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l55 lab=n3pa}
C {lab_pin.sym} 1600 1230 0 0 {name=l56 lab=g0p}
T {21 k: slice gate bias} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RB0P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l57 lab=g0p}
C {lab_pin.sym} 0 1830 0 0 {name=l58 lab=tap0}
C {lab_pin.sym} -20 1800 0 0 {name=l59 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MV0P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l60 lab=vctrl}
C {lab_pin.sym} 380 1800 0 0 {name=l61 lab=g0p}
C {lab_pin.sym} 420 1830 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 420 1800 0 0 {name=l63 lab=vctrl}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=CC1P W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l64 lab=n3pa}
C {lab_pin.sym} 800 1830 0 0 {name=l65 lab=g1p}
T {21 k: slice gate bias} 1240 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RB1P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l66 lab=g1p}
C {lab_pin.sym} 1200 1830 0 0 {name=l67 lab=tap1}
C {lab_pin.sym} 1180 1800 0 0 {name=l68 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 1640 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MV1P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 1580 1800 0 0 {name=l70 lab=g1p}
C {lab_pin.sym} 1620 1830 0 0 {name=l71 lab=vctrl}
C {lab_pin.sym} 1620 1800 0 0 {name=l72 lab=vctrl}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CC2P W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l73 lab=n3pa}
C {lab_pin.sym} 0 2430 0 0 {name=l74 lab=g2p}
T {21 k: slice gate bias} 440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RB2P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l75 lab=g2p}
C {lab_pin.sym} 400 2430 0 0 {name=l76 lab=tap2}
C {lab_pin.sym} 380 2400 0 0 {name=l77 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MV2P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l78 lab=vctrl}
C {lab_pin.sym} 780 2400 0 0 {name=l79 lab=g2p}
C {lab_pin.sym} 820 2430 0 0 {name=l80 lab=vctrl}
C {lab_pin.sym} 820 2400 0 0 {name=l81 lab=vctrl}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 1240 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CC3P W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l82 lab=n3pa}
C {lab_pin.sym} 1200 2430 0 0 {name=l83 lab=g3p}
T {21 k: slice gate bias} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=RB3P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l84 lab=g3p}
C {lab_pin.sym} 1600 2430 0 0 {name=l85 lab=tap3}
C {lab_pin.sym} 1580 2400 0 0 {name=l86 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 40 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MV3P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l87 lab=vctrl}
C {lab_pin.sym} -20 3000 0 0 {name=l88 lab=g3p}
C {lab_pin.sym} 20 3030 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 20 3000 0 0 {name=l90 lab=vctrl}
T {W 200 L 0.3: gyrator load at the tank, four times the pb diode} 440 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MLOADNA L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l92 lab=pb}
C {lab_pin.sym} 420 3030 0 0 {name=l93 lab=n3na}
C {lab_pin.sym} 420 3000 0 0 {name=l94 lab=vdd}
T {W 20: cascode, keeps the gm drain near 0.9 V} 840 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MCASNA L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l95 lab=n3na}
C {lab_pin.sym} 780 3000 0 0 {name=l96 lab=vcas}
C {lab_pin.sym} 820 3030 0 0 {name=l97 lab=n2na}
C {lab_pin.sym} 820 3000 0 0 {name=l98 lab=vss}
T {W 64 L 0.15: forward gm, short to keep gate load off the tank} 1240 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MGMNA L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l99 lab=n2na}
C {lab_pin.sym} 1180 3000 0 0 {name=l100 lab=outn}
C {lab_pin.sym} 1220 3030 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 3000 0 0 {name=l102 lab=vss}
T {W 80: follower, returns the gyrator node into the tank} 1640 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=MFBNA L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 3000 0 0 {name=l104 lab=n3na}
C {lab_pin.sym} 1620 3030 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 1620 3000 0 0 {name=l106 lab=vss}
T {W 100: centre-side load, half scale because vcenn carries no signal} 40 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MLOADNB L=0.3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l108 lab=pb}
C {lab_pin.sym} 20 3630 0 0 {name=l109 lab=n3nb}
C {lab_pin.sym} 20 3600 0 0 {name=l110 lab=vdd}
T {W 10: centre-side cascode, half scale} 440 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MCASNB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l111 lab=n3nb}
C {lab_pin.sym} 380 3600 0 0 {name=l112 lab=vcas}
C {lab_pin.sym} 420 3630 0 0 {name=l113 lab=n2nb}
C {lab_pin.sym} 420 3600 0 0 {name=l114 lab=vss}
T {W 32: centre-side gm, half scale} 840 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MGMNB L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l115 lab=n2nb}
C {lab_pin.sym} 780 3600 0 0 {name=l116 lab=vcenn}
C {lab_pin.sym} 820 3630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l118 lab=vss}
T {W 40: centre-side follower, half scale} 1240 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=MFBNB L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1180 3600 0 0 {name=l120 lab=n3nb}
C {lab_pin.sym} 1220 3630 0 0 {name=l121 lab=vcenn}
C {lab_pin.sym} 1220 3600 0 0 {name=l122 lab=vss}
T {W 65 L 0.3: diode sink for the centre followers, half a tank device, so vcenn sits at the tank level} 1640 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MSINKN L=0.3 W=65 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l123 lab=vcenn}
C {lab_pin.sym} 1580 3600 0 0 {name=l124 lab=vcenn}
C {lab_pin.sym} 1620 3630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l126 lab=vss}
T {W 16: negative resistance into the tank-side gyrator node} 40 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=MNRNA L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l127 lab=n3na}
C {lab_pin.sym} -20 4200 0 0 {name=l128 lab=n3nb}
C {lab_pin.sym} 20 4230 0 0 {name=l129 lab=tna}
C {lab_pin.sym} 20 4200 0 0 {name=l130 lab=vss}
T {W 8: negative resistance into the centre-side node, half scale} 440 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4200 0 0 {name=MNRNB L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=l131 lab=n3nb}
C {lab_pin.sym} 380 4200 0 0 {name=l132 lab=n3na}
C {lab_pin.sym} 420 4230 0 0 {name=l133 lab=tnb}
C {lab_pin.sym} 420 4200 0 0 {name=l134 lab=vss}
T {W 4 L 0.3: tail, the amplitude DAC current} 840 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4200 0 0 {name=MTAILNA L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4170 0 0 {name=l135 lab=tna}
C {lab_pin.sym} 780 4200 0 0 {name=l136 lab=vamp}
C {lab_pin.sym} 820 4230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 820 4200 0 0 {name=l138 lab=vss}
T {W 2 L 0.3: tail, half scale} 1240 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4200 0 0 {name=MTAILNB L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4170 0 0 {name=l139 lab=tnb}
C {lab_pin.sym} 1180 4200 0 0 {name=l140 lab=vamp}
C {lab_pin.sym} 1220 4230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1220 4200 0 0 {name=l142 lab=vss}
T {450 fF: splits the tails at DC, so the pair cannot latch or steer bias with amplitude} 1640 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 4200 0 0 {name=CDEGN W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 4170 0 0 {name=l143 lab=tna}
C {lab_pin.sym} 1600 4230 0 0 {name=l144 lab=tnb}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 40 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4800 0 0 {name=CC0N W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l145 lab=n3na}
C {lab_pin.sym} 0 4830 0 0 {name=l146 lab=g0n}
T {21 k: slice gate bias} 440 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 4800 0 0 {name=RB0N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 4770 0 0 {name=l147 lab=g0n}
C {lab_pin.sym} 400 4830 0 0 {name=l148 lab=tap0}
C {lab_pin.sym} 380 4800 0 0 {name=l149 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 840 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4800 0 0 {name=MV0N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4770 0 0 {name=l150 lab=vctrl}
C {lab_pin.sym} 780 4800 0 0 {name=l151 lab=g0n}
C {lab_pin.sym} 820 4830 0 0 {name=l152 lab=vctrl}
C {lab_pin.sym} 820 4800 0 0 {name=l153 lab=vctrl}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 1240 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4800 0 0 {name=CC1N W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 4770 0 0 {name=l154 lab=n3na}
C {lab_pin.sym} 1200 4830 0 0 {name=l155 lab=g1n}
T {21 k: slice gate bias} 1640 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 4800 0 0 {name=RB1N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4770 0 0 {name=l156 lab=g1n}
C {lab_pin.sym} 1600 4830 0 0 {name=l157 lab=tap1}
C {lab_pin.sym} 1580 4800 0 0 {name=l158 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 40 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5400 0 0 {name=MV1N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l159 lab=vctrl}
C {lab_pin.sym} -20 5400 0 0 {name=l160 lab=g1n}
C {lab_pin.sym} 20 5430 0 0 {name=l161 lab=vctrl}
C {lab_pin.sym} 20 5400 0 0 {name=l162 lab=vctrl}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 440 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 5400 0 0 {name=CC2N W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 5370 0 0 {name=l163 lab=n3na}
C {lab_pin.sym} 400 5430 0 0 {name=l164 lab=g2n}
T {21 k: slice gate bias} 840 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 5400 0 0 {name=RB2N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 5370 0 0 {name=l165 lab=g2n}
C {lab_pin.sym} 800 5430 0 0 {name=l166 lab=tap2}
C {lab_pin.sym} 780 5400 0 0 {name=l167 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 1240 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5400 0 0 {name=MV2N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 5370 0 0 {name=l168 lab=vctrl}
C {lab_pin.sym} 1180 5400 0 0 {name=l169 lab=g2n}
C {lab_pin.sym} 1220 5430 0 0 {name=l170 lab=vctrl}
C {lab_pin.sym} 1220 5400 0 0 {name=l171 lab=vctrl}
T {40 fF: couples the slice to the gyrator node, sized for 140 to 220 MHz/V near vmid} 1640 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 5400 0 0 {name=CC3N W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 5370 0 0 {name=l172 lab=n3na}
C {lab_pin.sym} 1600 5430 0 0 {name=l173 lab=g3n}
T {21 k: slice gate bias} 40 5920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 6000 0 0 {name=RB3N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5970 0 0 {name=l174 lab=g3n}
C {lab_pin.sym} 0 6030 0 0 {name=l175 lab=tap3}
C {lab_pin.sym} -20 6000 0 0 {name=l176 lab=vss}
T {W 9 L 0.5: varactor slice, same device as the tap reference} 440 5920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 6000 0 0 {name=MV3N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 5970 0 0 {name=l177 lab=vctrl}
C {lab_pin.sym} 380 6000 0 0 {name=l178 lab=g3n}
C {lab_pin.sym} 420 6030 0 0 {name=l179 lab=vctrl}
C {lab_pin.sym} 420 6000 0 0 {name=l180 lab=vctrl}
T {W 130 L 0.3: tank pair, its current biases the tank-side follower} 840 5920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 6000 0 0 {name=MXP L=0.3 W=130 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 5970 0 0 {name=l181 lab=outp}
C {lab_pin.sym} 780 6000 0 0 {name=l182 lab=outn}
C {lab_pin.sym} 820 6030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 820 6000 0 0 {name=l184 lab=vss}
T {W 130 L 0.3: tank pair} 1240 5920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 6000 0 0 {name=MXN L=0.3 W=130 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 5970 0 0 {name=l185 lab=outn}
C {lab_pin.sym} 1180 6000 0 0 {name=l186 lab=outp}
C {lab_pin.sym} 1220 6030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1220 6000 0 0 {name=l188 lab=vss}
T {W 1.8 L 0.5: half of MBB, band current only, so the correction does not follow the amplitude code} 2440 8320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 8400 0 0 {name=MRBAND L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 8370 0 0 {name=l232 lab=replica_bias}
C {lab_pin.sym} 2380 8400 0 0 {name=l233 lab=vband}
C {lab_pin.sym} 2420 8430 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 2420 8400 0 0 {name=l235 lab=vss}
T {W 20 L 0.3: replica of the load mirror diode} 2840 8320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 8400 0 0 {name=MRDIODE L=0.3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 8370 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 2780 8400 0 0 {name=l237 lab=replica_bias}
C {lab_pin.sym} 2820 8430 0 0 {name=l238 lab=replica_bias}
C {lab_pin.sym} 2820 8400 0 0 {name=l239 lab=vdd}
T {W 16: replica load, a tenth of the band share of MLOADPA} 3240 8320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 8400 0 0 {name=MRLOAD L=0.3 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 8370 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 3180 8400 0 0 {name=l241 lab=replica_bias}
C {lab_pin.sym} 3220 8430 0 0 {name=l242 lab=replica_gyrator}
C {lab_pin.sym} 3220 8400 0 0 {name=l243 lab=vdd}
T {W 2: replica cascode, gate at vdd so the replica never sees vcas} 3640 8320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 8400 0 0 {name=MRCAS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 8370 0 0 {name=l244 lab=replica_gyrator}
C {lab_pin.sym} 3580 8400 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 3620 8430 0 0 {name=l246 lab=replica_drain}
C {lab_pin.sym} 3620 8400 0 0 {name=l247 lab=vss}
T {W 6.4 L 0.15: a tenth of MGMPA} 2440 8920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 9000 0 0 {name=MRGM L=0.15 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 8970 0 0 {name=l248 lab=replica_drain}
C {lab_pin.sym} 2380 9000 0 0 {name=l249 lab=replica_tank}
C {lab_pin.sym} 2420 9030 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 2420 9000 0 0 {name=l251 lab=vss}
T {W 8: a tenth of MFBPA} 2840 8920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 9000 0 0 {name=MRFB L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 8970 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 2780 9000 0 0 {name=l253 lab=replica_gyrator}
C {lab_pin.sym} 2820 9030 0 0 {name=l254 lab=replica_tank}
C {lab_pin.sym} 2820 9000 0 0 {name=l255 lab=vss}
T {W 13 L 0.3: a tenth of MXP, the tank pair at DC} 3240 8920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 9000 0 0 {name=MRPAIR L=0.3 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 8970 0 0 {name=l256 lab=replica_tank}
C {lab_pin.sym} 3180 9000 0 0 {name=l257 lab=replica_tank}
C {lab_pin.sym} 3220 9030 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 3220 9000 0 0 {name=l259 lab=vss}
T {W 19: pair current scaled so the excess is nil at tt and positive only at ff} 3640 8920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 9000 0 0 {name=MRSENSE L=0.3 W=19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 8970 0 0 {name=l260 lab=replica_excess}
C {lab_pin.sym} 3580 9000 0 0 {name=l261 lab=replica_tank}
C {lab_pin.sym} 3620 9030 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 3620 9000 0 0 {name=l263 lab=vss}
T {W 16: copy of the replica gm current} 2440 9520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 9600 0 0 {name=MRGMCOPY L=0.3 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 9570 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 2380 9600 0 0 {name=l265 lab=replica_bias}
C {lab_pin.sym} 2420 9630 0 0 {name=l266 lab=replica_excess}
C {lab_pin.sym} 2420 9600 0 0 {name=l267 lab=vdd}
T {W 2 L 1: takes the gm current beyond the pair current} 2840 9520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 9600 0 0 {name=MREXCESS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 9570 0 0 {name=l268 lab=replica_excess}
C {lab_pin.sym} 2780 9600 0 0 {name=l269 lab=replica_excess}
C {lab_pin.sym} 2820 9630 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 2820 9600 0 0 {name=l271 lab=vss}
T {W 2 L 1: 1:1 copy of the excess into the cascode gate line} 3240 9520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 9600 0 0 {name=MRPULL L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 9570 0 0 {name=l272 lab=vcas}
C {lab_pin.sym} 3180 9600 0 0 {name=l273 lab=replica_excess}
C {lab_pin.sym} 3220 9630 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 3220 9600 0 0 {name=l275 lab=vss}
T {58 k: cascode gates 0.45 to 0.6 V under vdd at ff, where a larger drop squeezed the bands} 3640 9520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 9600 0 0 {name=RCAS W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 9570 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 3600 9630 0 0 {name=l277 lab=vcas}
C {lab_pin.sym} 3580 9600 0 0 {name=l278 lab=vss}
T {0.8 pF: holds the cascode gates at AC ground} 2440 10120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 10200 0 0 {name=CCAS W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 10170 0 0 {name=l279 lab=vcas}
C {lab_pin.sym} 2400 10230 0 0 {name=l280 lab=vss}
T {W 50 L 0.3: load mirror diode, 1:4 into the tank-side loads} 1640 5920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 6000 0 0 {name=MPB L=0.3 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 5970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1580 6000 0 0 {name=l190 lab=pb}
C {lab_pin.sym} 1620 6030 0 0 {name=l191 lab=pb}
C {lab_pin.sym} 1620 6000 0 0 {name=l192 lab=vdd}
T {W 3.6 L 0.5: band current, a quarter of the DAC output diode} 40 6520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6600 0 0 {name=MBB L=0.5 W=3.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6570 0 0 {name=l193 lab=pb}
C {lab_pin.sym} -20 6600 0 0 {name=l194 lab=vband}
C {lab_pin.sym} 20 6630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 6600 0 0 {name=l196 lab=vss}
T {W 3.6 L 0.3 in two fingers: amplitude share, holds the frequency within 4 % from amp code 2 to 15. Four fingers of 0.9 um land on a kit bin that fails its parameter check} 440 6520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 6600 0 0 {name=MBA L=0.3 W=3.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 6570 0 0 {name=l197 lab=pb}
C {lab_pin.sym} 380 6600 0 0 {name=l198 lab=vamp}
C {lab_pin.sym} 420 6630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 6600 0 0 {name=l200 lab=vss}
T {W 180 L 0.5: varactor replica at the slices' current density, 40 uA so the string can be ten times lower} 840 6520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 6600 0 0 {name=MTREF L=0.5 W=180 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 6570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 780 6600 0 0 {name=l202 lab=tref}
C {lab_pin.sym} 820 6630 0 0 {name=l203 lab=tref}
C {lab_pin.sym} 820 6600 0 0 {name=l204 lab=vdd}
T {19.7 k, one body: about 40 uA through the replica, vdd minus its Vsg. W 1.41 for every ladder body keeps the tap ratios over the corners, and its mismatch stays well below the mirror's} 1240 6520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 6600 0 0 {name=RTREF W=1.41 L=84.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 6570 0 0 {name=l205 lab=tref}
C {lab_pin.sym} 1200 6630 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1180 6600 0 0 {name=l207 lab=vss}
T {W 360: copies twice the replica current, about 80 uA, into the tap string} 1640 6520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 6600 0 0 {name=MTMIR L=0.5 W=360 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 6570 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1580 6600 0 0 {name=l209 lab=tref}
C {lab_pin.sym} 1620 6630 0 0 {name=l210 lab=tap3}
C {lab_pin.sym} 1620 6600 0 0 {name=l211 lab=vdd}
T {2.56 k, W 1.41 like RTREF: tap3 at 1.30 V, 0.2 V above tap2 (tt)} 40 7120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 7200 0 0 {name=RS3 W=1.41 L=9.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 7170 0 0 {name=l212 lab=tap3}
C {lab_pin.sym} 0 7230 0 0 {name=l213 lab=tap2}
C {lab_pin.sym} -20 7200 0 0 {name=l214 lab=vss}
T {2.56 k: tap2 at 1.10 V} 440 7120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 7200 0 0 {name=RS2 W=1.41 L=9.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 7170 0 0 {name=l215 lab=tap2}
C {lab_pin.sym} 400 7230 0 0 {name=l216 lab=tap1}
C {lab_pin.sym} 380 7200 0 0 {name=l217 lab=vss}
T {1.33 k: tap1 at 0.89 V} 840 7120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 7200 0 0 {name=RS1 W=1.41 L=4.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 7170 0 0 {name=l218 lab=tap1}
C {lab_pin.sym} 800 7230 0 0 {name=l219 lab=tap0}
C {lab_pin.sym} 780 7200 0 0 {name=l220 lab=vss}
T {9.95 k: tap0 at 0.79 V, the string settles a start-up kick in 150 ns} 1240 7120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 7200 0 0 {name=RS0 W=1.41 L=41.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 7170 0 0 {name=l221 lab=tap0}
C {lab_pin.sym} 1200 7230 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1180 7200 0 0 {name=l223 lab=vss}
T {0.9 pF: holds the tap against slice kicks, halved so that the string settles within 150 ns} 1640 7120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 7200 0 0 {name=CD0 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 7170 0 0 {name=l224 lab=tap0}
C {lab_pin.sym} 1600 7230 0 0 {name=l225 lab=vss}
T {0.9 pF: holds the tap against slice kicks, halved so that the string settles within 150 ns} 40 7720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7800 0 0 {name=CD1 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 7770 0 0 {name=l226 lab=tap1}
C {lab_pin.sym} 0 7830 0 0 {name=l227 lab=vss}
T {0.9 pF: holds the tap against slice kicks, halved so that the string settles within 150 ns} 440 7720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 7800 0 0 {name=CD2 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 7770 0 0 {name=l228 lab=tap2}
C {lab_pin.sym} 400 7830 0 0 {name=l229 lab=vss}
T {0.9 pF: holds the tap against slice kicks, halved so that the string settles within 150 ns} 840 7720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 7800 0 0 {name=CD3 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 7770 0 0 {name=l230 lab=tap3}
C {lab_pin.sym} 800 7830 0 0 {name=l231 lab=vss}
