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
T {W 200 L 0.3: gyrator load, ten times the mirror diode} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLOADP L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n3p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 20: cascode, holds the gm drain near 0.86 V} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCASP L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=n3p}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=n2p}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W 64 L 0.15: forward gm, short so the tank node carries less gate} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MGMP L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=n2p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W 80: follower, returns the gyrator node into the tank} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MFBP L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=n3p}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W 104 L 0.3: tank pair, its current biases the follower and sets the swing near 200 mV} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MXP L=0.3 W=104 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CC0P W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=n3p}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=g0p}
T {21 k: slice gate bias} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RB0P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l27 lab=tap0}
C {lab_pin.sym} 400 630 0 0 {name=l28 lab=g0p}
C {lab_pin.sym} 380 600 0 0 {name=l29 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MV0P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 780 600 0 0 {name=l31 lab=g0p}
C {lab_pin.sym} 820 630 0 0 {name=l32 lab=vctrl}
C {lab_pin.sym} 820 600 0 0 {name=l33 lab=vctrl}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CC1P W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l34 lab=n3p}
C {lab_pin.sym} 1200 630 0 0 {name=l35 lab=g1p}
T {21 k: slice gate bias} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RB1P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l36 lab=tap1}
C {lab_pin.sym} 1600 630 0 0 {name=l37 lab=g1p}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MV1P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 1980 600 0 0 {name=l40 lab=g1p}
C {lab_pin.sym} 2020 630 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 2020 600 0 0 {name=l42 lab=vctrl}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC2P W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l43 lab=n3p}
C {lab_pin.sym} 0 1230 0 0 {name=l44 lab=g2p}
T {21 k: slice gate bias} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RB2P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l45 lab=tap2}
C {lab_pin.sym} 400 1230 0 0 {name=l46 lab=g2p}
C {lab_pin.sym} 380 1200 0 0 {name=l47 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MV2P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 780 1200 0 0 {name=l49 lab=g2p}
C {lab_pin.sym} 820 1230 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 820 1200 0 0 {name=l51 lab=vctrl}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CC3P W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l52 lab=n3p}
C {lab_pin.sym} 1200 1230 0 0 {name=l53 lab=g3p}
T {21 k: slice gate bias} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RB3P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l54 lab=tap3}
C {lab_pin.sym} 1600 1230 0 0 {name=l55 lab=g3p}
C {lab_pin.sym} 1580 1200 0 0 {name=l56 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 2040 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MV3P L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 1980 1200 0 0 {name=l58 lab=g3p}
C {lab_pin.sym} 2020 1230 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 2020 1200 0 0 {name=l60 lab=vctrl}
T {W 200 L 0.3: gyrator load, ten times the mirror diode} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MLOADN L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 20 1830 0 0 {name=l63 lab=n3n}
C {lab_pin.sym} 20 1800 0 0 {name=l64 lab=vdd}
T {W 20: cascode, holds the gm drain near 0.86 V} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MCASN L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l65 lab=n3n}
C {lab_pin.sym} 380 1800 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 420 1830 0 0 {name=l67 lab=n2n}
C {lab_pin.sym} 420 1800 0 0 {name=l68 lab=vss}
T {W 64 L 0.15: forward gm, short so the tank node carries less gate} 840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MGMN L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l69 lab=n2n}
C {lab_pin.sym} 780 1800 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 820 1830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l72 lab=vss}
T {W 80: follower, returns the gyrator node into the tank} 1240 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MFBN L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l74 lab=n3n}
C {lab_pin.sym} 1220 1830 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1220 1800 0 0 {name=l76 lab=vss}
T {W 104 L 0.3: tank pair, its current biases the follower and sets the swing near 200 mV} 1640 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MXN L=0.3 W=104 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 1580 1800 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1620 1830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l80 lab=vss}
T {W 8: negative resistance at the gyrator node} 2040 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNRN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l81 lab=n3n}
C {lab_pin.sym} 1980 1800 0 0 {name=l82 lab=n3p}
C {lab_pin.sym} 2020 1830 0 0 {name=l83 lab=tnr}
C {lab_pin.sym} 2020 1800 0 0 {name=l84 lab=vss}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CC0N W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l85 lab=n3n}
C {lab_pin.sym} 0 2430 0 0 {name=l86 lab=g0n}
T {21 k: slice gate bias} 440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RB0N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l87 lab=tap0}
C {lab_pin.sym} 400 2430 0 0 {name=l88 lab=g0n}
C {lab_pin.sym} 380 2400 0 0 {name=l89 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MV0N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l90 lab=vctrl}
C {lab_pin.sym} 780 2400 0 0 {name=l91 lab=g0n}
C {lab_pin.sym} 820 2430 0 0 {name=l92 lab=vctrl}
C {lab_pin.sym} 820 2400 0 0 {name=l93 lab=vctrl}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 1240 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CC1N W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l94 lab=n3n}
C {lab_pin.sym} 1200 2430 0 0 {name=l95 lab=g1n}
T {21 k: slice gate bias} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=RB1N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l96 lab=tap1}
C {lab_pin.sym} 1600 2430 0 0 {name=l97 lab=g1n}
C {lab_pin.sym} 1580 2400 0 0 {name=l98 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 2040 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MV1N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 1980 2400 0 0 {name=l100 lab=g1n}
C {lab_pin.sym} 2020 2430 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} 2020 2400 0 0 {name=l102 lab=vctrl}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 40 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CC2N W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l103 lab=n3n}
C {lab_pin.sym} 0 3030 0 0 {name=l104 lab=g2n}
T {21 k: slice gate bias} 440 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=RB2N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l105 lab=tap2}
C {lab_pin.sym} 400 3030 0 0 {name=l106 lab=g2n}
C {lab_pin.sym} 380 3000 0 0 {name=l107 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 840 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=MV2N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l108 lab=vctrl}
C {lab_pin.sym} 780 3000 0 0 {name=l109 lab=g2n}
C {lab_pin.sym} 820 3030 0 0 {name=l110 lab=vctrl}
C {lab_pin.sym} 820 3000 0 0 {name=l111 lab=vctrl}
T {100 fF: couples the slice to the gyrator node, where the swing tracks the tank less} 1240 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3000 0 0 {name=CC3N W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l112 lab=n3n}
C {lab_pin.sym} 1200 3030 0 0 {name=l113 lab=g3n}
T {21 k: slice gate bias} 1640 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=RB3N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l114 lab=tap3}
C {lab_pin.sym} 1600 3030 0 0 {name=l115 lab=g3n}
C {lab_pin.sym} 1580 3000 0 0 {name=l116 lab=vss}
T {W 9 L 0.5: varactor slice, four a side give about 170 MHz/V at 1 GHz} 2040 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3000 0 0 {name=MV3N L=0.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l117 lab=vctrl}
C {lab_pin.sym} 1980 3000 0 0 {name=l118 lab=g3n}
C {lab_pin.sym} 2020 3030 0 0 {name=l119 lab=vctrl}
C {lab_pin.sym} 2020 3000 0 0 {name=l120 lab=vctrl}
T {W 8 L 0.3: negative resistance tail, twice the amp DAC current} 40 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MTNR L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l121 lab=tnr}
C {lab_pin.sym} -20 3600 0 0 {name=l122 lab=vamp}
C {lab_pin.sym} 20 3630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l124 lab=vss}
T {W 20: load mirror diode, 1:10 into the loads} 440 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=MPB L=0.3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 380 3600 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 420 3630 0 0 {name=l127 lab=pb}
C {lab_pin.sym} 420 3600 0 0 {name=l128 lab=vdd}
T {W 4 L 0.3: band current into the load mirror} 840 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MBB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 780 3600 0 0 {name=l130 lab=vband}
C {lab_pin.sym} 820 3630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l132 lab=vss}
T {W 1.5 L 0.3: amp share into the loads, holds the frequency within 2 % over amp codes 4 to 15} 1240 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=MBA L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 1180 3600 0 0 {name=l134 lab=vamp}
C {lab_pin.sym} 1220 3630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l136 lab=vss}
T {43 k: ladder foot, tap0 at 0.40 V} 1640 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3600 0 0 {name=RL0 W=0.35 L=42.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3570 0 0 {name=l137 lab=tap0}
C {lab_pin.sym} 1600 3630 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1580 3600 0 0 {name=l139 lab=vss}
T {34 k: 0.32 V between slice taps} 2040 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3600 0 0 {name=RL1 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3570 0 0 {name=l140 lab=tap1}
C {lab_pin.sym} 2000 3630 0 0 {name=l141 lab=tap0}
C {lab_pin.sym} 1980 3600 0 0 {name=l142 lab=vss}
T {34 k: 0.32 V between slice taps} 40 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4200 0 0 {name=RL2 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4170 0 0 {name=l143 lab=tap2}
C {lab_pin.sym} 0 4230 0 0 {name=l144 lab=tap1}
C {lab_pin.sym} -20 4200 0 0 {name=l145 lab=vss}
T {34 k: 0.32 V between slice taps} 440 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 4200 0 0 {name=RL3 W=0.35 L=34.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 4170 0 0 {name=l146 lab=tap3}
C {lab_pin.sym} 400 4230 0 0 {name=l147 lab=tap2}
C {lab_pin.sym} 380 4200 0 0 {name=l148 lab=vss}
T {47 k: ladder head, tap3 at 1.36 V} 840 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 4200 0 0 {name=RL4 W=0.35 L=47.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 4170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 800 4230 0 0 {name=l150 lab=tap3}
C {lab_pin.sym} 780 4200 0 0 {name=l151 lab=vss}
