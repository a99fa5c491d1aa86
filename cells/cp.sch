v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=ibias}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=icp1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=icp0}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vctrl}
T {static code inverter} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=icp0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=icp0b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {static code inverter} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=icp0b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=icp0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {passes vbn to the bit sources} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNG0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=gn0}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=icp0}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {turns the bit sources off} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNZ0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=gn0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=icp0b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {passes vbp (near 0.7 V) to the bit sources} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNH0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=gp0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=icp0}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {turns the bit sources off} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPZ0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=icp0}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=gp0}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {static code inverter} 2440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=icp1}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=icp1b}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {static code inverter} 2840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=icp1b}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=icp1}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
T {passes vbn to the bit sources} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNG1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=gn1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=icp1}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {turns the bit sources off} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNZ1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=gn1}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=icp1b}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
T {passes vbp (near 0.7 V) to the bit sources} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNH1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=gp1}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=icp1}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {turns the bit sources off} 1240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPZ1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=icp1}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=gp1}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {W 2 L 1: diode for the 10 uA from the bias cell} 1640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MND L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=ibias}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=vss}
T {W 8.2 in four fingers of the 10.25 uA unit: base 41 uA} 2040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNMB0 L=1 W=8.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=vss}
T {W 20 in four fingers of the 10.25 uA unit: base 41 uA near 0.15 V overdrive} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPMB0 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=vdd}
T {W 1.56 L 1, two of two fingers of the 3.5 uA unit: code bit 0, 14 uA. Split because the kit model of a 3.12 um device at L 1 fails its parameter check} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNM00 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=gn0}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 20800 0 0 {name=MNM00_1 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 20770 0 0 {name=l85_MNM001 lab=sn}
C {lab_pin.sym} 1980 20800 0 0 {name=l86_MNM001 lab=gn0}
C {lab_pin.sym} 2020 20830 0 0 {name=l87_MNM001 lab=vss}
C {lab_pin.sym} 2020 20800 0 0 {name=l88_MNM001 lab=vss}
T {W 6.84 in four fingers of the 3.5 uA unit: code bit 0, 14 uA} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MPM00 L=0.5 W=6.84 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=gp0}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=sp}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=vdd}
T {W 1.56 L 1, four of two fingers of the 3.5 uA unit: code bit 1, 28 uA. Split like bit 0, for the same model check} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNM10 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=gn1}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 21100 0 0 {name=MNM10_1 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 21070 0 0 {name=l117_MNM101 lab=sn}
C {lab_pin.sym} 1980 21100 0 0 {name=l118_MNM101 lab=gn1}
C {lab_pin.sym} 2020 21130 0 0 {name=l119_MNM101 lab=vss}
C {lab_pin.sym} 2020 21100 0 0 {name=l120_MNM101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 21300 0 0 {name=MNM10_2 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 21270 0 0 {name=l117_MNM102 lab=sn}
C {lab_pin.sym} 1980 21300 0 0 {name=l118_MNM102 lab=gn1}
C {lab_pin.sym} 2020 21330 0 0 {name=l119_MNM102 lab=vss}
C {lab_pin.sym} 2020 21300 0 0 {name=l120_MNM102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 21500 0 0 {name=MNM10_3 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 21470 0 0 {name=l117_MNM103 lab=sn}
C {lab_pin.sym} 1980 21500 0 0 {name=l118_MNM103 lab=gn1}
C {lab_pin.sym} 2020 21530 0 0 {name=l119_MNM103 lab=vss}
C {lab_pin.sym} 2020 21500 0 0 {name=l120_MNM103 lab=vss}
T {W 13.68 in eight fingers of the 3.5 uA unit: code bit 1, 28 uA} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPM10 L=0.5 W=13.68 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=gp1}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=sp}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=vdd}
T {W 2.05 L 1: 10.25 uA unit, base 41 uA in four} 2040 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNRB0 L=1 W=2.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l181 lab=snr}
C {lab_pin.sym} 1980 1500 0 0 {name=l182 lab=ibias}
C {lab_pin.sym} 2020 1530 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l184 lab=vss}
T {W 5: 10.25 uA unit near 0.15 V overdrive} 2440 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPRB0 L=0.5 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l186 lab=vbp}
C {lab_pin.sym} 2420 1530 0 0 {name=l187 lab=spr}
C {lab_pin.sym} 2420 1500 0 0 {name=l188 lab=vdd}
T {W 0.78 L 1: 3.5 uA unit of the code} 2840 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MNR00 L=1 W=0.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l189 lab=snr}
C {lab_pin.sym} 2780 1500 0 0 {name=l190 lab=gn0}
C {lab_pin.sym} 2820 1530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2820 1500 0 0 {name=l192 lab=vss}
T {W 1.71: 3.5 uA unit of the code} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPR00 L=0.5 W=1.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=gp0}
C {lab_pin.sym} 20 1830 0 0 {name=l195 lab=spr}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=vdd}
T {W 1.56 L 1 in two fingers: replica of code bit 1 at a quarter} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNR10 L=1 W=1.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l197 lab=snr}
C {lab_pin.sym} 380 1800 0 0 {name=l198 lab=gn1}
C {lab_pin.sym} 420 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l200 lab=vss}
T {W 3.42 in two fingers: replica of code bit 1 at a quarter} 840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPR10 L=0.5 W=3.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l202 lab=gp1}
C {lab_pin.sym} 820 1830 0 0 {name=l203 lab=spr}
C {lab_pin.sym} 820 1800 0 0 {name=l204 lab=vdd}
T {W 2: 20 mV at 83 uA, small injection} 2040 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNDN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l213 lab=vctrl}
C {lab_pin.sym} 1980 1800 0 0 {name=l214 lab=dn}
C {lab_pin.sym} 2020 1830 0 0 {name=l215 lab=sn}
C {lab_pin.sym} 2020 1800 0 0 {name=l216 lab=vss}
T {same as the dn switch} 2440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MNDD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l217 lab=vdump}
C {lab_pin.sym} 2380 1800 0 0 {name=l218 lab=dnb}
C {lab_pin.sym} 2420 1830 0 0 {name=l219 lab=sn}
C {lab_pin.sym} 2420 1800 0 0 {name=l220 lab=vss}
T {W 4: 30 mV at 83 uA, small injection} 2840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=MPUP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l221 lab=sp}
C {lab_pin.sym} 2780 1800 0 0 {name=l222 lab=upb}
C {lab_pin.sym} 2820 1830 0 0 {name=l223 lab=vctrl}
C {lab_pin.sym} 2820 1800 0 0 {name=l224 lab=vdd}
T {same as the up switch} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPUD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l225 lab=sp}
C {lab_pin.sym} -20 2100 0 0 {name=l226 lab=up}
C {lab_pin.sym} 20 2130 0 0 {name=l227 lab=vdump}
C {lab_pin.sym} 20 2100 0 0 {name=l228 lab=vdd}
T {quarter of the dn switch, always on} 440 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MNRS L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l229 lab=vrep}
C {lab_pin.sym} 380 2100 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 420 2130 0 0 {name=l231 lab=snr}
C {lab_pin.sym} 420 2100 0 0 {name=l232 lab=vss}
T {quarter of the up switch, always on} 840 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MPRS L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l233 lab=spr}
C {lab_pin.sym} 780 2100 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 820 2130 0 0 {name=l235 lab=vrep}
C {lab_pin.sym} 820 2100 0 0 {name=l236 lab=vdd}
T {W 1 L 1: 5 uA for the pmos tail bias} 1240 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MNTB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l237 lab=vbt}
C {lab_pin.sym} 1180 2100 0 0 {name=l238 lab=ibias}
C {lab_pin.sym} 1220 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l240 lab=vss}
T {diode for the pmos tails} 1640 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=MPTB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1580 2100 0 0 {name=l242 lab=vbt}
C {lab_pin.sym} 1620 2130 0 0 {name=l243 lab=vbt}
C {lab_pin.sym} 1620 2100 0 0 {name=l244 lab=vdd}
T {W 1 L 1: 5 uA nmos tail} 2040 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MNAT L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l245 lab=A_tn}
C {lab_pin.sym} 1980 2100 0 0 {name=l246 lab=ibias}
C {lab_pin.sym} 2020 2130 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l248 lab=vss}
T {W 4: nmos pair, works above 0.7 V} 2440 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=MNA1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l249 lab=A_a1}
C {lab_pin.sym} 2380 2100 0 0 {name=l250 lab=vrep}
C {lab_pin.sym} 2420 2130 0 0 {name=l251 lab=A_tn}
C {lab_pin.sym} 2420 2100 0 0 {name=l252 lab=vss}
T {W 4: nmos pair} 2840 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2100 0 0 {name=MNA2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 0 {name=l253 lab=A_a2}
C {lab_pin.sym} 2780 2100 0 0 {name=l254 lab=vctrl}
C {lab_pin.sym} 2820 2130 0 0 {name=l255 lab=A_tn}
C {lab_pin.sym} 2820 2100 0 0 {name=l256 lab=vss}
T {short pfet load keeps the nmos pair saturated} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPA3 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l258 lab=A_a1}
C {lab_pin.sym} 20 2430 0 0 {name=l259 lab=A_a1}
C {lab_pin.sym} 20 2400 0 0 {name=l260 lab=vdd}
T {short pfet load} 440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MPA4 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l262 lab=A_a2}
C {lab_pin.sym} 420 2430 0 0 {name=l263 lab=A_a2}
C {lab_pin.sym} 420 2400 0 0 {name=l264 lab=vdd}
T {W 2 L 1: 5 uA pmos tail} 840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPAT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l266 lab=vbt}
C {lab_pin.sym} 820 2430 0 0 {name=l267 lab=A_tp}
C {lab_pin.sym} 820 2400 0 0 {name=l268 lab=vdd}
T {W 8: pmos pair, works below 0.9 V} 1240 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MPA1 L=0.18 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l269 lab=A_tp}
C {lab_pin.sym} 1180 2400 0 0 {name=l270 lab=vrep}
C {lab_pin.sym} 1220 2430 0 0 {name=l271 lab=A_b1}
C {lab_pin.sym} 1220 2400 0 0 {name=l272 lab=vdd}
T {W 8: pmos pair} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MPA2 L=0.18 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l273 lab=A_tp}
C {lab_pin.sym} 1580 2400 0 0 {name=l274 lab=vctrl}
C {lab_pin.sym} 1620 2430 0 0 {name=l275 lab=A_b2}
C {lab_pin.sym} 1620 2400 0 0 {name=l276 lab=vdd}
T {nmos load} 2040 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MNA3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l277 lab=A_b1}
C {lab_pin.sym} 1980 2400 0 0 {name=l278 lab=A_b1}
C {lab_pin.sym} 2020 2430 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l280 lab=vss}
T {nmos load} 2440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MNA4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l281 lab=A_b2}
C {lab_pin.sym} 2380 2400 0 0 {name=l282 lab=A_b2}
C {lab_pin.sym} 2420 2430 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2420 2400 0 0 {name=l284 lab=vss}
T {copy of the a2 current} 2840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=MPA5 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 2780 2400 0 0 {name=l286 lab=A_a2}
C {lab_pin.sym} 2820 2430 0 0 {name=l287 lab=A_c1}
C {lab_pin.sym} 2820 2400 0 0 {name=l288 lab=vdd}
T {diode for the a2 copy} 40 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MNA5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l289 lab=A_c1}
C {lab_pin.sym} -20 2700 0 0 {name=l290 lab=A_c1}
C {lab_pin.sym} 20 2730 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l292 lab=vss}
T {copy of the b2 current} 440 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MNA6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l293 lab=A_c2}
C {lab_pin.sym} 380 2700 0 0 {name=l294 lab=A_b2}
C {lab_pin.sym} 420 2730 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l296 lab=vss}
T {diode for the b2 copy} 840 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MPA6 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 780 2700 0 0 {name=l298 lab=A_c2}
C {lab_pin.sym} 820 2730 0 0 {name=l299 lab=A_c2}
C {lab_pin.sym} 820 2700 0 0 {name=l300 lab=vdd}
T {output, a1 current} 1240 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MPA7 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l302 lab=A_a1}
C {lab_pin.sym} 1220 2730 0 0 {name=l303 lab=vbp}
C {lab_pin.sym} 1220 2700 0 0 {name=l304 lab=vdd}
T {output, b2 current} 1640 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=MPA8 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1580 2700 0 0 {name=l306 lab=A_c2}
C {lab_pin.sym} 1620 2730 0 0 {name=l307 lab=vbp}
C {lab_pin.sym} 1620 2700 0 0 {name=l308 lab=vdd}
T {output, a2 current} 2040 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=MNA7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l309 lab=vbp}
C {lab_pin.sym} 1980 2700 0 0 {name=l310 lab=A_c1}
C {lab_pin.sym} 2020 2730 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2020 2700 0 0 {name=l312 lab=vss}
T {output, b1 current} 2440 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2700 0 0 {name=MNA8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 0 {name=l313 lab=vbp}
C {lab_pin.sym} 2380 2700 0 0 {name=l314 lab=A_b1}
C {lab_pin.sym} 2420 2730 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 2420 2700 0 0 {name=l316 lab=vss}
T {W 1 L 1: 5 uA nmos tail} 2840 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=MNBT L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 0 {name=l317 lab=B_tn}
C {lab_pin.sym} 2780 2700 0 0 {name=l318 lab=ibias}
C {lab_pin.sym} 2820 2730 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2820 2700 0 0 {name=l320 lab=vss}
T {W 4: nmos pair, works above 0.7 V} 40 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNB1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l321 lab=B_a1}
C {lab_pin.sym} -20 3000 0 0 {name=l322 lab=vctrl}
C {lab_pin.sym} 20 3030 0 0 {name=l323 lab=B_tn}
C {lab_pin.sym} 20 3000 0 0 {name=l324 lab=vss}
T {W 4: nmos pair} 440 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MNB2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l325 lab=B_a2}
C {lab_pin.sym} 380 3000 0 0 {name=l326 lab=vdump}
C {lab_pin.sym} 420 3030 0 0 {name=l327 lab=B_tn}
C {lab_pin.sym} 420 3000 0 0 {name=l328 lab=vss}
T {short pfet load keeps the nmos pair saturated} 840 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=MPB3 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 780 3000 0 0 {name=l330 lab=B_a1}
C {lab_pin.sym} 820 3030 0 0 {name=l331 lab=B_a1}
C {lab_pin.sym} 820 3000 0 0 {name=l332 lab=vdd}
T {short pfet load} 1240 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MPB4 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l334 lab=B_a2}
C {lab_pin.sym} 1220 3030 0 0 {name=l335 lab=B_a2}
C {lab_pin.sym} 1220 3000 0 0 {name=l336 lab=vdd}
T {W 2 L 1: 5 uA pmos tail} 1640 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=MPBT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1580 3000 0 0 {name=l338 lab=vbt}
C {lab_pin.sym} 1620 3030 0 0 {name=l339 lab=B_tp}
C {lab_pin.sym} 1620 3000 0 0 {name=l340 lab=vdd}
T {W 8: pmos pair, works below 0.9 V} 2040 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3000 0 0 {name=MPB1 L=0.18 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l341 lab=B_tp}
C {lab_pin.sym} 1980 3000 0 0 {name=l342 lab=vctrl}
C {lab_pin.sym} 2020 3030 0 0 {name=l343 lab=B_b1}
C {lab_pin.sym} 2020 3000 0 0 {name=l344 lab=vdd}
T {W 8: pmos pair} 2440 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3000 0 0 {name=MPB2 L=0.18 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 0 {name=l345 lab=B_tp}
C {lab_pin.sym} 2380 3000 0 0 {name=l346 lab=vdump}
C {lab_pin.sym} 2420 3030 0 0 {name=l347 lab=B_b2}
C {lab_pin.sym} 2420 3000 0 0 {name=l348 lab=vdd}
T {nmos load} 2840 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3000 0 0 {name=MNB3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 0 {name=l349 lab=B_b1}
C {lab_pin.sym} 2780 3000 0 0 {name=l350 lab=B_b1}
C {lab_pin.sym} 2820 3030 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2820 3000 0 0 {name=l352 lab=vss}
T {nmos load} 40 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MNB4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l353 lab=B_b2}
C {lab_pin.sym} -20 3300 0 0 {name=l354 lab=B_b2}
C {lab_pin.sym} 20 3330 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l356 lab=vss}
T {copy of the a2 current} 440 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=MPB5 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3270 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 380 3300 0 0 {name=l358 lab=B_a2}
C {lab_pin.sym} 420 3330 0 0 {name=l359 lab=B_c1}
C {lab_pin.sym} 420 3300 0 0 {name=l360 lab=vdd}
T {diode for the a2 copy} 840 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=MNB5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3270 0 0 {name=l361 lab=B_c1}
C {lab_pin.sym} 780 3300 0 0 {name=l362 lab=B_c1}
C {lab_pin.sym} 820 3330 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 820 3300 0 0 {name=l364 lab=vss}
T {copy of the b2 current} 1240 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=MNB6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l365 lab=B_c2}
C {lab_pin.sym} 1180 3300 0 0 {name=l366 lab=B_b2}
C {lab_pin.sym} 1220 3330 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l368 lab=vss}
T {diode for the b2 copy} 1640 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3300 0 0 {name=MPB6 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1580 3300 0 0 {name=l370 lab=B_c2}
C {lab_pin.sym} 1620 3330 0 0 {name=l371 lab=B_c2}
C {lab_pin.sym} 1620 3300 0 0 {name=l372 lab=vdd}
T {output, a1 current} 2040 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3300 0 0 {name=MPB7 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 1980 3300 0 0 {name=l374 lab=B_a1}
C {lab_pin.sym} 2020 3330 0 0 {name=l375 lab=vdump}
C {lab_pin.sym} 2020 3300 0 0 {name=l376 lab=vdd}
T {output, b2 current} 2440 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3300 0 0 {name=MPB8 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3270 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 2380 3300 0 0 {name=l378 lab=B_c2}
C {lab_pin.sym} 2420 3330 0 0 {name=l379 lab=vdump}
C {lab_pin.sym} 2420 3300 0 0 {name=l380 lab=vdd}
T {output, a2 current} 2840 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3300 0 0 {name=MNB7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3270 0 0 {name=l381 lab=vdump}
C {lab_pin.sym} 2780 3300 0 0 {name=l382 lab=B_c1}
C {lab_pin.sym} 2820 3330 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 2820 3300 0 0 {name=l384 lab=vss}
T {output, b1 current} 40 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MNB8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l385 lab=vdump}
C {lab_pin.sym} -20 3600 0 0 {name=l386 lab=B_b1}
C {lab_pin.sym} 20 3630 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l388 lab=vss}
T {10 x 10: Miller cap across the replica pfet} 440 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3600 0 0 {name=CC W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3570 0 0 {name=l389 lab=vbp}
C {lab_pin.sym} 400 3630 0 0 {name=l390 lab=ncz}
T {cancels the right-half-plane zero} 840 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3600 0 0 {name=RZ W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 3570 0 0 {name=l391 lab=ncz}
C {lab_pin.sym} 800 3630 0 0 {name=l392 lab=vrep}
C {lab_pin.sym} 780 3600 0 0 {name=l393 lab=vss}
T {20 x 20: holds the dump node during steering} 1240 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3600 0 0 {name=CD W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l394 lab=vdump}
C {lab_pin.sym} 1200 3630 0 0 {name=l395 lab=vss}
T {wire load estimate} 1640 3520 0 0 0.2 0.2 {}
C {capa.sym} 1600 3600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 3570 0 0 {name=l396 lab=vctrl}
C {lab_pin.sym} 1600 3630 0 0 {name=l397 lab=vss}
