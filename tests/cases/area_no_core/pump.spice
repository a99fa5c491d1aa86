.subckt pump a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XR1 a b 0 sky130_fd_pr__res_high_po W=1 L=6 mult=1
.ends
