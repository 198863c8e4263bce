v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -320 0 0 {name=p5 lab=out}
C {opin.sym} -300 -300 0 0 {name=p6 lab=ready}
C {opin.sym} -300 -280 0 0 {name=p7 lab=over_enable}
C {opin.sym} -300 -260 0 0 {name=p8 lab=under_enable}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=ibias}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=iadapt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vin}
T {2 uA reference, weak inversion for matching} 70 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RCAS W=0.5 L=320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=gnd}
T {about 210 kohm, sets the cascodes 0.42 V below the master gate so the adaptive folding sources stay saturated} 470 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=ntc}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=vin}
T {1 uA into the tail diode} 870 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPTC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 lab=ntc}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=vin}
T {cascode holds the tail current at 5 V} 1270 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l24 lab=nb}
C {lab_pin.sym} 1620 30 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 1620 0 0 1 {name=l27 lab=gnd}
T {tail reference diode} 1670 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MNT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 2020 30 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 2020 0 0 1 {name=l31 lab=gnd}
T {1 uA tail at light load, sets the light-load unity-gain frequency} 2070 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNTA L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=td}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=gnd}
T {adaptive tail, copies MNTD, 17 uA at 30 mA with Vdsat under 0.1 V} 70 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MN1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l40 lab=f1}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 820 200 0 1 {name=l43 lab=gnd}
T {weak inversion pair, 80 um2 each for offset} 870 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MN2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l44 lab=f2}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=s2}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1220 200 0 1 {name=l47 lab=gnd}
T {weak inversion pair, 80 um2 each for offset} 1270 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=MPF1 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l48 lab=vin}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=f1}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 1620 200 0 1 {name=l51 lab=vin}
T {1.5 uA, above the whole tail so no branch starves} 1670 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MPF2 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l52 lab=vin}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=f2}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 2020 200 0 1 {name=l55 lab=vin}
T {1.5 uA, above the whole tail so no branch starves} 2070 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MNFA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l56 lab=fax}
C {lab_pin.sym} 20 430 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=iadapt}
C {lab_pin.sym} 20 400 0 1 {name=l59 lab=gnd}
T {25 uA into the adaptive folding diode at 30 mA with fax above 0.2 V} 70 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MNFL L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l60 lab=pa}
C {lab_pin.sym} 420 430 0 1 {name=l61 lab=fax}
C {lab_pin.sym} 380 400 0 0 {name=l62 lab=nl}
C {lab_pin.sym} 420 400 0 1 {name=l63 lab=gnd}
T {strong inversion on nl, caps the adaptive folding current near 45 uA and holds gm at 50 mA near its 30 mA value} 470 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MPFA L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l64 lab=vin}
C {lab_pin.sym} 820 430 0 1 {name=l65 lab=pa}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=pa}
C {lab_pin.sym} 820 400 0 1 {name=l67 lab=vin}
T {adaptive folding diode, low Vdsat for the 0.2 V under the cascodes} 870 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MPFA1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l68 lab=vin}
C {lab_pin.sym} 1220 430 0 1 {name=l69 lab=f1}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=pa}
C {lab_pin.sym} 1220 400 0 1 {name=l71 lab=vin}
T {adaptive folding source, 1:1 with MPFA, about 1.4 times the adaptive tail} 1270 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=MPFA2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l72 lab=vin}
C {lab_pin.sym} 1620 430 0 1 {name=l73 lab=f2}
C {lab_pin.sym} 1580 400 0 0 {name=l74 lab=pa}
C {lab_pin.sym} 1620 400 0 1 {name=l75 lab=vin}
T {adaptive folding source, 1:1 with MPFA, about 1.4 times the adaptive tail} 1670 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=MC1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l76 lab=f1}
C {lab_pin.sym} 2020 430 0 1 {name=l77 lab=m1}
C {lab_pin.sym} 1980 400 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2020 400 0 1 {name=l79 lab=vin}
T {folding cascode, wide for headroom at 16 uA} 2070 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MC2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l80 lab=f2}
C {lab_pin.sym} 20 630 0 1 {name=l81 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 20 600 0 1 {name=l83 lab=vin}
T {folding cascode, wide for headroom at 16 uA} 70 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MN3 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l84 lab=m1}
C {lab_pin.sym} 420 630 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=m1}
C {lab_pin.sym} 420 600 0 1 {name=l87 lab=gnd}
T {output mirror diode, wide so m1 sits near out and the offset does not grow with iadapt} 470 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MN4 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l88 lab=out}
C {lab_pin.sym} 820 630 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=m1}
C {lab_pin.sym} 820 600 0 1 {name=l91 lab=gnd}
T {output mirror, out = I(MN1) - I(MN2), 190 um2 for matching at light load} 870 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MNRT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l92 lab=rtail}
C {lab_pin.sym} 1220 630 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 1220 600 0 1 {name=l95 lab=gnd}
T {0.5 uA comparator tail} 1270 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=MNR1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l96 lab=rd}
C {lab_pin.sym} 1620 630 0 1 {name=l97 lab=rtail}
C {lab_pin.sym} 1580 600 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 1620 600 0 1 {name=l99 lab=gnd}
T {same size as MNR2, L=2 keeps the trip level from moving with the supply} 1670 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=MNR2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l100 lab=cmp}
C {lab_pin.sym} 2020 630 0 1 {name=l101 lab=rs}
C {lab_pin.sym} 1980 600 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 2020 600 0 1 {name=l103 lab=gnd}
T {reference side of the ready comparator} 2070 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPR1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l104 lab=vin}
C {lab_pin.sym} 20 830 0 1 {name=l105 lab=rd}
C {lab_pin.sym} -20 800 0 0 {name=l106 lab=rd}
C {lab_pin.sym} 20 800 0 1 {name=l107 lab=vin}
T {comparator mirror diode on the fb side} 70 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPR2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l108 lab=vin}
C {lab_pin.sym} 420 830 0 1 {name=l109 lab=rc}
C {lab_pin.sym} 380 800 0 0 {name=l110 lab=rd}
C {lab_pin.sym} 420 800 0 1 {name=l111 lab=vin}
T {cmp rises once the fb side carries more} 470 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MPRC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l112 lab=rc}
C {lab_pin.sym} 820 830 0 1 {name=l113 lab=cmp}
C {lab_pin.sym} 780 800 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 820 800 0 1 {name=l115 lab=vin}
T {cascode keeps the trip level from moving with the supply} 870 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MNS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l116 lab=nready}
C {lab_pin.sym} 1220 830 0 1 {name=l117 lab=nset}
C {lab_pin.sym} 1180 800 0 0 {name=l118 lab=cmp}
C {lab_pin.sym} 1220 800 0 1 {name=l119 lab=gnd}
T {sets the latch} 1270 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 800 0 0 {name=MNSB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l120 lab=nset}
C {lab_pin.sym} 1620 830 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 1580 800 0 0 {name=l122 lab=bgood}
C {lab_pin.sym} 1620 800 0 1 {name=l123 lab=gnd}
T {lets the latch set only once the bias has been up a few us} 1670 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 800 0 0 {name=MPBG L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l124 lab=vin}
C {lab_pin.sym} 2020 830 0 1 {name=l125 lab=bgood}
C {lab_pin.sym} 1980 800 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 2020 800 0 1 {name=l127 lab=vin}
T {about 0.25 uA charges CBG once the bias is up} 2070 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CBG model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l128 lab=bgood}
C {lab_pin.sym} 0 1030 0 1 {name=l129 lab=gnd}
T {1 pF, delays the set by about 3 us} 70 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=MNH L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l130 lab=nready}
C {lab_pin.sym} 420 1030 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 380 1000 0 0 {name=l132 lab=ready}
C {lab_pin.sym} 420 1000 0 1 {name=l133 lab=gnd}
T {holds the latch set} 470 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=MPW1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l134 lab=wr}
C {lab_pin.sym} 820 1030 0 1 {name=l135 lab=nready}
C {lab_pin.sym} 780 1000 0 0 {name=l136 lab=gnd}
C {lab_pin.sym} 820 1000 0 1 {name=l137 lab=vin}
T {weak reset current, a few hundred nA, independent of the bias} 870 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MPW2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l138 lab=vin}
C {lab_pin.sym} 1220 1030 0 1 {name=l139 lab=wr}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=gnd}
C {lab_pin.sym} 1220 1000 0 1 {name=l141 lab=vin}
T {second half of the weak reset device} 1270 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CRST model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l142 lab=vin}
C {lab_pin.sym} 1600 1030 0 1 {name=l143 lab=nready}
T {50 fF lifts nready with the supply so ready starts low} 1670 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1000 0 0 {name=MPI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l144 lab=vin}
C {lab_pin.sym} 2020 1030 0 1 {name=l145 lab=ready}
C {lab_pin.sym} 1980 1000 0 0 {name=l146 lab=nready}
C {lab_pin.sym} 2020 1000 0 1 {name=l147 lab=vin}
T {latch inverter} 2070 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l148 lab=ready}
C {lab_pin.sym} 20 1230 0 1 {name=l149 lab=gnd}
C {lab_pin.sym} -20 1200 0 0 {name=l150 lab=nready}
C {lab_pin.sym} 20 1200 0 1 {name=l151 lab=gnd}
T {latch inverter} 70 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MPL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l301 lab=vin}
C {lab_pin.sym} 20 1430 0 1 {name=l302 lab=nlc}
C {lab_pin.sym} -20 1400 0 0 {name=l303 lab=pb}
C {lab_pin.sym} 20 1400 0 1 {name=l304 lab=vin}
T {0.5 uA into the limiter gate diode} 70 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MNLD L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l305 lab=nl}
C {lab_pin.sym} 420 1430 0 1 {name=l306 lab=gnd}
C {lab_pin.sym} 380 1400 0 0 {name=l307 lab=nl}
C {lab_pin.sym} 420 1400 0 1 {name=l308 lab=gnd}
T {long diode, holds nl near 1.6 V for the limiter} 470 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1400 0 0 {name=MPTA L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l309 lab=vin}
C {lab_pin.sym} 820 1430 0 1 {name=l310 lab=tc}
C {lab_pin.sym} 780 1400 0 0 {name=l311 lab=pa}
C {lab_pin.sym} 820 1400 0 1 {name=l312 lab=vin}
T {adaptive tail from the capped folding diode, 0.75 of MPFA1} 870 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=MPTAC L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l313 lab=tc}
C {lab_pin.sym} 1220 1430 0 1 {name=l314 lab=td}
C {lab_pin.sym} 1180 1400 0 0 {name=l315 lab=ibias}
C {lab_pin.sym} 1220 1400 0 1 {name=l316 lab=vin}
T {cascode, same Vsd as MPFA1 so the tail keeps its ratio to the folding sources} 1270 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1400 0 0 {name=MNTD L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l317 lab=td}
C {lab_pin.sym} 1620 1430 0 1 {name=l318 lab=gnd}
C {lab_pin.sym} 1580 1400 0 0 {name=l319 lab=td}
C {lab_pin.sym} 1620 1400 0 1 {name=l320 lab=gnd}
T {adaptive tail diode} 1670 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MPLC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l401 lab=nlc}
C {lab_pin.sym} 20 1630 0 1 {name=l402 lab=nl}
C {lab_pin.sym} -20 1600 0 0 {name=l403 lab=ibias}
C {lab_pin.sym} 20 1600 0 1 {name=l404 lab=vin}
T {cascode, holds nl and the limit the same at 2.3 and 5 V} 70 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=RS1 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1570 0 1 {name=l405 lab=s1}
C {lab_pin.sym} 400 1630 0 1 {name=l406 lab=tail}
C {lab_pin.sym} 380 1600 0 0 {name=l407 lab=gnd}
T {about 5 kohm, degeneration narrows the spread of gm at 30 mA between hot and cold} 470 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RS2 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 0 1 {name=l408 lab=s2}
C {lab_pin.sym} 800 1630 0 1 {name=l409 lab=tail}
C {lab_pin.sym} 780 1600 0 0 {name=l410 lab=gnd}
T {about 5 kohm, degeneration narrows the spread of gm at 30 mA between hot and cold} 870 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=RRDY W=0.5 L=275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l501 lab=rs}
C {lab_pin.sym} 1200 1630 0 1 {name=l502 lab=rtail}
C {lab_pin.sym} 1180 1600 0 0 {name=l503 lab=gnd}
T {about 180 kohm at 0.25 uA, trips about 60 mV below vref with little drift over temperature} 1270 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=CRDY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l504 lab=cmp}
C {lab_pin.sym} 1600 1630 0 1 {name=l505 lab=gnd}
T {200 fF, keeps a fast fb ramp from setting the latch before MNR2 takes its share through RRDY} 1670 1575 0 0 0.2 0.2 {}
C {capa.sym} 400 1200 0 0 {name=CW1 value=10f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 400 1170 0 1 {name=l152 lab=out}
C {lab_pin.sym} 400 1230 0 1 {name=l153 lab=gnd}
T {output route to the buffer} 470 1175 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=CW2 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 800 1170 0 1 {name=l154 lab=f1}
C {lab_pin.sym} 800 1230 0 1 {name=l155 lab=gnd}
T {folding node} 870 1175 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=CW3 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 1200 1170 0 1 {name=l156 lab=f2}
C {lab_pin.sym} 1200 1230 0 1 {name=l157 lab=gnd}
T {folding node} 1270 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MPEO L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=lMPEOd lab=over_enable}
C {lab_pin.sym} 20 1830 0 1 {name=lMPEOs lab=vin}
C {lab_pin.sym} -20 1800 0 0 {name=lMPEOg lab=nready}
C {lab_pin.sym} 20 1800 0 1 {name=lMPEOb lab=vin}
T {enable of the overshoot paths} 70 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MNEO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=lMNEOd lab=over_enable}
C {lab_pin.sym} 420 1830 0 1 {name=lMNEOs lab=gnd}
C {lab_pin.sym} 380 1800 0 0 {name=lMNEOg lab=nready}
C {lab_pin.sym} 420 1800 0 1 {name=lMNEOb lab=gnd}
T {enable of the overshoot paths} 470 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=MPEU L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=lMPEUd lab=under_enable}
C {lab_pin.sym} 820 1830 0 1 {name=lMPEUs lab=vin}
C {lab_pin.sym} 780 1800 0 0 {name=lMPEUg lab=nready}
C {lab_pin.sym} 820 1800 0 1 {name=lMPEUb lab=vin}
T {enable of the undershoot paths} 870 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MNEU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=lMNEUd lab=under_enable}
C {lab_pin.sym} 1220 1830 0 1 {name=lMNEUs lab=gnd}
C {lab_pin.sym} 1180 1800 0 0 {name=lMNEUg lab=nready}
C {lab_pin.sym} 1220 1800 0 1 {name=lMNEUb lab=gnd}
T {enable of the undershoot paths} 1270 1775 0 0 0.2 0.2 {}
