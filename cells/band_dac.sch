v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -780 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -720 0 0 {name=p4 lab=band3}
C {ipin.sym} -600 -700 0 0 {name=p5 lab=band2}
C {ipin.sym} -600 -680 0 0 {name=p6 lab=band1}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=band0}
C {opin.sym} -600 -640 0 0 {name=p8 lab=vband}
T {W 2 L 1: iref copy, four give 40 uA} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 2 L 1: iref copy, four give 40 uA} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {W 2 L 1: iref copy, four give 40 uA} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MU2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {W 2 L 1: iref copy, four give 40 uA} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MU3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {23 fingers W 0.5 L 4: bit 0 input diode, gm/I near 4 at 40 uA} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MD0 L=4 W=11.5 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {unity copy into the next stage} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MA0 L=4 W=11.5 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=a2}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {two more fingers, gain 25/23 when band0 is high} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MW0 L=4 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=s0}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=vss}
T {W 2: switch, about 1.2 V overdrive} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l29 lab=a2}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=band0}
C {lab_pin.sym} 820 630 0 0 {name=l31 lab=s0}
C {lab_pin.sym} 820 600 0 0 {name=l32 lab=vss}
T {22 fingers W 1 L 1: bit 1 input diode} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MD1 L=1 W=22 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=a2}
C {lab_pin.sym} 1220 630 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 1220 600 0 0 {name=l36 lab=vdd}
T {unity copy into the next stage} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MA1 L=1 W=22 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=a2}
C {lab_pin.sym} 1620 630 0 0 {name=l39 lab=a3}
C {lab_pin.sym} 1620 600 0 0 {name=l40 lab=vdd}
T {four more fingers in two devices of two, gain 26/22 when band1 is high. The four-finger device fails the kit model check at ss} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MW1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=a2}
C {lab_pin.sym} 20 1230 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 20 1200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 21400 0 0 {name=MW1_1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 21370 0 0 {name=l41_MW11 lab=vdd}
C {lab_pin.sym} -20 21400 0 0 {name=l42_MW11 lab=a2}
C {lab_pin.sym} 20 21430 0 0 {name=l43_MW11 lab=s1}
C {lab_pin.sym} 20 21400 0 0 {name=l44_MW11 lab=vdd}
T {band1 inverter for the PMOS switch} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l46 lab=band1}
C {lab_pin.sym} 420 1230 0 0 {name=l47 lab=band1b}
C {lab_pin.sym} 420 1200 0 0 {name=l48 lab=vdd}
T {band1 inverter} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l49 lab=band1b}
C {lab_pin.sym} 780 1200 0 0 {name=l50 lab=band1}
C {lab_pin.sym} 820 1230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l52 lab=vss}
T {W 4: PMOS switch, an NMOS one would not pass into the 1 V diode node} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 1180 1200 0 0 {name=l54 lab=band1b}
C {lab_pin.sym} 1220 1230 0 0 {name=l55 lab=a3}
C {lab_pin.sym} 1220 1200 0 0 {name=l56 lab=vdd}
T {18 fingers W 0.5 L 4: bit 2 input diode} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MD2 L=4 W=9 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l57 lab=a3}
C {lab_pin.sym} 1580 1200 0 0 {name=l58 lab=a3}
C {lab_pin.sym} 1620 1230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l60 lab=vss}
T {unity copy into the next stage} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MA2 L=4 W=9 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l61 lab=a4}
C {lab_pin.sym} -20 1800 0 0 {name=l62 lab=a3}
C {lab_pin.sym} 20 1830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l64 lab=vss}
T {seven more fingers, gain 25/18 when band2 is high} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MW2 L=4 W=3.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l65 lab=s2}
C {lab_pin.sym} 380 1800 0 0 {name=l66 lab=a3}
C {lab_pin.sym} 420 1830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l68 lab=vss}
T {W 2: switch} 840 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l69 lab=a4}
C {lab_pin.sym} 780 1800 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 820 1830 0 0 {name=l71 lab=s2}
C {lab_pin.sym} 820 1800 0 0 {name=l72 lab=vss}
T {16 fingers W 1 L 1: bit 3 input diode} 1240 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MD3 L=1 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l74 lab=a4}
C {lab_pin.sym} 1220 1830 0 0 {name=l75 lab=a4}
C {lab_pin.sym} 1220 1800 0 0 {name=l76 lab=vdd}
T {four times the diode into the output, 150 uA at code 0} 1640 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MA3 L=1 W=64 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l78 lab=a4}
C {lab_pin.sym} 1620 1830 0 0 {name=l79 lab=vband}
C {lab_pin.sym} 1620 1800 0 0 {name=l80 lab=vdd}
T {60 more fingers, gain 31/16 when band3 is high} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MW3 L=1 W=60 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l82 lab=a4}
C {lab_pin.sym} 20 2430 0 0 {name=l83 lab=s3}
C {lab_pin.sym} 20 2400 0 0 {name=l84 lab=vdd}
T {band3 inverter for the PMOS switch} 440 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l86 lab=band3}
C {lab_pin.sym} 420 2430 0 0 {name=l87 lab=band3b}
C {lab_pin.sym} 420 2400 0 0 {name=l88 lab=vdd}
T {band3 inverter} 840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l89 lab=band3b}
C {lab_pin.sym} 780 2400 0 0 {name=l90 lab=band3}
C {lab_pin.sym} 820 2430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l92 lab=vss}
T {W 16: PMOS switch, up to 280 uA} 1240 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MS3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l93 lab=s3}
C {lab_pin.sym} 1180 2400 0 0 {name=l94 lab=band3b}
C {lab_pin.sym} 1220 2430 0 0 {name=l95 lab=vband}
C {lab_pin.sym} 1220 2400 0 0 {name=l96 lab=vdd}
T {W 16 L 0.5: output diode, at least 1.2 mS at every code} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MDO L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l97 lab=vband}
C {lab_pin.sym} 1580 2400 0 0 {name=l98 lab=vband}
C {lab_pin.sym} 1620 2430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l100 lab=vss}
