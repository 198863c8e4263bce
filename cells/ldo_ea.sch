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
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RCAS W=0.69 L=648.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=gnd}
T {about 320 kohm, sets the cascodes 0.63 V below the master gate, room for RFA1 and RFA2 at 2.3 V} 470 -25 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNTA L=2 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=td}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=gnd}
T {adaptive tail, copies MNTD, 17 uA at 30 mA with Vdsat under 0.1 V} 70 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MN1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l40 lab=f1}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 820 200 0 1 {name=l43 lab=gnd}
T {weak inversion pair, 80 um2 each for offset} 870 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MN2 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l44 lab=f2}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=s2}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1220 200 0 1 {name=l47 lab=gnd}
T {weak inversion pair, 80 um2 each for offset} 1270 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=MPF1 L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l48 lab=vin}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=f1}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 1620 200 0 1 {name=l51 lab=vin}
T {1.5 uA, above the whole tail so no branch starves; 192 um2, since their mismatch set most of the light-load offset} 1670 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MPF2 L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l52 lab=vin}
C {lab_pin.sym} 2020 230 0 1 {name=l53 lab=f2}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 2020 200 0 1 {name=l55 lab=vin}
T {1.5 uA, above the whole tail so no branch starves; 192 um2, since their mismatch set most of the light-load offset} 2070 175 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MPFA L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l64 lab=sfa}
C {lab_pin.sym} 820 430 0 1 {name=l65 lab=pa}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=pa}
C {lab_pin.sym} 820 400 0 1 {name=l67 lab=vin}
T {adaptive folding diode, W/L 40 for a low Vdsat under the 0.2 V drop of RFA} 870 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MPFA1 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l68 lab=sfa1}
C {lab_pin.sym} 1220 430 0 1 {name=l69 lab=f1}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=pa}
C {lab_pin.sym} 1220 400 0 1 {name=l71 lab=vin}
T {adaptive folding source, 1:1 with MPFA; its mismatch set most of the offset at 30 and 50 mA} 1270 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=MPFA2 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l72 lab=sfa2}
C {lab_pin.sym} 1620 430 0 1 {name=l73 lab=f2}
C {lab_pin.sym} 1580 400 0 0 {name=l74 lab=pa}
C {lab_pin.sym} 1620 400 0 1 {name=l75 lab=vin}
T {adaptive folding source, 1:1 with MPFA; its mismatch set most of the offset at 30 and 50 mA} 1670 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=MC1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l76 lab=f1}
C {lab_pin.sym} 2020 430 0 1 {name=l77 lab=m1}
C {lab_pin.sym} 1980 400 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2020 400 0 1 {name=l79 lab=vin}
T {folding cascode, wide so that f1 and f2 sit low enough for MPFA1 and MPFA2 at 50 mA} 2070 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MC2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l80 lab=f2}
C {lab_pin.sym} 20 630 0 1 {name=l81 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 20 600 0 1 {name=l83 lab=vin}
T {folding cascode, wide so that f1 and f2 sit low enough for MPFA1 and MPFA2 at 50 mA} 70 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MN3 L=4 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l84 lab=m1}
C {lab_pin.sym} 420 630 0 1 {name=l85 lab=sm3}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=m1}
C {lab_pin.sym} 420 600 0 1 {name=l87 lab=gnd}
T {output mirror diode, wide so m1 sits near out and the offset does not grow with iadapt} 470 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MN4 L=4 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l88 lab=out}
C {lab_pin.sym} 820 630 0 1 {name=l89 lab=sm4}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1400 0 0 {name=MPTA L=2 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l309 lab=sta}
C {lab_pin.sym} 820 1430 0 1 {name=l310 lab=tc}
C {lab_pin.sym} 780 1400 0 0 {name=l311 lab=pa}
C {lab_pin.sym} 820 1400 0 1 {name=l312 lab=vin}
T {adaptive tail from the capped folding diode, 0.75 of MPFA1, degenerated like it} 870 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=MPTAC L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l313 lab=tc}
C {lab_pin.sym} 1220 1430 0 1 {name=l314 lab=td}
C {lab_pin.sym} 1180 1400 0 0 {name=l315 lab=ibias}
C {lab_pin.sym} 1220 1400 0 1 {name=l316 lab=vin}
T {cascode, same size as MC1 so MPTA sees the Vsd of MPFA1 and the tail keeps its ratio} 1270 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1400 0 0 {name=MNTD L=2 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=RS1 W=1.41 L=22.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1570 0 1 {name=l405 lab=s1}
C {lab_pin.sym} 400 1630 0 1 {name=l406 lab=tail}
C {lab_pin.sym} 380 1600 0 0 {name=l407 lab=gnd}
T {about 5 kohm, degeneration narrows the spread of gm at 30 mA between hot and cold} 470 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RS2 W=1.41 L=22.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 0 1 {name=l408 lab=s2}
C {lab_pin.sym} 800 1630 0 1 {name=l409 lab=tail}
C {lab_pin.sym} 780 1600 0 0 {name=l410 lab=gnd}
T {about 5 kohm, degeneration narrows the spread of gm at 30 mA between hot and cold} 870 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=RRDY W=0.69 L=379.5 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MNOT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=lMNOTt lab=otail}
C {lab_pin.sym} 20 1830 0 1 {name=lMNOTb lab=gnd}
C {lab_pin.sym} -20 1800 0 0 {name=lMNOTg lab=nb}
C {lab_pin.sym} 20 1800 0 1 {name=lMNOTw lab=gnd}
T {2 uA tail of the lower window comparator, so ocmp slews through its wiring in well under the RC delay} 70 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MNO1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=lMNO1t lab=od}
C {lab_pin.sym} 420 1830 0 1 {name=lMNO1b lab=otail}
C {lab_pin.sym} 380 1800 0 0 {name=lMNO1g lab=inn}
C {lab_pin.sym} 420 1800 0 1 {name=lMNO1w lab=gnd}
T {fb side of the lower window comparator, 16 um2 like the ready pair} 470 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MNO2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=lMNO2t lab=ocmp}
C {lab_pin.sym} 820 1830 0 1 {name=lMNO2b lab=os}
C {lab_pin.sym} 780 1800 0 0 {name=lMNO2g lab=inp}
C {lab_pin.sym} 820 1800 0 1 {name=lMNO2w lab=gnd}
T {vref side, RO in its source} 870 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RO W=0.69 L=29.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 1 {name=lROt lab=os}
C {lab_pin.sym} 1200 1830 0 1 {name=lROb lab=otail}
C {lab_pin.sym} 1180 1800 0 0 {name=lROw lab=gnd}
T {about 14 kohm, 14 mV at 1 uA; with the mirror and inverter the trip is 0.98 vref} 1270 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MPO1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=lMPO1t lab=vin}
C {lab_pin.sym} 1620 1830 0 1 {name=lMPO1b lab=od}
C {lab_pin.sym} 1580 1800 0 0 {name=lMPO1g lab=od}
C {lab_pin.sym} 1620 1800 0 1 {name=lMPO1w lab=vin}
T {comparator mirror diode, 64 um2, since the mirror set most of the spread of the lower edge} 1670 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=MPO2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=lMPO2t lab=vin}
C {lab_pin.sym} 2020 1830 0 1 {name=lMPO2b lab=orc}
C {lab_pin.sym} 1980 1800 0 0 {name=lMPO2g lab=od}
C {lab_pin.sym} 2020 1800 0 1 {name=lMPO2w lab=vin}
T {same size as MPO1, ocmp rises once fb is above the lower window edge} 2070 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MPOC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=lMPOCt lab=orc}
C {lab_pin.sym} 20 2030 0 1 {name=lMPOCb lab=ocmp}
C {lab_pin.sym} -20 2000 0 0 {name=lMPOCg lab=ibias}
C {lab_pin.sym} 20 2000 0 1 {name=lMPOCw lab=vin}
T {cascode keeps the trip from moving with the supply} 70 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2000 0 0 {name=MNUT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=lMNUTt lab=utail}
C {lab_pin.sym} 420 2030 0 1 {name=lMNUTb lab=gnd}
C {lab_pin.sym} 380 2000 0 0 {name=lMNUTg lab=nb}
C {lab_pin.sym} 420 2000 0 1 {name=lMNUTw lab=gnd}
T {2 uA tail of the upper window comparator, so ucmp slews through its wiring in well under the RC delay} 470 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2000 0 0 {name=MNU1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=lMNU1t lab=ucmp}
C {lab_pin.sym} 820 2030 0 1 {name=lMNU1b lab=us}
C {lab_pin.sym} 780 2000 0 0 {name=lMNU1g lab=inn}
C {lab_pin.sym} 820 2000 0 1 {name=lMNU1w lab=gnd}
T {fb side of the upper window comparator, RU in its source} 870 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2000 0 0 {name=RU W=0.69 L=29.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 1 {name=lRUt lab=us}
C {lab_pin.sym} 1200 2030 0 1 {name=lRUb lab=utail}
C {lab_pin.sym} 1180 2000 0 0 {name=lRUw lab=gnd}
T {about 14 kohm, 14 mV at 1 uA; with the mirror and inverter the trip is 1.02 vref} 1270 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2000 0 0 {name=MNU2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=lMNU2t lab=ud}
C {lab_pin.sym} 1620 2030 0 1 {name=lMNU2b lab=utail}
C {lab_pin.sym} 1580 2000 0 0 {name=lMNU2g lab=inp}
C {lab_pin.sym} 1620 2000 0 1 {name=lMNU2w lab=gnd}
T {vref side, 16 um2 like the ready pair} 1670 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2000 0 0 {name=MPU1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=lMPU1t lab=vin}
C {lab_pin.sym} 2020 2030 0 1 {name=lMPU1b lab=ud}
C {lab_pin.sym} 1980 2000 0 0 {name=lMPU1g lab=ud}
C {lab_pin.sym} 2020 2000 0 1 {name=lMPU1w lab=vin}
T {mirror diode on the vref side, so ucmp is high inside the window; 64 um2 for matching} 2070 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MPU2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lMPU2t lab=vin}
C {lab_pin.sym} 20 2230 0 1 {name=lMPU2b lab=urc}
C {lab_pin.sym} -20 2200 0 0 {name=lMPU2g lab=ud}
C {lab_pin.sym} 20 2200 0 1 {name=lMPU2w lab=vin}
T {same size as MPU1, ucmp stays high while fb is below the upper window edge} 70 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2200 0 0 {name=MPUC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=lMPUCt lab=urc}
C {lab_pin.sym} 420 2230 0 1 {name=lMPUCb lab=ucmp}
C {lab_pin.sym} 380 2200 0 0 {name=lMPUCg lab=ibias}
C {lab_pin.sym} 420 2200 0 1 {name=lMPUCw lab=vin}
T {cascode keeps the trip from moving with the supply} 470 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2200 0 0 {name=MPRI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=lMPRIt lab=vin}
C {lab_pin.sym} 820 2230 0 1 {name=lMPRIb lab=rdyn}
C {lab_pin.sym} 780 2200 0 0 {name=lMPRIg lab=ready}
C {lab_pin.sym} 820 2200 0 1 {name=lMPRIw lab=vin}
T {local inverse of ready, so the enables follow ready and never lead it} 870 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2200 0 0 {name=MNRI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=lMNRIt lab=rdyn}
C {lab_pin.sym} 1220 2230 0 1 {name=lMNRIb lab=gnd}
C {lab_pin.sym} 1180 2200 0 0 {name=lMNRIg lab=ready}
C {lab_pin.sym} 1220 2200 0 1 {name=lMNRIw lab=gnd}
T {local inverse of ready, so the enables follow ready and never lead it} 1270 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2200 0 0 {name=MPOI L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=lMPOIt lab=vin}
C {lab_pin.sym} 1620 2230 0 1 {name=lMPOIb lab=ofast}
C {lab_pin.sym} 1580 2200 0 0 {name=lMPOIg lab=ocmp}
C {lab_pin.sym} 1620 2200 0 1 {name=lMPOIw lab=vin}
T {long inverter, little current while the comparator output passes mid-rail} 1670 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2200 0 0 {name=MNOI L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=lMNOIt lab=ofast}
C {lab_pin.sym} 2020 2230 0 1 {name=lMNOIb lab=gnd}
C {lab_pin.sym} 1980 2200 0 0 {name=lMNOIg lab=ocmp}
C {lab_pin.sym} 2020 2200 0 1 {name=lMNOIw lab=gnd}
T {long inverter, little current while the comparator output passes mid-rail} 2070 2175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RDO W=0.35 L=680 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=lRDOt lab=oslow}
C {lab_pin.sym} 0 2430 0 1 {name=lRDOb lab=ofast}
C {lab_pin.sym} -20 2400 0 0 {name=lRDOw lab=gnd}
T {about 680 kohm, 0.7 us with the 1 pF below} 70 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CDO model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=lCDOt lab=oslow}
C {lab_pin.sym} 400 2430 0 1 {name=lCDOb lab=gnd}
T {1.1 pF; the enable follows the window about 0.5 to 1.1 us later, longer than the 0.3 to 0.35 us a load step spends outside it} 470 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=MPON1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=lMPON1t lab=vin}
C {lab_pin.sym} 820 2430 0 1 {name=lMPON1b lab=on1}
C {lab_pin.sym} 780 2400 0 0 {name=lMPON1g lab=rdyn}
C {lab_pin.sym} 820 2400 0 1 {name=lMPON1w lab=vin}
T {NOR with rdyn, so an enable needs ready} 870 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MPON2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=lMPON2t lab=on1}
C {lab_pin.sym} 1220 2430 0 1 {name=lMPON2b lab=over_enable}
C {lab_pin.sym} 1180 2400 0 0 {name=lMPON2g lab=oslow}
C {lab_pin.sym} 1220 2400 0 1 {name=lMPON2w lab=vin}
T {4/1 in series puts the NOR threshold near mid-supply, so both edges take about as long} 1270 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MNON1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=lMNON1t lab=over_enable}
C {lab_pin.sym} 1620 2430 0 1 {name=lMNON1b lab=gnd}
C {lab_pin.sym} 1580 2400 0 0 {name=lMNON1g lab=rdyn}
C {lab_pin.sym} 1620 2400 0 1 {name=lMNON1w lab=gnd}
T {holds the enable low while ready is clear} 1670 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MNON2 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=lMNON2t lab=over_enable}
C {lab_pin.sym} 2020 2430 0 1 {name=lMNON2b lab=gnd}
C {lab_pin.sym} 1980 2400 0 0 {name=lMNON2g lab=oslow}
C {lab_pin.sym} 2020 2400 0 1 {name=lMNON2w lab=gnd}
T {pulls the enable low once the slow node leaves the window side} 2070 2375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2600 0 0 {name=MPUI L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=lMPUIt lab=vin}
C {lab_pin.sym} 20 2630 0 1 {name=lMPUIb lab=ufast}
C {lab_pin.sym} -20 2600 0 0 {name=lMPUIg lab=ucmp}
C {lab_pin.sym} 20 2600 0 1 {name=lMPUIw lab=vin}
T {long inverter, little current while the comparator output passes mid-rail} 70 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2600 0 0 {name=MNUI L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=lMNUIt lab=ufast}
C {lab_pin.sym} 420 2630 0 1 {name=lMNUIb lab=gnd}
C {lab_pin.sym} 380 2600 0 0 {name=lMNUIg lab=ucmp}
C {lab_pin.sym} 420 2600 0 1 {name=lMNUIw lab=gnd}
T {long inverter, little current while the comparator output passes mid-rail} 470 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2600 0 0 {name=RDU W=0.35 L=680 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2570 0 1 {name=lRDUt lab=uslow}
C {lab_pin.sym} 800 2630 0 1 {name=lRDUb lab=ufast}
C {lab_pin.sym} 780 2600 0 0 {name=lRDUw lab=gnd}
T {about 680 kohm, 0.7 us with the 1 pF below} 870 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2600 0 0 {name=CDU model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 1 {name=lCDUt lab=uslow}
C {lab_pin.sym} 1200 2630 0 1 {name=lCDUb lab=gnd}
T {1.1 pF; the enable follows the window about 0.5 to 1.1 us later, longer than the 0.3 to 0.35 us a load step spends outside it} 1270 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2600 0 0 {name=MPUN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=lMPUN1t lab=vin}
C {lab_pin.sym} 1620 2630 0 1 {name=lMPUN1b lab=un1}
C {lab_pin.sym} 1580 2600 0 0 {name=lMPUN1g lab=rdyn}
C {lab_pin.sym} 1620 2600 0 1 {name=lMPUN1w lab=vin}
T {NOR with rdyn, so an enable needs ready} 1670 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2600 0 0 {name=MPUN2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=lMPUN2t lab=un1}
C {lab_pin.sym} 2020 2630 0 1 {name=lMPUN2b lab=under_enable}
C {lab_pin.sym} 1980 2600 0 0 {name=lMPUN2g lab=uslow}
C {lab_pin.sym} 2020 2600 0 1 {name=lMPUN2w lab=vin}
T {4/1 in series puts the NOR threshold near mid-supply, so both edges take about as long} 2070 2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2800 0 0 {name=MNUN1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=lMNUN1t lab=under_enable}
C {lab_pin.sym} 20 2830 0 1 {name=lMNUN1b lab=gnd}
C {lab_pin.sym} -20 2800 0 0 {name=lMNUN1g lab=rdyn}
C {lab_pin.sym} 20 2800 0 1 {name=lMNUN1w lab=gnd}
T {holds the enable low while ready is clear} 70 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2800 0 0 {name=MNUN2 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=lMNUN2t lab=under_enable}
C {lab_pin.sym} 420 2830 0 1 {name=lMNUN2b lab=gnd}
C {lab_pin.sym} 380 2800 0 0 {name=lMNUN2g lab=uslow}
C {lab_pin.sym} 420 2800 0 1 {name=lMNUN2w lab=gnd}
T {pulls the enable low once the slow node leaves the window side} 470 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=RFA W=1.41 L=25.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 1 {name=lRFAt lab=vin}
C {lab_pin.sym} 0 3030 0 1 {name=lRFAb lab=sfa}
C {lab_pin.sym} -20 3000 0 0 {name=lRFAw lab=gnd}
T {about 6 kohm, 0.2 V at the 33 uA of 50 mA; keeps MPFA1 and MPFA2 matched to the diode} 70 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=RFA1 W=1.41 L=25.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 1 {name=lRFA1t lab=vin}
C {lab_pin.sym} 400 3030 0 1 {name=lRFA1b lab=sfa1}
C {lab_pin.sym} 380 3000 0 0 {name=lRFA1w lab=gnd}
T {about 6 kohm, degeneration cuts the mismatch of MPFA1 against MPFA2 by about two} 470 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3000 0 0 {name=RFA2 W=1.41 L=25.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2970 0 1 {name=lRFA2t lab=vin}
C {lab_pin.sym} 800 3030 0 1 {name=lRFA2b lab=sfa2}
C {lab_pin.sym} 780 3000 0 0 {name=lRFA2w lab=gnd}
T {about 6 kohm, degeneration cuts the mismatch of MPFA1 against MPFA2 by about two} 870 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=RTA W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 1 {name=lRTAt lab=vin}
C {lab_pin.sym} 1200 3030 0 1 {name=lRTAb lab=sta}
C {lab_pin.sym} 1180 3000 0 0 {name=lRTAw lab=gnd}
T {about 8 kohm, 4/3 of RFA for the 0.75 current of MPTA} 1270 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=RM3 W=1.41 L=11.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 1 {name=lRM3t lab=sm3}
C {lab_pin.sym} 1600 3030 0 1 {name=lRM3b lab=gnd}
C {lab_pin.sym} 1580 3000 0 0 {name=lRM3w lab=gnd}
T {about 2.7 kohm, 65 mV at the 24 uA of 50 mA; more lifts m1 above out and the offset grows with iadapt until the loop gain turns negative} 1670 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3000 0 0 {name=RM4 W=1.41 L=11.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2970 0 1 {name=lRM4t lab=sm4}
C {lab_pin.sym} 2000 3030 0 1 {name=lRM4b lab=gnd}
C {lab_pin.sym} 1980 3000 0 0 {name=lRM4w lab=gnd}
T {about 2.7 kohm, 65 mV at the 24 uA of 50 mA; more lifts m1 above out and the offset grows with iadapt until the loop gain turns negative} 2070 2975 0 0 0.2 0.2 {}
