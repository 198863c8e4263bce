v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=top}
C {opin.sym} -300 -380 0 0 {name=p2 lab=fb}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT1 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gnd}
T {unit of about 49 kohm, 6 units give 6 uA} 70 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RT2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=fb}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=gnd}
T {top half, 2 units} 470 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB1 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l10 lab=fb}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=b1}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=gnd}
T {bottom, 4 units for a ratio of 2/3} 870 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=b2}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=gnd}
T {bottom} 1270 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RB3 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l16 lab=b2}
C {lab_pin.sym} 1600 30 0 1 {name=l17 lab=b3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=gnd}
T {bottom} 1670 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RB4 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 lab=b3}
C {lab_pin.sym} 2000 30 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=gnd}
T {bottom} 2070 -25 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=CW1 value=10f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 0 170 0 1 {name=l22 lab=fb}
C {lab_pin.sym} 0 230 0 1 {name=l23 lab=gnd}
T {fb route} 70 175 0 0 0.2 0.2 {}
