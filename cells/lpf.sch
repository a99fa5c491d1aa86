v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vmid}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=preset}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=presetb}
T {W 1 L 91: 30 kOhm, same width as the bias resistor} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=91 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nc1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1a W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=nc1}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1b W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l6 lab=nc1}
C {lab_pin.sym} 800 30 0 0 {name=l7 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1c W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l8 lab=nc1}
C {lab_pin.sym} 1200 30 0 0 {name=l9 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1d W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l10 lab=nc1}
C {lab_pin.sym} 1600 30 0 0 {name=l11 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1e W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l12 lab=nc1}
C {lab_pin.sym} 2000 30 0 0 {name=l13 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 2440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1f W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l14 lab=nc1}
C {lab_pin.sym} 2400 30 0 0 {name=l15 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 2840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1g W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l16 lab=nc1}
C {lab_pin.sym} 2800 30 0 0 {name=l17 lab=vss}
T {one of eight 1.70 pF plates, 13.6 pF in all} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1h W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=nc1}
C {lab_pin.sym} 0 330 0 0 {name=l19 lab=vss}
T {18.56 x 18.56: 0.70 pF} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2 W=18.56 L=18.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} 400 330 0 0 {name=l21 lab=vss}
T {W 4: about 1 kOhm at vmid} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 780 300 0 0 {name=l23 lab=preset}
C {lab_pin.sym} 820 330 0 0 {name=l24 lab=vmid}
C {lab_pin.sym} 820 300 0 0 {name=l25 lab=vss}
T {W 4: keeps Ron low above vmid} 1240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l26 lab=vmid}
C {lab_pin.sym} 1180 300 0 0 {name=l27 lab=presetb}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 1220 300 0 0 {name=l29 lab=nwell}
T {W 8: about 1 kOhm, C1 carries most of the preset charge} 1640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNB L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l30 lab=nc1}
C {lab_pin.sym} 1580 300 0 0 {name=l31 lab=preset}
C {lab_pin.sym} 1620 330 0 0 {name=l32 lab=vmid}
C {lab_pin.sym} 1620 300 0 0 {name=l33 lab=vss}
T {W 8: keeps Ron low above vmid} 2040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPB L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l34 lab=vmid}
C {lab_pin.sym} 1980 300 0 0 {name=l35 lab=presetb}
C {lab_pin.sym} 2020 330 0 0 {name=l36 lab=nc1}
C {lab_pin.sym} 2020 300 0 0 {name=l37 lab=nwell}
T {well to preset while it is high} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPW1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l38 lab=preset}
C {lab_pin.sym} 2380 300 0 0 {name=l39 lab=presetb}
C {lab_pin.sym} 2420 330 0 0 {name=l40 lab=nwell}
C {lab_pin.sym} 2420 300 0 0 {name=l41 lab=nwell}
T {well to presetb while it is high} 2840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPW2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l42 lab=presetb}
C {lab_pin.sym} 2780 300 0 0 {name=l43 lab=preset}
C {lab_pin.sym} 2820 330 0 0 {name=l44 lab=nwell}
C {lab_pin.sym} 2820 300 0 0 {name=l45 lab=nwell}
