v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {opin.sym} -400 -540 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -520 0 0 {name=p5 lab=iref}
C {opin.sym} -400 -500 0 0 {name=p6 lab=vmid}
T {W 1: enable inverter, static load only} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 0.5: enable inverter} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W 2 L 1 x8: unit mirror device, 80 uA in all} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {W 2 L 1 x8: iref diode, 10 uA a copy as in the DAC units} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {W 2 L 1 x8: constant-gm diode, its flicker led the iref noise} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=na}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=na}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {x8, one of four copies of MN1, ratio 4} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN2a L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=na}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=nr}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {x8, one of four copies of MN1, ratio 4} 2440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN2b L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=na}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {x8, one of four copies of MN1, ratio 4} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2c L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=iref}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=na}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=nr}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
T {x8, one of four copies of MN1, ratio 4} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2d L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=na}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=nr}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
T {L 26 x8: gm = 1/R near 80 uA} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R1 W=1 L=26 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 800 270 0 0 {name=l37 lab=nr}
C {lab_pin.sym} 800 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=vss}
T {L 211: 72 kOhm carries Vgs of MNA at 10 uA, same type as the filter R} 1240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R2 W=1 L=211 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l40 lab=vr}
C {lab_pin.sym} 1200 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vss}
T {W 4 L 1: its Vgs across R2 sets the pump bias} 1640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=g}
C {lab_pin.sym} 1580 300 0 0 {name=l44 lab=vr}
C {lab_pin.sym} 1620 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l46 lab=vss}
T {W 4: follower that feeds R2} 2040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=pv}
C {lab_pin.sym} 1980 300 0 0 {name=l48 lab=g}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=vr}
C {lab_pin.sym} 2020 300 0 0 {name=l50 lab=vss}
T {W 4 L 0.3: short diode keeps MNB out of triode} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPV L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l52 lab=pv}
C {lab_pin.sym} 2420 330 0 0 {name=l53 lab=pv}
C {lab_pin.sym} 2420 300 0 0 {name=l54 lab=vdd}
T {copy of MPV, biases MNA} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPG L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=pv}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=g}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=vdd}
T {copy of MPV, 10 uA into the pump diode} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPO L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=pv}
C {lab_pin.sym} 420 630 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 420 600 0 0 {name=l62 lab=vdd}
T {dominant pole of the Vgs loop} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CG W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l63 lab=g}
C {lab_pin.sym} 800 630 0 0 {name=l64 lab=vss}
T {L 8: weak start-up pull-up, about 1 uA} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=ns}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=vdd}
T {W 4 L 1: twice MN1, turns start-up off once the core runs} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l69 lab=ns}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=na}
C {lab_pin.sym} 1620 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l72 lab=vss}
T {start-up kick into the constant-gm diode} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MS3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 1980 600 0 0 {name=l74 lab=ns}
C {lab_pin.sym} 2020 630 0 0 {name=l75 lab=na}
C {lab_pin.sym} 2020 600 0 0 {name=l76 lab=vss}
T {holds start-up off while disabled} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l77 lab=ns}
C {lab_pin.sym} 2380 600 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 2420 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l80 lab=vss}
T {L 8: weak start-up pull-up} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MS5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=nsv}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=vdd}
T {W 8 L 1: twice MNA, turns start-up off once the Vgs core runs} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MS6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l85 lab=nsv}
C {lab_pin.sym} 380 900 0 0 {name=l86 lab=vr}
C {lab_pin.sym} 420 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l88 lab=vss}
T {L 8: weak start-up kick into the pmos diode} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l89 lab=pv}
C {lab_pin.sym} 780 900 0 0 {name=l90 lab=nsv}
C {lab_pin.sym} 820 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l92 lab=vss}
T {holds start-up off while disabled} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MS8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l93 lab=nsv}
C {lab_pin.sym} 1180 900 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1220 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l96 lab=vss}
T {iref to vdd while disabled} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l98 lab=en}
C {lab_pin.sym} 1620 930 0 0 {name=l99 lab=iref}
C {lab_pin.sym} 1620 900 0 0 {name=l100 lab=vdd}
T {diode gate low while disabled} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l101 lab=na}
C {lab_pin.sym} 1980 900 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 2020 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l104 lab=vss}
T {pump bias off while disabled} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MD3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l106 lab=en}
C {lab_pin.sym} 2420 930 0 0 {name=l107 lab=pv}
C {lab_pin.sym} 2420 900 0 0 {name=l108 lab=vdd}
T {follower off while disabled} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MD4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l109 lab=g}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 20 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=vss}
T {vmid low while disabled} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MD5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l113 lab=vmid}
C {lab_pin.sym} 380 1200 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 420 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l116 lab=vss}
T {W 1: ladder switch, a few mV at 3 uA} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 820 1230 0 0 {name=l119 lab=ntop}
C {lab_pin.sym} 820 1200 0 0 {name=l120 lab=vdd}
T {L 300: 300 kOhm upper half of the vmid ladder} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l121 lab=ntop}
C {lab_pin.sym} 1200 1230 0 0 {name=l122 lab=vref}
C {lab_pin.sym} 1180 1200 0 0 {name=l123 lab=vss}
T {L 300: 300 kOhm lower half of the vmid ladder} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l124 lab=vref}
C {lab_pin.sym} 1600 1230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 lab=vss}
T {copy of MPV, 10 uA for the buffer tail} 2040 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPB L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l128 lab=pv}
C {lab_pin.sym} 2020 1230 0 0 {name=l129 lab=nbt}
C {lab_pin.sym} 2020 1200 0 0 {name=l130 lab=vdd}
T {W 2 L 1: tail reference diode} 2440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNBD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l131 lab=nbt}
C {lab_pin.sym} 2380 1200 0 0 {name=l132 lab=nbt}
C {lab_pin.sym} 2420 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l134 lab=vss}
T {W 20: 100 uA tail slews the filter in about 0.2 us} 40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNBT L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l135 lab=ntail}
C {lab_pin.sym} -20 1500 0 0 {name=l136 lab=nbt}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l138 lab=vss}
T {input pair, ladder side} 440 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNI1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l139 lab=nload}
C {lab_pin.sym} 380 1500 0 0 {name=l140 lab=vref}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=ntail}
C {lab_pin.sym} 420 1500 0 0 {name=l142 lab=vss}
T {input pair, output side} 840 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNI2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l143 lab=vmid}
C {lab_pin.sym} 780 1500 0 0 {name=l144 lab=vmid}
C {lab_pin.sym} 820 1530 0 0 {name=l145 lab=ntail}
C {lab_pin.sym} 820 1500 0 0 {name=l146 lab=vss}
T {mirror load diode} 1240 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPL1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l148 lab=nload}
C {lab_pin.sym} 1220 1530 0 0 {name=l149 lab=nload}
C {lab_pin.sym} 1220 1500 0 0 {name=l150 lab=vdd}
T {mirror load, sources the preset charge} 1640 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPL2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l152 lab=nload}
C {lab_pin.sym} 1620 1530 0 0 {name=l153 lab=vmid}
C {lab_pin.sym} 1620 1500 0 0 {name=l154 lab=vdd}
T {1.7 pF keeps the buffer stable with the gates open} 2040 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CB W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l155 lab=vmid}
C {lab_pin.sym} 2000 1530 0 0 {name=l156 lab=vss}
T {wire load estimate} 2440 1420 0 0 0.2 0.2 {}
C {capa.sym} 2400 1500 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1470 0 0 {name=l157 lab=iref}
C {lab_pin.sym} 2400 1530 0 0 {name=l158 lab=vss}
T {wire load estimate} 40 1720 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 0 1830 0 0 {name=l160 lab=vss}
T {wire load estimate} 440 1720 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1770 0 0 {name=l161 lab=vmid}
C {lab_pin.sym} 400 1830 0 0 {name=l162 lab=vss}
