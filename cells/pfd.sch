v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=div}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en}
C {opin.sym} -400 -500 0 0 {name=p6 lab=up}
C {opin.sym} -400 -480 0 0 {name=p7 lab=upb}
C {opin.sym} -400 -460 0 0 {name=p8 lab=dn}
C {opin.sym} -400 -440 0 0 {name=p9 lab=dnb}
T {W 1: precharge of x, off in reset} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPu1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=u_m}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 1: precharge of x while the clock is low} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPu2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=u_m}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=xu}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {W 1.5: reset pulls x low} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNu1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=xu}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W 3: sets y high in reset, sets the reset pulse width} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPu3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=yu}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {W 2: evaluates y on the clock edge} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNu2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=yu}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=xu}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=u_k}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {W 2: clocked foot of y} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNu3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=u_k}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {W 1/2: q for the reset gate and the b output} 2440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPuq L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=yu}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=qu}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {W 1/2: q for the reset gate and the b output} 2840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNuq L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=qu}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=yu}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
T {W 1/2: drives a pump switch gate} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPub L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=qu}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=upb}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {W 1/2: drives a pump switch gate} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNub L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=qu}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
T {L 0.3: always-on pass gate, lines the output edge up with the b output} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNut L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=yu_t}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=yu}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {L 0.3: always-on pass gate, lines the output edge up with the b output} 1240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPut L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=yu}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=yu_t}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {W 1/2: drives a pump switch gate} 1640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPuo L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=yu_t}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=up}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=vdd}
T {W 1/2: drives a pump switch gate} 2040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNuo L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=up}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=yu_t}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=vss}
T {W 1: precharge of x, off in reset} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPd1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=d_m}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=vdd}
T {W 1: precharge of x while the clock is low} 2840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPd2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=d_m}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=div}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=xd}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=vdd}
T {W 1.5: reset pulls x low} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNd1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=xd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {W 3: sets y high in reset, sets the reset pulse width} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPd3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=xd}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=yd}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {W 2: evaluates y on the clock edge} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNd2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=yd}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=xd}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=d_k}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=vss}
T {W 2: clocked foot of y} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNd3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=d_k}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=div}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vss}
T {W 1/2: q for the reset gate and the b output} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPdq L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=yd}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=qd}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=vdd}
T {W 1/2: q for the reset gate and the b output} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNdq L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=qd}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=yd}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=vss}
T {W 1/2: drives a pump switch gate} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MPdb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=qd}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=dnb}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=vdd}
T {W 1/2: drives a pump switch gate} 2840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNdb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=dnb}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=qd}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=vss}
T {L 0.3: always-on pass gate, lines the output edge up with the b output} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNdt L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=yd_t}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=yd}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {L 0.3: always-on pass gate, lines the output edge up with the b output} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPdt L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=yd}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=yd_t}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=vdd}
T {W 1/2: drives a pump switch gate} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPdo L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=yd_t}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=vdd}
T {W 1/2: drives a pump switch gate} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNdo L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=yd_t}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=vss}
T {nmos W 1.5: both outputs high, part of the reset pulse} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPraa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=qu}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=both_b}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=vdd}
T {nmos W 1.5: both outputs high, part of the reset pulse} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPrab L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=qd}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=both_b}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=vdd}
T {nmos W 1.5: both outputs high, part of the reset pulse} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MNraa L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=both_b}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=qu}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=ra_mid}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=vss}
T {nmos W 1.5: both outputs high, part of the reset pulse} 2840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MNrab L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l125 lab=ra_mid}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=qd}
C {lab_pin.sym} 2820 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2820 900 0 0 {name=l128 lab=vss}
T {nmos W 1.5: reset from both high or from en low} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPrba L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=both_b}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vdd}
T {nmos W 1.5: reset from both high or from en low} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPrbb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=en}
C {lab_pin.sym} 420 1230 0 0 {name=l135 lab=rst}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=vdd}
T {nmos W 1.5: reset from both high or from en low} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNrba L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=both_b}
C {lab_pin.sym} 820 1230 0 0 {name=l139 lab=rb_mid}
C {lab_pin.sym} 820 1200 0 0 {name=l140 lab=vss}
T {nmos W 1.5: reset from both high or from en low} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNrbb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=rb_mid}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=en}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=vss}
T {wire load estimate} 1640 1120 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1170 0 0 {name=l145 lab=up}
C {lab_pin.sym} 1600 1230 0 0 {name=l146 lab=vss}
T {wire load estimate} 2040 1120 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1170 0 0 {name=l147 lab=upb}
C {lab_pin.sym} 2000 1230 0 0 {name=l148 lab=vss}
T {wire load estimate} 2440 1120 0 0 0.2 0.2 {}
C {capa.sym} 2400 1200 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1170 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 2400 1230 0 0 {name=l150 lab=vss}
T {wire load estimate} 2840 1120 0 0 0.2 0.2 {}
C {capa.sym} 2800 1200 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 1170 0 0 {name=l151 lab=dnb}
C {lab_pin.sym} 2800 1230 0 0 {name=l152 lab=vss}
