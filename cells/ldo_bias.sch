v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_bias} 0 -330 0 0 0.6 0.6 {}
T {finger counts (nf) are those of the drawn cell, 20 to 25 um a finger, same W and L as one wide device} 0 -250 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vin}
C {iopin.sym} 0 1200 0 1 {name=p2 lab=gnd}
C {iopin.sym} 3880 560 0 1 {name=p3 lab=ib_ea}
C {iopin.sym} 4120 560 0 0 {name=p4 lab=ib_buf}
T {start-up} 30 -130 0 0 0.5 0.5 {}
B 4 20 -70 1000 1270 {fill=0 dash=8}
T {beta multiplier core} 1090 -130 0 0 0.5 0.5 {}
B 4 1080 -70 3600 1270 {fill=0 dash=8}
T {output mirrors} 3670 -130 0 0 0.5 0.5 {}
B 4 3660 -70 4300 1270 {fill=0 dash=8}
T {wire loads} 4370 -130 0 0 0.5 0.5 {}
B 4 4360 -70 5410 1270 {fill=0 dash=8}
N 180 100 60 100 {}
N 220 100 350 100 {}
N 220 70 220 0 {}
N 180 180 60 180 {}
N 220 180 350 180 {}
N 220 130 220 150 {}
N 180 260 60 260 {}
N 220 260 350 260 {}
N 220 210 220 230 {}
N 180 340 60 340 {}
N 220 340 350 340 {}
N 220 290 220 310 {}
N 180 420 60 420 {}
N 220 420 350 420 {}
N 220 370 220 390 {}
N 180 500 60 500 {}
N 220 500 350 500 {}
N 220 450 220 470 {}
N 180 580 60 580 {}
N 220 580 350 580 {}
N 220 530 220 550 {}
N 180 660 60 660 {}
N 220 660 350 660 {}
N 220 610 220 630 {}
N 60 100 60 180 {}
N 60 180 60 260 {}
N 60 260 60 340 {}
N 60 340 60 420 {}
N 60 420 60 500 {}
N 60 500 60 580 {}
N 60 580 60 660 {}
N 60 660 60 1200 {}
N 350 660 350 580 {}
N 350 580 350 500 {}
N 350 500 350 420 {}
N 350 420 350 340 {}
N 350 340 350 260 {}
N 350 260 350 180 {}
N 350 180 350 100 {}
N 350 100 350 0 {}
N 220 690 220 740 {}
N 220 740 220 820 {}
N 220 850 220 880 {}
N 220 880 220 1200 {}
N 180 850 150 850 {}
N 220 740 460 740 {}
N 460 740 680 740 {}
N 720 740 720 770 {}
N 720 770 720 1200 {}
N 720 710 720 660 {}
N 1520 90 1520 0 {}
N 1520 120 1520 90 {}
N 1520 150 1520 185 {}
N 1520 185 1520 220 {}
N 1520 250 1400 250 {}
N 1400 250 1400 0 {}
N 1760 90 1760 0 {}
N 1760 120 1760 90 {}
N 1760 150 1760 185 {}
N 1760 185 1760 220 {}
N 1760 250 1880 250 {}
N 1880 250 1880 0 {}
N 1560 120 1640 120 {}
N 1640 120 1720 120 {}
N 1560 250 1640 250 {}
N 1640 250 1720 250 {}
N 1640 120 1640 250 {}
N 1640 250 1640 320 {}
N 1520 280 1520 320 {}
N 1520 320 1640 320 {}
N 1520 320 1520 420 {}
N 1520 450 1400 450 {}
N 1560 450 1760 450 {}
N 1520 480 1520 510 {}
N 1520 510 1520 530 {}
N 1500 560 1400 560 {}
N 1520 590 1520 610 {}
N 1500 640 1400 640 {}
N 1520 670 1520 690 {}
N 1500 720 1400 720 {}
N 1520 750 1520 770 {}
N 1500 800 1400 800 {}
N 1520 830 1520 850 {}
N 1500 880 1400 880 {}
N 1520 910 1520 930 {}
N 1500 960 1400 960 {}
N 1520 990 1520 1010 {}
N 1500 1040 1400 1040 {}
N 1520 1070 1520 1090 {}
N 1500 1120 1400 1120 {}
N 1520 1150 1520 1200 {}
N 1400 450 1400 560 {}
N 1400 560 1400 640 {}
N 1400 640 1400 720 {}
N 1400 720 1400 800 {}
N 1400 800 1400 880 {}
N 1400 880 1400 960 {}
N 1400 960 1400 1040 {}
N 1400 1040 1400 1120 {}
N 1400 1120 1400 1200 {}
N 1760 280 1760 450 {}
N 1760 450 1760 580 {}
N 1760 580 1760 620 {}
N 1760 650 1760 680 {}
N 1760 680 1760 1200 {}
N 1680 510 1680 650 {}
N 1680 650 1720 650 {}
N 1760 580 2000 580 {}
N 2000 580 2000 620 {}
N 2000 680 2000 1200 {}
N 2450 650 2510 650 {}
N 2510 650 2570 650 {}
N 2950 650 3010 650 {}
N 3010 650 3070 650 {}
N 1520 510 1680 510 {}
N 1680 510 2510 510 {}
N 2510 510 3010 510 {}
N 2510 510 2510 650 {}
N 3010 510 3010 650 {}
N 2410 620 2410 590 {}
N 2410 680 2410 710 {}
N 2610 620 2610 590 {}
N 2610 680 2610 710 {}
N 2910 620 2910 590 {}
N 2910 680 2910 710 {}
N 3110 620 3110 590 {}
N 3110 680 3110 710 {}
N 2410 590 2610 590 {}
N 2610 590 2910 590 {}
N 2910 590 3110 590 {}
N 2410 710 2610 710 {}
N 2610 710 2910 710 {}
N 2910 710 3110 710 {}
N 2410 650 2290 650 {}
N 2290 650 2290 1200 {}
N 2610 650 2760 650 {}
N 2760 650 2910 650 {}
N 2760 650 2760 1200 {}
N 1640 320 3110 320 {}
N 3110 320 3110 420 {}
N 1760 450 3070 450 {}
N 3110 480 3110 590 {}
N 3110 450 3250 450 {}
N 3250 450 3250 650 {}
N 3250 650 3250 1200 {}
N 3110 650 3250 650 {}
N 3110 710 3110 770 {}
N 3110 830 3110 1200 {}
N 3090 800 3050 800 {}
N 3050 800 3050 1200 {}
N 3920 650 4000 650 {}
N 4000 650 4080 650 {}
N 4000 650 4000 540 {}
N 3880 650 3880 680 {}
N 4120 650 4120 680 {}
N 3880 680 3880 1200 {}
N 4120 680 4120 1200 {}
N 3880 620 3880 560 {}
N 4120 620 4120 560 {}
N 4450 970 4450 930 {}
N 4450 1030 4450 1200 {}
N 4570 970 4570 930 {}
N 4570 1030 4570 1200 {}
N 4690 970 4690 930 {}
N 4690 1030 4690 1200 {}
N 4810 970 4810 930 {}
N 4810 1030 4810 1200 {}
N 4930 970 4930 930 {}
N 4930 1030 4930 1200 {}
N 5050 970 5050 930 {}
N 5050 1030 5050 1200 {}
N 5170 970 5170 930 {}
N 5170 1030 5170 1200 {}
N 5290 970 5290 930 {}
N 5290 1030 5290 1200 {}
N 0 0 220 0 {}
N 220 0 350 0 {}
N 350 0 1400 0 {}
N 1400 0 1520 0 {}
N 1520 0 1760 0 {}
N 1760 0 1880 0 {}
N 0 1200 60 1200 {}
N 60 1200 220 1200 {}
N 220 1200 720 1200 {}
N 720 1200 1400 1200 {}
N 1400 1200 1520 1200 {}
N 1520 1200 1760 1200 {}
N 1760 1200 2000 1200 {}
N 2000 1200 2290 1200 {}
N 2290 1200 2760 1200 {}
N 2760 1200 3050 1200 {}
N 3050 1200 3110 1200 {}
N 3110 1200 3250 1200 {}
N 3250 1200 3880 1200 {}
N 3880 1200 4120 1200 {}
N 4120 1200 4450 1200 {}
N 4450 1200 4570 1200 {}
N 4570 1200 4690 1200 {}
N 4690 1200 4810 1200 {}
N 4810 1200 4930 1200 {}
N 4930 1200 5050 1200 {}
N 5050 1200 5170 1200 {}
N 5170 1200 5290 1200 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MSU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 180 0 0 {name=MSU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=MSU3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 340 0 0 {name=MSU4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 420 0 0 {name=MSU5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=MSU6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 580 0 0 {name=MSU7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 660 0 0 {name=MSU8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 850 0 0 {name=MS2 L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 740 0 0 {name=MS3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 120 0 1 {name=MP1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 250 0 1 {name=MP1C L=0.5 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 120 0 0 {name=MP3 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 250 0 0 {name=MP3C L=0.5 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 450 0 1 {name=MNB L=1 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1520 560 0 0 {name=R3A W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 640 0 0 {name=R3B W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 720 0 0 {name=R3C W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 800 0 0 {name=R3D W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 880 0 0 {name=R3E W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 960 0 0 {name=R3F W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 1040 0 0 {name=R3G W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 1120 0 0 {name=R3H W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 650 0 0 {name=MNA L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 650 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2430 650 0 1 {name=MN2A L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2590 650 0 0 {name=MN2B L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2930 650 0 1 {name=MN2C L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3090 650 0 0 {name=MN2D L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3090 450 0 0 {name=MNC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3110 800 0 0 {name=R1 W=0.35 L=76 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 650 0 1 {name=MN3 L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 650 0 0 {name=MN4 L=2 W=50 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 4450 1000 0 0 {name=CW1 value=5f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 4570 1000 0 0 {name=CW2 value=10f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 4690 1000 0 0 {name=CW3 value=5f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 4810 1000 0 0 {name=CW4 value=5f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 4930 1000 0 0 {name=CW5 value=2f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 5050 1000 0 0 {name=CW6 value=2f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 5170 1000 0 0 {name=CW7 value=5f lvs_ignore=open m=1 device="wire load"}
C {capa.sym} 5290 1000 0 0 {name=CW8 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 150 850 0 0 {name=l1 lab=ngate}
C {lab_pin.sym} 460 740 0 1 {name=l2 lab=start}
C {lab_pin.sym} 720 660 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 1520 185 0 0 {name=l4 lab=pmid1}
C {lab_pin.sym} 1760 185 0 1 {name=l5 lab=pmid3}
C {lab_pin.sym} 1640 320 0 1 {name=l6 lab=pgate}
C {lab_pin.sym} 1760 450 0 1 {name=l7 lab=drive}
C {lab_pin.sym} 1680 510 0 1 {name=l8 lab=ngate}
C {lab_pin.sym} 3110 590 0 1 {name=l9 lab=casc}
C {lab_pin.sym} 3110 710 0 1 {name=l10 lab=nres}
C {lab_pin.sym} 4000 540 0 1 {name=l11 lab=ngate}
C {lab_pin.sym} 4450 930 0 1 {name=l12 lab=nres}
C {lab_pin.sym} 4570 930 0 1 {name=l13 lab=ngate}
C {lab_pin.sym} 4690 930 0 1 {name=l14 lab=pgate}
C {lab_pin.sym} 4810 930 0 1 {name=l15 lab=drive}
C {lab_pin.sym} 4930 930 0 1 {name=l16 lab=casc}
C {lab_pin.sym} 5050 930 0 1 {name=l17 lab=start}
C {lab_pin.sym} 5170 930 0 1 {name=l18 lab=ib_ea}
C {lab_pin.sym} 5290 930 0 1 {name=l19 lab=ib_buf}
T {pull-up stack of 8 with gates at gnd,
0.2 uA at 3.3 V tt, 0.7 uA at 5 V ff cold} 370 88 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 172 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 252 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 332 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 412 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 492 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 572 0 0 0.2 0.2 {}
T {part of the pull-up stack} 370 652 0 0 0.2 0.2 {}
T {sense, 1:1 copy of MNA, sinks 3 times
the worst pull-up current once ngate is up} 340 836 0 0 0.2 0.2 {}
T {kick, W/L 0.5 keeps the start-up
surge below 40 uA, off once start
is near 0 V} 740 790 0 0 0.2 0.2 {}
T {self-cascode top, W/L 20 in weak inversion
keeps Vsg at 1.21 V at 2.3 V ss cold,
L=4 for low DIBL} 1385 92 0 1 0.2 0.2 {}
T {self-cascode bottom, W/L 800 leaves
MP1 0.18 V Vsd, in saturation
at 2.3 V ss cold} 1385 222 0 1 0.2 0.2 {}
T {copy of MP1, feeds drive} 1900 112 0 0 0.2 0.2 {}
T {copy of MP1C, holds the copy
to 1 % from 2.3 V to 5 V} 1900 240 0 0 0.2 0.2 {}
T {follower puts ngate across R3,
W/L 200 for low Vgs so 0.22 V Vds
is left at 2.3 V ss cold} 1385 436 0 1 0.2 0.2 {}
T {segment of R3} 1410 644 0 0 0.2 0.2 {}
T {segment of R3} 1410 724 0 0 0.2 0.2 {}
T {segment of R3} 1410 804 0 0 0.2 0.2 {}
T {segment of R3} 1410 884 0 0 0.2 0.2 {}
T {segment of R3} 1410 964 0 0 0.2 0.2 {}
T {segment of R3} 1410 1044 0 0 0.2 0.2 {}
T {segment of R3} 1410 1124 0 0 0.2 0.2 {}
T {R3A to R3H, CTAT resistor, 8 x 100 um in
series, 0.80 MOhm at tt, same width as R1
so the poly width bias tracks} 1385 546 0 1 0.2 0.2 {}
T {W/L 25 in weak inversion keeps
ngate at 0.87 V at 2.3 V ss cold} 1770 700 0 0 0.2 0.2 {}
T {3.2 pF, dominant pole on drive,
about 60 deg phase margin
at every corner} 2015 700 0 0 0.2 0.2 {}
T {one of 4 copies of MNA,
area ratio 4 sets the PTAT step} 2305 726 0 0 0.2 0.2 {}
T {copy of MN2A} 2620 726 0 0 0.2 0.2 {}
T {copy of MN2A} 2825 726 0 0 0.2 0.2 {}
T {copy of MN2A} 3120 726 0 0 0.2 0.2 {}
T {cascode holds the MN2 drains at 0.3 V to 0.8 V
against DIBL, W/L 5 leaves it 0.32 V Vds
at 2.3 V ss cold} 3270 436 0 0 0.2 0.2 {}
T {R = R1 = about 76.6 kOhm (res_high_po 0.35 x 76 um,
tt, 27 C). v(nres)/R is only the PTAT share
of the reference, about 1.0 uA of 1.95 uA at tt,
and R3 carries the CTAT rest. 76 um keeps the
current within 1.60 to 2.44 uA over the crossings} 3270 776 0 0 0.2 0.2 {}
T {1:1 copy of MNA, 2 uA sink,
L=2 holds the 1 V to 3.8 V
drain swing to 6 %} 3865 700 0 1 0.2 0.2 {}
T {same as MN3} 4130 700 0 0 0.2 0.2 {}
T {left out of the LVS netlist (lvs_ignore=open)} 4430 860 0 0 0.2 0.2 {}
