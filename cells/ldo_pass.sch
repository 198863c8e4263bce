v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass} 200 -380 0 0 0.6 0.6 {}
C {iopin.sym} 200 -240 0 1 {name=p1 lab=vin}
C {ipin.sym} 200 0 0 0 {name=p2 lab=pg}
C {iopin.sym} 700 200 0 0 {name=p3 lab=out}
T {pass device} 360 -320 0 0 0.5 0.5 {}
N 200 -240 300 -240 {}
N 300 -240 420 -240 {}
N 420 -240 420 -30 {}
N 200 0 300 0 {}
N 300 0 380 0 {}
N 420 30 420 200 {}
N 420 200 700 200 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP L=0.5 W=500 nf=50 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vin}
T {nine of these, W/L 9000 in all, for 400 mV dropout at 50 mA at ss_hot} 470 -75 0 0 0.2 0.2 {}
N 300 -240 300 -150 {}
N 300 -90 300 0 {}
C {capa.sym} 300 -120 2 0 {name=CW1 value=50f lvs_ignore=open m=1 device="wire load"}
T {gate route along the array} 40 -190 0 0 0.2 0.2 {}
