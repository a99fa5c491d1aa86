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
T {W 200 L 0.3: gyrator load, 0.4 mA in 0.38 V at band 6} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLOADP L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n3p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 20: cascode, holds the gm drain at 0.9 V} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCASP L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=n3p}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=n2p}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W 96 L 0.3: forward gm, wide so the tank sits at 0.7 V} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MGMP L=0.3 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=n2p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W 80: follower, return gm into the tank, 0.15 mA} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MFBP L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=n3p}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W 44 L 0.3: tank pair, same Vgs as the gm device, cancels the follower loss} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MXP L=0.3 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {W 8: negative resistance at the gyrator node} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNRP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=n3p}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=n3n}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=tnr}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {100 fF: gyrator integrating capacitor} 2440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CGP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=n3p}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=vss}
T {400 fF: slice coupling, twice the slice gate} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC0P W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=g0p}
T {21 k: slice gate bias} 140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RB0P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 0 {name=l29 lab=tap0}
C {lab_pin.sym} 100 630 0 0 {name=l30 lab=g0p}
C {lab_pin.sym} 80 600 0 0 {name=l31 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 290 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MV0P L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l32 lab=vctrl}
C {lab_pin.sym} 230 600 0 0 {name=l33 lab=g0p}
C {lab_pin.sym} 270 630 0 0 {name=l34 lab=vctrl}
C {lab_pin.sym} 270 600 0 0 {name=l35 lab=vctrl}
T {400 fF: slice coupling, twice the slice gate} 440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CC1P W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 400 430 0 0 {name=l37 lab=g1p}
T {21 k: slice gate bias} 540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 600 0 0 {name=RB1P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l38 lab=tap1}
C {lab_pin.sym} 500 630 0 0 {name=l39 lab=g1p}
C {lab_pin.sym} 480 600 0 0 {name=l40 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 690 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 600 0 0 {name=MV1P L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 570 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 630 600 0 0 {name=l42 lab=g1p}
C {lab_pin.sym} 670 630 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 670 600 0 0 {name=l44 lab=vctrl}
T {400 fF: slice coupling, twice the slice gate} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CC2P W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 800 430 0 0 {name=l46 lab=g2p}
T {21 k: slice gate bias} 940 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RB2P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l47 lab=tap2}
C {lab_pin.sym} 900 630 0 0 {name=l48 lab=g2p}
C {lab_pin.sym} 880 600 0 0 {name=l49 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 1090 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 600 0 0 {name=MV2P L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 570 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 1030 600 0 0 {name=l51 lab=g2p}
C {lab_pin.sym} 1070 630 0 0 {name=l52 lab=vctrl}
C {lab_pin.sym} 1070 600 0 0 {name=l53 lab=vctrl}
T {400 fF: slice coupling, twice the slice gate} 1240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CC3P W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1200 430 0 0 {name=l55 lab=g3p}
T {21 k: slice gate bias} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 600 0 0 {name=RB3P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 570 0 0 {name=l56 lab=tap3}
C {lab_pin.sym} 1300 630 0 0 {name=l57 lab=g3p}
C {lab_pin.sym} 1280 600 0 0 {name=l58 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 1490 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 600 0 0 {name=MV3P L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 570 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 1430 600 0 0 {name=l60 lab=g3p}
C {lab_pin.sym} 1470 630 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} 1470 600 0 0 {name=l62 lab=vctrl}
T {W 200 L 0.3: gyrator load, 0.4 mA in 0.38 V at band 6} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MLOADN L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 20 1030 0 0 {name=l65 lab=n3n}
C {lab_pin.sym} 20 1000 0 0 {name=l66 lab=vdd}
T {W 20: cascode, holds the gm drain at 0.9 V} 440 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MCASN L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l67 lab=n3n}
C {lab_pin.sym} 380 1000 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 420 1030 0 0 {name=l69 lab=n2n}
C {lab_pin.sym} 420 1000 0 0 {name=l70 lab=vss}
T {W 96 L 0.3: forward gm, wide so the tank sits at 0.7 V} 840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MGMN L=0.3 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l71 lab=n2n}
C {lab_pin.sym} 780 1000 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 820 1030 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l74 lab=vss}
T {W 80: follower, return gm into the tank, 0.15 mA} 1240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MFBN L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l76 lab=n3n}
C {lab_pin.sym} 1220 1030 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 1220 1000 0 0 {name=l78 lab=vss}
T {W 44 L 0.3: tank pair, same Vgs as the gm device, cancels the follower loss} 1640 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MXN L=0.3 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1580 1000 0 0 {name=l80 lab=outp}
C {lab_pin.sym} 1620 1030 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l82 lab=vss}
T {W 8: negative resistance at the gyrator node} 2040 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNRN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l83 lab=n3n}
C {lab_pin.sym} 1980 1000 0 0 {name=l84 lab=n3p}
C {lab_pin.sym} 2020 1030 0 0 {name=l85 lab=tnr}
C {lab_pin.sym} 2020 1000 0 0 {name=l86 lab=vss}
T {100 fF: gyrator integrating capacitor} 2440 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=CGN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l87 lab=n3n}
C {lab_pin.sym} 2400 1030 0 0 {name=l88 lab=vss}
T {400 fF: slice coupling, twice the slice gate} 40 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CC0N W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 0 1430 0 0 {name=l90 lab=g0n}
T {21 k: slice gate bias} 140 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1600 0 0 {name=RB0N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1570 0 0 {name=l91 lab=tap0}
C {lab_pin.sym} 100 1630 0 0 {name=l92 lab=g0n}
C {lab_pin.sym} 80 1600 0 0 {name=l93 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 290 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1600 0 0 {name=MV0N L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1570 0 0 {name=l94 lab=vctrl}
C {lab_pin.sym} 230 1600 0 0 {name=l95 lab=g0n}
C {lab_pin.sym} 270 1630 0 0 {name=l96 lab=vctrl}
C {lab_pin.sym} 270 1600 0 0 {name=l97 lab=vctrl}
T {400 fF: slice coupling, twice the slice gate} 440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=CC1N W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 400 1430 0 0 {name=l99 lab=g1n}
T {21 k: slice gate bias} 540 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1600 0 0 {name=RB1N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1570 0 0 {name=l100 lab=tap1}
C {lab_pin.sym} 500 1630 0 0 {name=l101 lab=g1n}
C {lab_pin.sym} 480 1600 0 0 {name=l102 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 690 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1600 0 0 {name=MV1N L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1570 0 0 {name=l103 lab=vctrl}
C {lab_pin.sym} 630 1600 0 0 {name=l104 lab=g1n}
C {lab_pin.sym} 670 1630 0 0 {name=l105 lab=vctrl}
C {lab_pin.sym} 670 1600 0 0 {name=l106 lab=vctrl}
T {400 fF: slice coupling, twice the slice gate} 840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=CC2N W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 800 1430 0 0 {name=l108 lab=g2n}
T {21 k: slice gate bias} 940 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1600 0 0 {name=RB2N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1570 0 0 {name=l109 lab=tap2}
C {lab_pin.sym} 900 1630 0 0 {name=l110 lab=g2n}
C {lab_pin.sym} 880 1600 0 0 {name=l111 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 1090 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1600 0 0 {name=MV2N L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1570 0 0 {name=l112 lab=vctrl}
C {lab_pin.sym} 1030 1600 0 0 {name=l113 lab=g2n}
C {lab_pin.sym} 1070 1630 0 0 {name=l114 lab=vctrl}
C {lab_pin.sym} 1070 1600 0 0 {name=l115 lab=vctrl}
T {400 fF: slice coupling, twice the slice gate} 1240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CC3N W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l116 lab=outn}
C {lab_pin.sym} 1200 1430 0 0 {name=l117 lab=g3n}
T {21 k: slice gate bias} 1340 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1600 0 0 {name=RB3N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l118 lab=tap3}
C {lab_pin.sym} 1300 1630 0 0 {name=l119 lab=g3n}
C {lab_pin.sym} 1280 1600 0 0 {name=l120 lab=vss}
T {W 40 L 0.5: varactor slice, four a side give 95 MHz/V} 1490 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 1600 0 0 {name=MV3N L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1570 0 0 {name=l121 lab=vctrl}
C {lab_pin.sym} 1430 1600 0 0 {name=l122 lab=g3n}
C {lab_pin.sym} 1470 1630 0 0 {name=l123 lab=vctrl}
C {lab_pin.sym} 1470 1600 0 0 {name=l124 lab=vctrl}
T {W 8 L 0.3: negative resistance tail, twice the amp DAC current} 40 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MTNR L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l125 lab=tnr}
C {lab_pin.sym} -20 2000 0 0 {name=l126 lab=vamp}
C {lab_pin.sym} 20 2030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l128 lab=vss}
T {W 20: load mirror diode, 1:10 into the loads} 440 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MPB L=0.3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 2000 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 420 2030 0 0 {name=l131 lab=pb}
C {lab_pin.sym} 420 2000 0 0 {name=l132 lab=vdd}
T {W 4 L 0.3: band current into the load mirror} 840 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MBB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 780 2000 0 0 {name=l134 lab=vband}
C {lab_pin.sym} 820 2030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l136 lab=vss}
T {W 2 L 0.3: adds the tail share to the loads} 1240 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MBA L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l137 lab=pb}
C {lab_pin.sym} 1180 2000 0 0 {name=l138 lab=vamp}
C {lab_pin.sym} 1220 2030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l140 lab=vss}
T {75 k: ladder foot, tap0 at 0.7 V} 1640 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2000 0 0 {name=RL0 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l141 lab=tap0}
C {lab_pin.sym} 1600 2030 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l143 lab=vss}
T {27 k: 0.25 V between slice taps} 1840 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2000 0 0 {name=RL1 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l144 lab=tap1}
C {lab_pin.sym} 1800 2030 0 0 {name=l145 lab=tap0}
C {lab_pin.sym} 1780 2000 0 0 {name=l146 lab=vss}
T {27 k: 0.25 V between slice taps} 2040 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2000 0 0 {name=RL2 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l147 lab=tap2}
C {lab_pin.sym} 2000 2030 0 0 {name=l148 lab=tap1}
C {lab_pin.sym} 1980 2000 0 0 {name=l149 lab=vss}
T {27 k: 0.25 V between slice taps} 2240 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2000 0 0 {name=RL3 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1970 0 0 {name=l150 lab=tap3}
C {lab_pin.sym} 2200 2030 0 0 {name=l151 lab=tap2}
C {lab_pin.sym} 2180 2000 0 0 {name=l152 lab=vss}
T {37 k: ladder head, tap3 at 1.45 V} 2440 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2000 0 0 {name=RL4 W=0.35 L=37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2400 2030 0 0 {name=l154 lab=tap3}
C {lab_pin.sym} 2380 2000 0 0 {name=l155 lab=vss}
