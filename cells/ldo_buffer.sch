v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {finger counts (nf) are those of the drawn cell at the same W and L; devices of 20 um or more keep fingers of at least 20 um, in the model bin of one wide device} -300 -460 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=in}
C {opin.sym} -300 -340 0 0 {name=p4 lab=pg}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=sense}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=over_enable}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=under_enable}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=ibias}
C {opin.sym} -300 -220 0 0 {name=p10 lab=iadapt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPBB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vin}
T {2 uA fixed reference} 70 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=vin}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=nbc}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=vin}
T {1 uA into the NMOS bias diode} 470 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPNBC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=nbc}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=nbb}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 820 0 0 1 {name=l21 lab=vin}
T {cascode keeps the mirror ratio at 5 V} 870 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=nbb}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=nbb}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=gnd}
T {NMOS bias diode} 1270 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPCB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l26 lab=vin}
C {lab_pin.sym} 1620 30 0 1 {name=l27 lab=vcn}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1620 0 0 1 {name=l29 lab=vin}
T {1 uA into the cascode bias diode} 1670 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MNCP L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l30 lab=vcp}
C {lab_pin.sym} 2020 30 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1980 0 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 2020 0 0 1 {name=l33 lab=gnd}
T {1 uA into the PMOS cascode bias diode, from vcn so that no bias loop can rest at zero, L as MNCB} 2070 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPCP L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=vin}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vcp}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=vcp}
C {lab_pin.sym} 20 200 0 1 {name=l37 lab=vin}
T {narrow diode puts the PMOS cascode gate about 1.5 V below vin} 70 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MNCB L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l38 lab=vcn}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=vcn}
C {lab_pin.sym} 420 200 0 1 {name=l41 lab=gnd}
T {long diode puts the cascode gate about 0.45 V above the input diode, so MNO keeps 0.35 V} 470 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MNAB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l42 lab=pab}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=nbb}
C {lab_pin.sym} 820 200 0 1 {name=l45 lab=gnd}
T {2 uA fixed share} 870 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNBA L=1 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=abx}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=iadapt}
C {lab_pin.sym} 1220 200 0 1 {name=l49 lab=gnd}
T {replica current over 50} 1270 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MNBAL L=2 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l50 lab=pab}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=abx}
C {lab_pin.sym} 1580 200 0 0 {name=l52 lab=nbb}
C {lab_pin.sym} 1620 200 0 1 {name=l53 lab=gnd}
T {limits the adaptive share to about 12 uA when the pass saturates} 1670 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MPAB L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l54 lab=vin}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=pab}
C {lab_pin.sym} 1980 200 0 0 {name=l56 lab=pab}
C {lab_pin.sym} 2020 200 0 1 {name=l57 lab=vin}
T {core bias diode, W/L 5 as MPO} 2070 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPIN L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l58 lab=vin}
C {lab_pin.sym} 20 430 0 1 {name=l59 lab=inc}
C {lab_pin.sym} -20 400 0 0 {name=l60 lab=pab}
C {lab_pin.sym} 20 400 0 1 {name=l61 lab=vin}
T {1 uA input bias, no more than the amplifier tail so the input can collapse} 70 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MPINC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l62 lab=inc}
C {lab_pin.sym} 420 430 0 1 {name=l63 lab=in}
C {lab_pin.sym} 380 400 0 0 {name=l64 lab=vcp}
C {lab_pin.sym} 420 400 0 1 {name=l65 lab=vin}
T {cascode holds the input bias at 5 V} 470 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MNI L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l66 lab=in}
C {lab_pin.sym} 820 430 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 780 400 0 0 {name=l68 lab=in}
C {lab_pin.sym} 820 400 0 1 {name=l69 lab=gnd}
T {input diode, large and long for matching to MNO, holds in near 0.9 V} 870 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MNO L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l70 lab=nc}
C {lab_pin.sym} 1220 430 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 1180 400 0 0 {name=l72 lab=in}
C {lab_pin.sym} 1220 400 0 1 {name=l73 lab=gnd}
T {pull-down, twice the input diode, K = 2} 1270 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MNOC L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l74 lab=pg}
C {lab_pin.sym} 1620 430 0 1 {name=l75 lab=nc}
C {lab_pin.sym} 1580 400 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1620 400 0 1 {name=l77 lab=gnd}
T {cascode keeps the pg conductance low for rejection} 1670 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=MPO L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l78 lab=vin}
C {lab_pin.sym} 2020 430 0 1 {name=l79 lab=pg}
C {lab_pin.sym} 1980 400 0 0 {name=l80 lab=pgate}
C {lab_pin.sym} 2020 400 0 1 {name=l81 lab=vin}
T {pull-up, quiescent equal to the pull-down. W/L 5 lifts pg on the start-up ramp, and L = 2 leaves enough gds on pg that the adaptive bias cannot turn g1 negative} 2070 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RPG1 W=0.35 L=270 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l82 lab=pab}
C {lab_pin.sym} 0 630 0 1 {name=l83 lab=rpm}
C {lab_pin.sym} -20 600 0 0 {name=l84 lab=gnd}
T {pull-up gate bias, 500 kohm in two pieces} 70 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RPG2 W=0.35 L=270 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l85 lab=rpm}
C {lab_pin.sym} 400 630 0 1 {name=l86 lab=pgate}
C {lab_pin.sym} 380 600 0 0 {name=l87 lab=gnd}
T {pull-up gate bias, second piece} 470 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CC model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l88 lab=in}
C {lab_pin.sym} 800 630 0 1 {name=l89 lab=pgate}
T {1 pF couples the input swing onto the pull-up gate} 870 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CM model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l90 lab=pg}
C {lab_pin.sym} 1200 630 0 1 {name=l91 lab=out}
T {10 pF, about the pass gate capacitance} 1270 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MPREP L=0.5 W=22.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l92 lab=vin}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=iadapt}
C {lab_pin.sym} 1580 600 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 1620 600 0 1 {name=l95 lab=vin}
T {1/200 of the pass device} 1670 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=MNA L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l96 lab=iadapt}
C {lab_pin.sym} 2020 630 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 1980 600 0 0 {name=l98 lab=iadapt}
C {lab_pin.sym} 2020 600 0 1 {name=l99 lab=gnd}
T {replica sink diode, up to 250 uA} 2070 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPIV L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l100 lab=vin}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=nover}
C {lab_pin.sym} -20 800 0 0 {name=l102 lab=over_enable}
C {lab_pin.sym} 20 800 0 1 {name=l103 lab=vin}
T {local inverse of over_enable} 70 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MNIV L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l104 lab=nover}
C {lab_pin.sym} 420 830 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 380 800 0 0 {name=l106 lab=over_enable}
C {lab_pin.sym} 420 800 0 1 {name=l107 lab=gnd}
T {local inverse of over_enable} 470 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CDVN model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l108 lab=vcn}
C {lab_pin.sym} 800 830 0 1 {name=l109 lab=gnd}
T {1 pF holds the NMOS cascode gate against switching kicks} 870 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CDVP model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l110 lab=vin}
C {lab_pin.sym} 1200 830 0 1 {name=l111 lab=vcp}
T {1 pF holds the PMOS cascode gate against switching kicks} 1270 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=CDNB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l112 lab=nbb}
C {lab_pin.sym} 1600 830 0 1 {name=l113 lab=gnd}
T {0.5 pF on the NMOS bias line} 1670 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CDPB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l114 lab=vin}
C {lab_pin.sym} 2000 830 0 1 {name=l115 lab=ibias}
T {0.5 pF on the PMOS bias line} 2070 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MPUB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l116 lab=vin}
C {lab_pin.sym} 20 1030 0 1 {name=l117 lab=nubc}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 20 1000 0 1 {name=l119 lab=vin}
T {1 uA detector reference} 70 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MPUBC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l120 lab=nubc}
C {lab_pin.sym} 420 1030 0 1 {name=l121 lab=nub}
C {lab_pin.sym} 380 1000 0 0 {name=l122 lab=vcp}
C {lab_pin.sym} 420 1000 0 1 {name=l123 lab=vin}
T {cascode holds the reference at 5 V} 470 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=MNUB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l124 lab=nub}
C {lab_pin.sym} 820 1030 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 780 1000 0 0 {name=l126 lab=nub}
C {lab_pin.sym} 820 1000 0 1 {name=l127 lab=gnd}
T {reference diode; the detector is ground-referenced so a supply ramp cannot trip it} 870 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CDU model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l128 lab=sense}
C {lab_pin.sym} 1200 1030 0 1 {name=l129 lab=gu}
T {1.5 pF sense coupling} 1270 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RDU1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 970 0 1 {name=l130 lab=nub}
C {lab_pin.sym} 1600 1030 0 1 {name=l131 lab=rdu}
C {lab_pin.sym} 1580 1000 0 0 {name=l132 lab=gnd}
T {1 Mohm with CDU gives the 1.5 us high-pass} 1670 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=RDU2 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 1 {name=l133 lab=rdu}
C {lab_pin.sym} 2000 1030 0 1 {name=l134 lab=gu}
C {lab_pin.sym} 1980 1000 0 0 {name=l135 lab=gnd}
T {second half of the 1 Mohm} 2070 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MNSU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l136 lab=gu}
C {lab_pin.sym} 20 1230 0 1 {name=l137 lab=nub}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=nunder}
C {lab_pin.sym} 20 1200 0 1 {name=l139 lab=gnd}
T {equalises the coupling node until enabled} 70 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=MPSU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l140 lab=nub}
C {lab_pin.sym} 420 1230 0 1 {name=l141 lab=gu}
C {lab_pin.sym} 380 1200 0 0 {name=l142 lab=under_enable}
C {lab_pin.sym} 420 1200 0 1 {name=l143 lab=vin}
T {equalises the coupling node until enabled} 470 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MNU1 L=2 W=64 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l144 lab=yc}
C {lab_pin.sym} 820 1230 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 780 1200 0 0 {name=l146 lab=gu}
C {lab_pin.sym} 820 1200 0 1 {name=l147 lab=gnd}
T {16 uA idle, 4 to 3 over the threshold so the trip stays near 15 mV when hot} 870 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MPU1 L=2 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l156 lab=vin}
C {lab_pin.sym} 2020 1230 0 1 {name=l157 lab=yt}
C {lab_pin.sym} 1980 1200 0 0 {name=l158 lab=ibias}
C {lab_pin.sym} 2020 1200 0 1 {name=l159 lab=vin}
T {12 uA threshold, the shortfall below it flows into MNYD} 2070 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MNH1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l160 lab=y0}
C {lab_pin.sym} 20 1430 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} -20 1400 0 0 {name=l162 lab=nunder}
C {lab_pin.sym} 20 1400 0 1 {name=l163 lab=gnd}
T {holds the undershoot paths off until enabled} 70 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1400 0 0 {name=MPF L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l180 lab=vin}
C {lab_pin.sym} 2020 1430 0 1 {name=l181 lab=out}
C {lab_pin.sym} 1980 1400 0 0 {name=l182 lab=fd}
C {lab_pin.sym} 2020 1400 0 1 {name=l183 lab=vin}
T {feed, 25 times the diode, about 1.2 mA at 2.3 V and 2 mA at 5 V} 2070 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MPOB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l184 lab=vin}
C {lab_pin.sym} 20 1630 0 1 {name=l185 lab=nobc}
C {lab_pin.sym} -20 1600 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 20 1600 0 1 {name=l187 lab=vin}
T {0.5 uA detector reference} 70 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1600 0 0 {name=MPOBC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l188 lab=nobc}
C {lab_pin.sym} 420 1630 0 1 {name=l189 lab=nob}
C {lab_pin.sym} 380 1600 0 0 {name=l190 lab=vcp}
C {lab_pin.sym} 420 1600 0 1 {name=l191 lab=vin}
T {cascode holds the reference at 5 V} 470 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=MNOB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l192 lab=nob}
C {lab_pin.sym} 820 1630 0 1 {name=l193 lab=gnd}
C {lab_pin.sym} 780 1600 0 0 {name=l194 lab=nob}
C {lab_pin.sym} 820 1600 0 1 {name=l195 lab=gnd}
T {detector reference diode} 870 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CDO model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l196 lab=sense}
C {lab_pin.sym} 1200 1630 0 1 {name=l197 lab=go}
T {1.5 pF sense coupling} 1270 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1600 0 0 {name=RDO1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1570 0 1 {name=l198 lab=nob}
C {lab_pin.sym} 1600 1630 0 1 {name=l199 lab=rdo}
C {lab_pin.sym} 1580 1600 0 0 {name=l200 lab=gnd}
T {1 Mohm with CDO gives the 1.5 us high-pass} 1670 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1600 0 0 {name=RDO2 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l201 lab=rdo}
C {lab_pin.sym} 2000 1630 0 1 {name=l202 lab=go}
C {lab_pin.sym} 1980 1600 0 0 {name=l203 lab=gnd}
T {second half of the 1 Mohm} 2070 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MNSO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l204 lab=go}
C {lab_pin.sym} 20 1830 0 1 {name=l205 lab=nob}
C {lab_pin.sym} -20 1800 0 0 {name=l206 lab=nover}
C {lab_pin.sym} 20 1800 0 1 {name=l207 lab=gnd}
T {equalises the coupling node until enabled} 70 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MPSO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l208 lab=nob}
C {lab_pin.sym} 420 1830 0 1 {name=l209 lab=go}
C {lab_pin.sym} 380 1800 0 0 {name=l210 lab=over_enable}
C {lab_pin.sym} 420 1800 0 1 {name=l211 lab=vin}
T {equalises the coupling node until enabled} 470 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MNO1L L=2 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l212 lab=ol}
C {lab_pin.sym} 820 1830 0 1 {name=l213 lab=gnd}
C {lab_pin.sym} 780 1800 0 0 {name=l214 lab=nbb}
C {lab_pin.sym} 820 1800 0 1 {name=l215 lab=gnd}
T {limits the detector current to 24 uA} 870 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MNO1 L=2 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l216 lab=oc}
C {lab_pin.sym} 1220 1830 0 1 {name=l217 lab=ol}
C {lab_pin.sym} 1180 1800 0 0 {name=l218 lab=go}
C {lab_pin.sym} 1220 1800 0 1 {name=l219 lab=gnd}
T {12 uA idle, 3 to 4 under the threshold so the trip stays near 15 mV when hot} 1270 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MPH3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l228 lab=vin}
C {lab_pin.sym} 20 2030 0 1 {name=l229 lab=a0}
C {lab_pin.sym} -20 2000 0 0 {name=l230 lab=over_enable}
C {lab_pin.sym} 20 2000 0 1 {name=l231 lab=vin}
T {holds the overshoot paths off until enabled} 70 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2000 0 0 {name=MNSK L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l248 lab=out}
C {lab_pin.sym} 2020 2030 0 1 {name=l249 lab=gnd}
C {lab_pin.sym} 1980 2000 0 0 {name=l250 lab=sd}
C {lab_pin.sym} 2020 2000 0 1 {name=l251 lab=gnd}
T {sink, 25 times the diode, about 1.8 mA} 2070 1975 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW1 value=20f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 0 2170 0 1 {name=l252 lab=pg}
C {lab_pin.sym} 0 2230 0 1 {name=l253 lab=gnd}
T {pg route to the pass array} 70 2175 0 0 0.2 0.2 {}
C {capa.sym} 400 2200 0 0 {name=CW2 value=10f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 400 2170 0 1 {name=l254 lab=in}
C {lab_pin.sym} 400 2230 0 1 {name=l255 lab=gnd}
T {input route} 470 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MPIU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lMPIUs lab=vin}
C {lab_pin.sym} 20 2230 0 1 {name=lMPIUd lab=nunder}
C {lab_pin.sym} -20 2200 0 0 {name=lMPIUg lab=under_enable}
C {lab_pin.sym} 20 2200 0 1 {name=lMPIUb lab=vin}
T {local inverse of under_enable} 70 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=MNIU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=lMNIUd lab=nunder}
C {lab_pin.sym} 420 2230 0 1 {name=lMNIUs lab=gnd}
C {lab_pin.sym} 380 2200 0 0 {name=lMNIUg lab=under_enable}
C {lab_pin.sym} 420 2200 0 1 {name=lMNIUb lab=gnd}
T {local inverse of under_enable} 470 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MNU1C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=lMNU1Ct lab=y0}
C {lab_pin.sym} 20 2430 0 1 {name=lMNU1Cb lab=yc}
C {lab_pin.sym} -20 2400 0 0 {name=lMNU1Cg lab=vcn}
C {lab_pin.sym} 20 2400 0 1 {name=lMNU1Cw lab=gnd}
T {cascode, small drain on y0} 70 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MPU1C L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=lMPU1Ct lab=yt}
C {lab_pin.sym} 420 2430 0 1 {name=lMPU1Cb lab=y0}
C {lab_pin.sym} 380 2400 0 0 {name=lMPU1Cg lab=vcp}
C {lab_pin.sym} 420 2400 0 1 {name=lMPU1Cw lab=vin}
T {cascode holds the threshold at 5 V, small drain on y0} 470 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=MPYR L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=lMPYRt lab=vin}
C {lab_pin.sym} 820 2430 0 1 {name=lMPYRb lab=ycl}
C {lab_pin.sym} 780 2400 0 0 {name=lMPYRg lab=ibias}
C {lab_pin.sym} 820 2400 0 1 {name=lMPYRw lab=vin}
T {0.5 uA into the clamp reference} 870 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MNCR L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=lMNCRt lab=ycl}
C {lab_pin.sym} 1220 2430 0 1 {name=lMNCRb lab=ycr}
C {lab_pin.sym} 1180 2400 0 0 {name=lMNCRg lab=ycl}
C {lab_pin.sym} 1220 2400 0 1 {name=lMNCRw lab=gnd}
T {clamp reference at 400 times the current density of MNCL, so MNYD idles near 1 nA and the feed stays under 1 uA at rest} 1270 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MNYR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=lMNYRt lab=ycr}
C {lab_pin.sym} 1620 2430 0 1 {name=lMNYRb lab=gnd}
C {lab_pin.sym} 1580 2400 0 0 {name=lMNYRg lab=ycr}
C {lab_pin.sym} 1620 2400 0 1 {name=lMNYRw lab=gnd}
T {replica of MNYD} 1670 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2600 0 0 {name=MNCL L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=lMNCLt lab=vin}
C {lab_pin.sym} 20 2630 0 1 {name=lMNCLb lab=y0}
C {lab_pin.sym} -20 2600 0 0 {name=lMNCLg lab=ycl}
C {lab_pin.sym} 20 2600 0 1 {name=lMNCLw lab=gnd}
T {clamp, holds y0 just below conduction instead of at ground; L = 2 against drain-induced lowering at 5 V} 70 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2600 0 0 {name=MNH2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=lMNH2t lab=ycl}
C {lab_pin.sym} 420 2630 0 1 {name=lMNH2b lab=gnd}
C {lab_pin.sym} 380 2600 0 0 {name=lMNH2g lab=nunder}
C {lab_pin.sym} 420 2600 0 1 {name=lMNH2w lab=gnd}
T {releases the clamp while disabled} 470 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2600 0 0 {name=MNYD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=lMNYDt lab=y0}
C {lab_pin.sym} 820 2630 0 1 {name=lMNYDb lab=gnd}
C {lab_pin.sym} 780 2600 0 0 {name=lMNYDg lab=y0}
C {lab_pin.sym} 820 2600 0 1 {name=lMNYDw lab=gnd}
T {y0 diode, short L for a small node} 870 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2600 0 0 {name=MNFY L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=lMNFYt lab=fyc}
C {lab_pin.sym} 1220 2630 0 1 {name=lMNFYb lab=gnd}
C {lab_pin.sym} 1180 2600 0 0 {name=lMNFYg lab=y0}
C {lab_pin.sym} 1220 2600 0 1 {name=lMNFYw lab=gnd}
T {8 times the comparator excess into the feed gate} 1270 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2600 0 0 {name=MNFYC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=lMNFYCt lab=fd}
C {lab_pin.sym} 1620 2630 0 1 {name=lMNFYCb lab=fyc}
C {lab_pin.sym} 1580 2600 0 0 {name=lMNFYCg lab=vcn}
C {lab_pin.sym} 1620 2600 0 1 {name=lMNFYCw lab=gnd}
T {cascode, keeps the feed idle from rising at 5 V} 1670 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2800 0 0 {name=MPFD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=lMPFDt lab=vin}
C {lab_pin.sym} 20 2830 0 1 {name=lMPFDb lab=fd}
C {lab_pin.sym} -20 2800 0 0 {name=lMPFDg lab=fd}
C {lab_pin.sym} 20 2800 0 1 {name=lMPFDw lab=vin}
T {feed gate diode, 1 to 25 so fd moves with large current} 70 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2800 0 0 {name=MPPY L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=lMPPYt lab=vin}
C {lab_pin.sym} 420 2830 0 1 {name=lMPPYb lab=pyc}
C {lab_pin.sym} 380 2800 0 0 {name=lMPPYg lab=fd}
C {lab_pin.sym} 420 2800 0 1 {name=lMPPYw lab=vin}
T {half the feed gate current into the pull-down} 470 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2800 0 0 {name=MPPYC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=lMPPYCt lab=pyc}
C {lab_pin.sym} 820 2830 0 1 {name=lMPPYCb lab=pdd}
C {lab_pin.sym} 780 2800 0 0 {name=lMPPYCg lab=vcp}
C {lab_pin.sym} 820 2800 0 1 {name=lMPPYCw lab=vin}
T {cascode against drain-induced lowering at 5 V} 870 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2800 0 0 {name=MNPDD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=lMNPDDt lab=pdd}
C {lab_pin.sym} 1220 2830 0 1 {name=lMNPDDb lab=gnd}
C {lab_pin.sym} 1180 2800 0 0 {name=lMNPDDg lab=pdd}
C {lab_pin.sym} 1220 2800 0 1 {name=lMNPDDw lab=gnd}
T {pull-down diode} 1270 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2800 0 0 {name=MNPDS L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=lMNPDSt lab=pdd}
C {lab_pin.sym} 1620 2830 0 1 {name=lMNPDSb lab=gnd}
C {lab_pin.sym} 1580 2800 0 0 {name=lMNPDSg lab=nbb}
C {lab_pin.sym} 1620 2800 0 1 {name=lMNPDSw lab=gnd}
T {2 uA dead zone, keeps the pull-down off while the feed idles} 1670 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3000 0 0 {name=MNPD L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=lMNPDt lab=pg}
C {lab_pin.sym} 20 3030 0 1 {name=lMNPDb lab=gnd}
C {lab_pin.sym} -20 3000 0 0 {name=lMNPDg lab=pdd}
C {lab_pin.sym} 20 3000 0 1 {name=lMNPDw lab=gnd}
T {pg pull-down, 8 times the diode, about 170 uA at most, no more so that the paths do not ring at 5 V; off at rest behind the dead zone, so no cascode} 70 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3000 0 0 {name=MPO1 L=2 W=64 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=lMPO1t lab=vin}
C {lab_pin.sym} 820 3030 0 1 {name=lMPO1b lab=ot}
C {lab_pin.sym} 780 3000 0 0 {name=lMPO1g lab=ibias}
C {lab_pin.sym} 820 3000 0 1 {name=lMPO1w lab=vin}
T {16 uA threshold} 870 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MPO1C L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=lMPO1Ct lab=ot}
C {lab_pin.sym} 1220 3030 0 1 {name=lMPO1Cb lab=a0}
C {lab_pin.sym} 1180 3000 0 0 {name=lMPO1Cg lab=vcp}
C {lab_pin.sym} 1220 3000 0 1 {name=lMPO1Cw lab=vin}
T {cascode, small drain on a0} 1270 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3000 0 0 {name=MNO1C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=lMNO1Ct lab=a0}
C {lab_pin.sym} 1620 3030 0 1 {name=lMNO1Cb lab=oc}
C {lab_pin.sym} 1580 3000 0 0 {name=lMNO1Cg lab=vcn}
C {lab_pin.sym} 1620 3000 0 1 {name=lMNO1Cw lab=gnd}
T {cascode, small drain on a0} 1670 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3200 0 0 {name=MNAR L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=lMNARt lab=acl}
C {lab_pin.sym} 20 3230 0 1 {name=lMNARb lab=gnd}
C {lab_pin.sym} -20 3200 0 0 {name=lMNARg lab=nbb}
C {lab_pin.sym} 20 3200 0 1 {name=lMNARw lab=gnd}
T {0.5 uA from the clamp reference} 70 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3200 0 0 {name=MPCR L=2 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=lMPCRt lab=acr}
C {lab_pin.sym} 420 3230 0 1 {name=lMPCRb lab=acl}
C {lab_pin.sym} 380 3200 0 0 {name=lMPCRg lab=acl}
C {lab_pin.sym} 420 3200 0 1 {name=lMPCRw lab=vin}
T {clamp reference, so MPAD idles near 5 nA} 470 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3200 0 0 {name=MPAR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=lMPARt lab=vin}
C {lab_pin.sym} 820 3230 0 1 {name=lMPARb lab=acr}
C {lab_pin.sym} 780 3200 0 0 {name=lMPARg lab=acr}
C {lab_pin.sym} 820 3200 0 1 {name=lMPARw lab=vin}
T {replica of MPAD} 870 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3200 0 0 {name=MPCL L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=lMPCLt lab=a0}
C {lab_pin.sym} 1220 3230 0 1 {name=lMPCLb lab=gnd}
C {lab_pin.sym} 1180 3200 0 0 {name=lMPCLg lab=acl}
C {lab_pin.sym} 1220 3200 0 1 {name=lMPCLw lab=vin}
T {clamp, holds a0 just below conduction} 1270 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3200 0 0 {name=MPH4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=lMPH4t lab=vin}
C {lab_pin.sym} 1620 3230 0 1 {name=lMPH4b lab=acl}
C {lab_pin.sym} 1580 3200 0 0 {name=lMPH4g lab=over_enable}
C {lab_pin.sym} 1620 3200 0 1 {name=lMPH4w lab=vin}
T {releases the clamp while disabled} 1670 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3400 0 0 {name=MPAD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=lMPADt lab=vin}
C {lab_pin.sym} 20 3430 0 1 {name=lMPADb lab=a0}
C {lab_pin.sym} -20 3400 0 0 {name=lMPADg lab=a0}
C {lab_pin.sym} 20 3400 0 1 {name=lMPADw lab=vin}
T {a0 diode, short L for a small node} 70 3375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3400 0 0 {name=MPSY L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=lMPSYt lab=vin}
C {lab_pin.sym} 420 3430 0 1 {name=lMPSYb lab=syc}
C {lab_pin.sym} 380 3400 0 0 {name=lMPSYg lab=a0}
C {lab_pin.sym} 420 3400 0 1 {name=lMPSYw lab=vin}
T {8 times the comparator excess into the sink gate} 470 3375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3400 0 0 {name=MPSYC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 3370 0 1 {name=lMPSYCt lab=syc}
C {lab_pin.sym} 820 3430 0 1 {name=lMPSYCb lab=sd}
C {lab_pin.sym} 780 3400 0 0 {name=lMPSYCg lab=vcp}
C {lab_pin.sym} 820 3400 0 1 {name=lMPSYCw lab=vin}
T {cascode against drain-induced lowering at 5 V} 870 3375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3400 0 0 {name=MNSD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 1 {name=lMNSDt lab=sd}
C {lab_pin.sym} 1220 3430 0 1 {name=lMNSDb lab=gnd}
C {lab_pin.sym} 1180 3400 0 0 {name=lMNSDg lab=sd}
C {lab_pin.sym} 1220 3400 0 1 {name=lMNSDw lab=gnd}
T {sink gate diode, 1 to 25} 1270 3375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3400 0 0 {name=MNUY L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 3370 0 1 {name=lMNUYt lab=pud}
C {lab_pin.sym} 1620 3430 0 1 {name=lMNUYb lab=gnd}
C {lab_pin.sym} 1580 3400 0 0 {name=lMNUYg lab=sd}
C {lab_pin.sym} 1620 3400 0 1 {name=lMNUYw lab=gnd}
T {half the sink gate current into the pull-up} 1670 3375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3600 0 0 {name=MPUD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=lMPUDt lab=vin}
C {lab_pin.sym} 20 3630 0 1 {name=lMPUDb lab=pud}
C {lab_pin.sym} -20 3600 0 0 {name=lMPUDg lab=pud}
C {lab_pin.sym} 20 3600 0 1 {name=lMPUDw lab=vin}
T {pull-up diode} 70 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3600 0 0 {name=MPUS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=lMPUSt lab=vin}
C {lab_pin.sym} 420 3630 0 1 {name=lMPUSb lab=pud}
C {lab_pin.sym} 380 3600 0 0 {name=lMPUSg lab=ibias}
C {lab_pin.sym} 420 3600 0 1 {name=lMPUSw lab=vin}
T {0.25 uA dead zone, keeps the pull-up off while the sink idles} 470 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3600 0 0 {name=MPPU L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=lMPPUt lab=vin}
C {lab_pin.sym} 820 3630 0 1 {name=lMPPUb lab=pg}
C {lab_pin.sym} 780 3600 0 0 {name=lMPPUg lab=pud}
C {lab_pin.sym} 820 3600 0 1 {name=lMPPUw lab=vin}
T {pg pull-up, 8 times the diode, about 125 uA at most, no more so that the paths do not ring at 5 V; off at rest behind the dead zone, so no cascode} 870 3575 0 0 0.2 0.2 {}
