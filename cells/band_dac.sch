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
T {W 2 L 1: unit, 10 uA} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 2 L 1: unit, 10 uA} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {W 5.5 nf 11: bit 0 input diode, 0.5 um fingers like the switched one} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MD0 L=1 W=5.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W 5.5 nf 11: unity copy into the next stage} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA0 L=1 W=5.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W 0.5: one more finger, gain 12/11 when band0 is high} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MW0 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=s0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {W 1: switch, about 1 V overdrive} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=s0}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {W 21 nf 21: bit 1 input diode, 1 um fingers} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MD1 L=1 W=21 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=a2}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=a2}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vdd}
T {W 21 nf 21: unity copy into the next stage} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MA1 L=1 W=21 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=a2}
C {lab_pin.sym} 420 630 0 0 {name=l31 lab=a3}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vdd}
T {W 4 nf 4: four more fingers, gain 25/21 when band1 is high} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MW1 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=a2}
C {lab_pin.sym} 820 630 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 820 600 0 0 {name=l36 lab=vdd}
T {W 1: switch, about 1 V overdrive} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=a3}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=vss}
T {W 12 nf 12: bit 2 input diode, 1 um fingers} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MD2 L=1 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l41 lab=a3}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=a3}
C {lab_pin.sym} 1620 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l44 lab=vss}
T {W 12 nf 12: unity copy into the next stage} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MA2 L=1 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l45 lab=a4}
C {lab_pin.sym} 1980 600 0 0 {name=l46 lab=a3}
C {lab_pin.sym} 2020 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l48 lab=vss}
T {W 5 nf 5: five more fingers, gain 17/12 when band2 is high} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MW2 L=1 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l49 lab=s2}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=a3}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l52 lab=vss}
T {W 1: switch, about 1 V overdrive} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l53 lab=a4}
C {lab_pin.sym} 380 1200 0 0 {name=l54 lab=band2}
C {lab_pin.sym} 420 1230 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 420 1200 0 0 {name=l56 lab=vss}
T {W 15 nf 15: bit 3 input diode, 1 um fingers} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MD3 L=1 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l58 lab=a4}
C {lab_pin.sym} 820 1230 0 0 {name=l59 lab=a4}
C {lab_pin.sym} 820 1200 0 0 {name=l60 lab=vdd}
T {W 15 nf 15: unity copy into the output diode} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MA3 L=1 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 lab=a4}
C {lab_pin.sym} 1220 1230 0 0 {name=l63 lab=vband}
C {lab_pin.sym} 1220 1200 0 0 {name=l64 lab=vdd}
T {W 15 nf 15: fifteen more fingers, gain 2 when band3 is high} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MW3 L=1 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l66 lab=a4}
C {lab_pin.sym} 1620 1230 0 0 {name=l67 lab=s3}
C {lab_pin.sym} 1620 1200 0 0 {name=l68 lab=vdd}
T {W 2: switch, about 1 V overdrive at 40 uA} 2040 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l69 lab=s3}
C {lab_pin.sym} 1980 1200 0 0 {name=l70 lab=band3}
C {lab_pin.sym} 2020 1230 0 0 {name=l71 lab=vband}
C {lab_pin.sym} 2020 1200 0 0 {name=l72 lab=vss}
T {W 5.3 L 0.3: output diode, sets the core mirror ratio} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDO L=0.3 W=5.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l73 lab=vband}
C {lab_pin.sym} -20 1800 0 0 {name=l74 lab=vband}
C {lab_pin.sym} 20 1830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l76 lab=vss}
