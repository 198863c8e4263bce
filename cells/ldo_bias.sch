v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_bias} -600 -1400 0 0 0.6 0.6 {}
T {finger counts (nf) are those of the drawn cell, 20 to 25 um a finger, same W and L as one wide device} 0 -1400 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1300 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -1260 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -1220 0 0 {name=p3 lab=ib_ea}
C {iopin.sym} -600 -1180 0 0 {name=p4 lab=ib_buf}
T {PMOS mirror} 0 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=MP1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 20 -1170 0 1 {name=l2 lab=pmid1}
C {lab_pin.sym} -20 -1200 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vin}
T {self-cascode top, W/L 20 in weak inversion keeps Vsg at 1.21 V at 2.3 V ss cold, L=4 for low DIBL} 110 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1050 0 0 {name=MP1C L=0.5 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1080 0 1 {name=l5 lab=pmid1}
C {lab_pin.sym} 20 -1020 0 1 {name=l6 lab=pgate}
C {lab_pin.sym} -20 -1050 0 0 {name=l7 lab=pgate}
C {lab_pin.sym} 20 -1050 0 1 {name=l8 lab=vin}
T {self-cascode bottom, W/L 800 leaves MP1 0.18 V Vsd, in saturation at 2.3 V ss cold} 110 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1200 0 0 {name=MP3 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 1420 -1170 0 1 {name=l10 lab=pmid3}
C {lab_pin.sym} 1380 -1200 0 0 {name=l11 lab=pgate}
C {lab_pin.sym} 1420 -1200 0 1 {name=l12 lab=vin}
T {copy of MP1, feeds drive} 1510 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1050 0 0 {name=MP3C L=0.5 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -1080 0 1 {name=l13 lab=pmid3}
C {lab_pin.sym} 1420 -1020 0 1 {name=l14 lab=drive}
C {lab_pin.sym} 1380 -1050 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 1420 -1050 0 1 {name=l16 lab=vin}
T {copy of MP1C, holds the copy to 1 % from 2.3 V to 5 V} 1510 -1060 0 0 0.2 0.2 {}
T {CTAT loop} 0 -850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -750 0 0 {name=MNA L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l17 lab=drive}
C {lab_pin.sym} 20 -720 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} -20 -750 0 0 {name=l19 lab=ngate}
C {lab_pin.sym} 20 -750 0 1 {name=l20 lab=gnd}
T {W/L 25 in weak inversion keeps ngate at 0.87 V at 2.3 V ss cold} 110 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -750 0 0 {name=MNB L=1 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -780 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 1420 -720 0 1 {name=l22 lab=ngate}
C {lab_pin.sym} 1380 -750 0 0 {name=l23 lab=drive}
C {lab_pin.sym} 1420 -750 0 1 {name=l24 lab=gnd}
T {follower puts ngate across R3, W/L 200 for low Vgs so 0.22 V Vds is left at 2.3 V ss cold} 1510 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -1200 0 0 {name=R3A W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -1230 0 1 {name=l25 lab=ngate}
C {lab_pin.sym} 2800 -1170 0 1 {name=l26 lab=rctat1}
C {lab_pin.sym} 2780 -1200 0 0 {name=l27 lab=gnd}
T {CTAT resistor, 8 x 100 um in series, 0.80 MOhm at tt, same width as R1 so the poly width bias tracks} 2910 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -1050 0 0 {name=R3B W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -1080 0 1 {name=l28 lab=rctat1}
C {lab_pin.sym} 2800 -1020 0 1 {name=l29 lab=rctat2}
C {lab_pin.sym} 2780 -1050 0 0 {name=l30 lab=gnd}
T {segment of R3} 2910 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -900 0 0 {name=R3C W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -930 0 1 {name=l31 lab=rctat2}
C {lab_pin.sym} 2800 -870 0 1 {name=l32 lab=rctat3}
C {lab_pin.sym} 2780 -900 0 0 {name=l33 lab=gnd}
T {segment of R3} 2910 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -750 0 0 {name=R3D W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -780 0 1 {name=l34 lab=rctat3}
C {lab_pin.sym} 2800 -720 0 1 {name=l35 lab=rctat4}
C {lab_pin.sym} 2780 -750 0 0 {name=l36 lab=gnd}
T {segment of R3} 2910 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -600 0 0 {name=R3E W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -630 0 1 {name=l37 lab=rctat4}
C {lab_pin.sym} 2800 -570 0 1 {name=l38 lab=rctat5}
C {lab_pin.sym} 2780 -600 0 0 {name=l39 lab=gnd}
T {segment of R3} 2910 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -450 0 0 {name=R3F W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -480 0 1 {name=l40 lab=rctat5}
C {lab_pin.sym} 2800 -420 0 1 {name=l41 lab=rctat6}
C {lab_pin.sym} 2780 -450 0 0 {name=l42 lab=gnd}
T {segment of R3} 2910 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=R3G W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -330 0 1 {name=l43 lab=rctat6}
C {lab_pin.sym} 2800 -270 0 1 {name=l44 lab=rctat7}
C {lab_pin.sym} 2780 -300 0 0 {name=l45 lab=gnd}
T {segment of R3} 2910 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -150 0 0 {name=R3H W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -180 0 1 {name=l46 lab=rctat7}
C {lab_pin.sym} 2800 -120 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 2780 -150 0 0 {name=l48 lab=gnd}
T {segment of R3} 2910 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -550 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -580 0 1 {name=l49 lab=drive}
C {lab_pin.sym} 0 -520 0 1 {name=l50 lab=gnd}
T {3.2 pF, dominant pole on drive, about 60 deg phase margin at every corner} 110 -560 0 0 0.2 0.2 {}
T {PTAT core} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MNC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l51 lab=pgate}
C {lab_pin.sym} 1420 -270 0 1 {name=l52 lab=casc}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 lab=drive}
C {lab_pin.sym} 1420 -300 0 1 {name=l54 lab=gnd}
T {cascode holds the MN2 drains at 0.3 V to 0.8 V against DIBL, W/L 5 leaves it 0.32 V Vds at 2.3 V ss cold} 1510 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN2A L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l55 lab=casc}
C {lab_pin.sym} 20 30 0 1 {name=l56 lab=nres}
C {lab_pin.sym} -20 0 0 0 {name=l57 lab=ngate}
C {lab_pin.sym} 20 0 0 1 {name=l58 lab=gnd}
T {one of 4 copies of MNA, area ratio 4 sets the PTAT step} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MN2B L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 lab=casc}
C {lab_pin.sym} 1420 30 0 1 {name=l60 lab=nres}
C {lab_pin.sym} 1380 0 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 1420 0 0 1 {name=l62 lab=gnd}
T {copy of MN2A} 1510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MN2C L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l63 lab=casc}
C {lab_pin.sym} 20 180 0 1 {name=l64 lab=nres}
C {lab_pin.sym} -20 150 0 0 {name=l65 lab=ngate}
C {lab_pin.sym} 20 150 0 1 {name=l66 lab=gnd}
T {copy of MN2A} 110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 150 0 0 {name=MN2D L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l67 lab=casc}
C {lab_pin.sym} 1420 180 0 1 {name=l68 lab=nres}
C {lab_pin.sym} 1380 150 0 0 {name=l69 lab=ngate}
C {lab_pin.sym} 1420 150 0 1 {name=l70 lab=gnd}
T {copy of MN2A} 1510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 150 0 0 {name=R1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 120 0 1 {name=l71 lab=nres}
C {lab_pin.sym} 2800 180 0 1 {name=l72 lab=gnd}
C {lab_pin.sym} 2780 150 0 0 {name=l73 lab=gnd}
T {R = R1 = 70.6 kOhm (res_high_po 0.35 x 70 um, tt, 27 C). v(nres)/R is only the PTAT share of the reference, 1.07 uA of 2.0 uA at tt, and R3 carries the CTAT rest} 2910 140 0 0 0.2 0.2 {}
T {outputs} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MN3 L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l74 lab=ib_ea}
C {lab_pin.sym} 20 530 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} -20 500 0 0 {name=l76 lab=ngate}
C {lab_pin.sym} 20 500 0 1 {name=l77 lab=gnd}
T {1:1 copy of MNA, 2 uA sink, L=2 holds the 1 V to 3.8 V drain swing to 6 %} 110 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MN4 L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l78 lab=ib_buf}
C {lab_pin.sym} 1420 530 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1380 500 0 0 {name=l80 lab=ngate}
C {lab_pin.sym} 1420 500 0 1 {name=l81 lab=gnd}
T {same as MN3} 1510 490 0 0 0.2 0.2 {}
T {start-up} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MSU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l82 lab=vin}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=pullup1}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=gnd}
C {lab_pin.sym} 20 800 0 1 {name=l85 lab=vin}
T {pull-up stack of 8 with gates at gnd, 0.2 uA at 3.3 V tt, 0.7 uA at 5 V ff cold} 110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 950 0 0 {name=MSU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l86 lab=pullup1}
C {lab_pin.sym} 20 980 0 1 {name=l87 lab=pullup2}
C {lab_pin.sym} -20 950 0 0 {name=l88 lab=gnd}
C {lab_pin.sym} 20 950 0 1 {name=l89 lab=vin}
T {part of the pull-up stack} 110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MSU3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l90 lab=pullup2}
C {lab_pin.sym} 20 1130 0 1 {name=l91 lab=pullup3}
C {lab_pin.sym} -20 1100 0 0 {name=l92 lab=gnd}
C {lab_pin.sym} 20 1100 0 1 {name=l93 lab=vin}
T {part of the pull-up stack} 110 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1250 0 0 {name=MSU4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l94 lab=pullup3}
C {lab_pin.sym} 20 1280 0 1 {name=l95 lab=pullup4}
C {lab_pin.sym} -20 1250 0 0 {name=l96 lab=gnd}
C {lab_pin.sym} 20 1250 0 1 {name=l97 lab=vin}
T {part of the pull-up stack} 110 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MSU5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l98 lab=pullup4}
C {lab_pin.sym} 20 1430 0 1 {name=l99 lab=pullup5}
C {lab_pin.sym} -20 1400 0 0 {name=l100 lab=gnd}
C {lab_pin.sym} 20 1400 0 1 {name=l101 lab=vin}
T {part of the pull-up stack} 110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1550 0 0 {name=MSU6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l102 lab=pullup5}
C {lab_pin.sym} 20 1580 0 1 {name=l103 lab=pullup6}
C {lab_pin.sym} -20 1550 0 0 {name=l104 lab=gnd}
C {lab_pin.sym} 20 1550 0 1 {name=l105 lab=vin}
T {part of the pull-up stack} 110 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1700 0 0 {name=MSU7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l106 lab=pullup6}
C {lab_pin.sym} 20 1730 0 1 {name=l107 lab=pullup7}
C {lab_pin.sym} -20 1700 0 0 {name=l108 lab=gnd}
C {lab_pin.sym} 20 1700 0 1 {name=l109 lab=vin}
T {part of the pull-up stack} 110 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1850 0 0 {name=MSU8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l110 lab=pullup7}
C {lab_pin.sym} 20 1880 0 1 {name=l111 lab=start}
C {lab_pin.sym} -20 1850 0 0 {name=l112 lab=gnd}
C {lab_pin.sym} 20 1850 0 1 {name=l113 lab=vin}
T {part of the pull-up stack} 110 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 800 0 0 {name=MS2 L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l114 lab=start}
C {lab_pin.sym} 1420 830 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 1380 800 0 0 {name=l116 lab=ngate}
C {lab_pin.sym} 1420 800 0 1 {name=l117 lab=gnd}
T {sense, 1:1 copy of MNA, sinks 3 times the worst pull-up current once ngate is up} 1510 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=MS3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l118 lab=pgate}
C {lab_pin.sym} 1420 1030 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 1380 1000 0 0 {name=l120 lab=start}
C {lab_pin.sym} 1420 1000 0 1 {name=l121 lab=gnd}
T {kick, W/L 0.5 keeps the start-up surge below 40 uA, off once start is near 0 V} 1510 990 0 0 0.2 0.2 {}
T {wire loads} 0 2000 0 0 0.3 0.3 {}
C {capa.sym} 0 2100 0 0 {name=CW1 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 0 2070 0 1 {name=l122 lab=nres}
C {lab_pin.sym} 0 2130 0 1 {name=l123 lab=gnd}
C {capa.sym} 200 2100 0 0 {name=CW2 value=10f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 200 2070 0 1 {name=l124 lab=ngate}
C {lab_pin.sym} 200 2130 0 1 {name=l125 lab=gnd}
C {capa.sym} 400 2100 0 0 {name=CW3 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 400 2070 0 1 {name=l126 lab=pgate}
C {lab_pin.sym} 400 2130 0 1 {name=l127 lab=gnd}
C {capa.sym} 600 2100 0 0 {name=CW4 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 600 2070 0 1 {name=l128 lab=drive}
C {lab_pin.sym} 600 2130 0 1 {name=l129 lab=gnd}
C {capa.sym} 800 2100 0 0 {name=CW5 value=2f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 800 2070 0 1 {name=l130 lab=casc}
C {lab_pin.sym} 800 2130 0 1 {name=l131 lab=gnd}
C {capa.sym} 1000 2100 0 0 {name=CW6 value=2f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 1000 2070 0 1 {name=l132 lab=start}
C {lab_pin.sym} 1000 2130 0 1 {name=l133 lab=gnd}
C {capa.sym} 1200 2100 0 0 {name=CW7 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 1200 2070 0 1 {name=l134 lab=ib_ea}
C {lab_pin.sym} 1200 2130 0 1 {name=l135 lab=gnd}
C {capa.sym} 1400 2100 0 0 {name=CW8 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 1400 2070 0 1 {name=l136 lab=ib_buf}
C {lab_pin.sym} 1400 2130 0 1 {name=l137 lab=gnd}
