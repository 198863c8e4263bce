v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_divider} 200 -560 0 0 0.6 0.6 {}
C {iopin.sym} 200 -440 0 1 {name=p1 lab=top}
C {opin.sym} 1040 -120 0 0 {name=p2 lab=fb}
C {iopin.sym} 200 440 0 1 {name=p3 lab=gnd}
T {feedback divider, fb at 2/3 of top} 300 -500 0 0 0.5 0.5 {}
N 200 -440 400 -440 {}
N 400 -440 400 -350 {}
C {sky130_fd_pr/res_high_po.sym} 400 -320 0 0 {name=RT1 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -320 0 0 {name=l10 lab=gnd}
T {unit of about 49 kohm, 6 units give 6 uA} 470 -345 0 0 0.2 0.2 {}
N 400 -290 400 -210 {}
C {sky130_fd_pr/res_high_po.sym} 400 -180 0 0 {name=RT2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -180 0 0 {name=l11 lab=gnd}
T {top half, 2 units} 470 -205 0 0 0.2 0.2 {}
N 400 -150 400 -120 {}
N 400 -120 400 -90 {}
C {sky130_fd_pr/res_high_po.sym} 400 -60 0 0 {name=RB1 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=gnd}
T {bottom, 4 units for a ratio of 2/3} 470 -85 0 0 0.2 0.2 {}
N 400 -30 400 30 {}
C {sky130_fd_pr/res_high_po.sym} 400 60 0 0 {name=RB2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 60 0 0 {name=l13 lab=gnd}
T {bottom} 470 35 0 0 0.2 0.2 {}
N 400 90 400 150 {}
C {sky130_fd_pr/res_high_po.sym} 400 180 0 0 {name=RB3 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 180 0 0 {name=l14 lab=gnd}
T {bottom} 470 155 0 0 0.2 0.2 {}
N 400 210 400 270 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RB4 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 300 0 0 {name=l15 lab=gnd}
T {bottom} 470 275 0 0 0.2 0.2 {}
N 400 330 400 440 {}
N 200 440 400 440 {}
N 400 440 880 440 {}
N 400 -120 880 -120 {}
N 880 -120 1040 -120 {}
N 880 -120 880 -90 {}
N 880 -30 880 440 {}
C {capa.sym} 880 -60 0 0 {name=CW1 value=10f lvs_ignore=open m=1 device="wire load"}
T {fb route} 910 -85 0 0 0.2 0.2 {}
