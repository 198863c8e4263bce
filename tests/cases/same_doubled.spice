* the mirror with its output device doubled
.subckt mirror vin gnd in out
XM1 in in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM2 mid in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=32 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM3 out bias mid gnd sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=2 mult=1 m=1
XR1 vin bias gnd sky130_fd_pr__res_high_po W=0.69 L=40 mult=1 m=1
CW1 out gnd 10f m=1
.ends
