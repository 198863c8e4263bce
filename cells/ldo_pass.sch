v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=pg}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP L=0.5 W=500 nf=50 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vin}
T {nine of these, W/L 9000 in all, for 400 mV dropout at 50 mA at ss_hot} 70 -25 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=CW1 value=50f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 400 -30 0 1 {name=l8 lab=pg}
C {lab_pin.sym} 400 30 0 1 {name=l9 lab=vin}
T {gate route along the array} 470 -25 0 0 0.2 0.2 {}
