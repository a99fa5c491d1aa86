.subckt vco_core a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
