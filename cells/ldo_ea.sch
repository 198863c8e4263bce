v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 40 -120 960 700 {fill=false dash=4}
B 4 1000 -120 2400 700 {fill=false dash=4}
B 4 2440 -120 3400 700 {fill=false dash=4}
B 4 3440 -120 5100 700 {fill=false dash=4}
B 4 40 880 640 1660 {fill=false dash=4}
B 4 680 880 2140 1660 {fill=false dash=4}
B 4 2180 880 3540 1660 {fill=false dash=4}
B 4 3580 880 4400 1660 {fill=false dash=4}
B 4 40 1880 1400 2660 {fill=false dash=4}
B 4 1440 1880 2780 2660 {fill=false dash=4}
B 4 2820 1880 4400 2660 {fill=false dash=4}
B 4 40 2880 1400 3660 {fill=false dash=4}
B 4 1440 2880 2780 3660 {fill=false dash=4}
B 4 2820 2880 4400 3660 {fill=false dash=4}
T {2 uA reference,
weak inversion for matching} 330 75 0 0 0.2 0.2 {}
T {about 320 kohm, sets the
cascodes 0.63 V below the
master gate, room for RFA1
and RFA2 at 2.3 V} 340 215 0 0 0.2 0.2 {}
T {1 uA into the tail diode} 730 75 0 0 0.2 0.2 {}
T {cascode holds the
tail current at 5 V} 730 195 0 0 0.2 0.2 {}
T {tail reference diode} 730 335 0 0 0.2 0.2 {}
T {Bias and cascode bias} 50 -110 0 0 0.4 0.4 {}
T {0.5 uA into the
limiter gate diode} 1310 75 0 0 0.2 0.2 {}
T {cascode, holds nl and the
limit the same at 2.3 and 5 V} 1310 165 0 0 0.2 0.2 {}
T {long diode, holds nl
near 1.6 V for the limiter} 1310 305 0 0 0.2 0.2 {}
T {about 6 kohm, 0.2 V at the
33 uA of 50 mA; keeps MPFA1
and MPFA2 matched to the diode} 1780 15 0 0 0.2 0.2 {}
T {adaptive folding diode,
W/L 40 for a low Vdsat under
the 0.2 V drop of RFA} 1770 125 0 0 0.2 0.2 {}
T {strong inversion on nl, caps
the adaptive folding current
near 45 uA, holds gm at 50 mA
near its 30 mA value} 1770 245 0 0 0.2 0.2 {}
T {25 uA into the adaptive
folding diode at 30 mA
with fax above 0.2 V} 1770 385 0 0 0.2 0.2 {}
T {about 8 kohm, 4/3 of RFA
for the 0.75 current of MPTA} 2220 15 0 0 0.2 0.2 {}
T {adaptive tail from the capped
folding diode, 0.75 of MPFA1,
degenerated like it} 2210 125 0 0 0.2 0.2 {}
T {cascode, same size as MC1,
so MPTA sees the Vsd of MPFA1
and the tail keeps its ratio} 2210 265 0 0 0.2 0.2 {}
T {adaptive tail diode} 2210 385 0 0 0.2 0.2 {}
T {Adaptive bias: limiter, folding diode, adaptive tail} 1010 -110 0 0 0.4 0.4 {}
T {weak inversion pair,
80 um2 each for offset} 2790 295 0 0 0.2 0.2 {}
T {about 4 kohm, narrows the
spread of gm between hot and
cold; lighter since the tail
share rises with temperature} 2760 365 0 0 0.2 0.2 {}
T {0.9 uA, with MNTA's share
the light-load tail stays
near 1.07 uA and sets the
light-load unity-gain frequency} 2870 505 0 0 0.2 0.2 {}
T {adaptive tail, three times
MNTD over RTD, so its ratio
rises with temperature; 26 uA
at 30 mA, ss_hot} 3230 505 0 0 0.2 0.2 {}
T {Input pair and tail} 2450 -110 0 0 0.4 0.4 {}
T {1.5 uA, above the whole tail
so no branch starves; 192 um2,
since their mismatch set most
of the light-load offset} 3670 75 0 0 0.2 0.2 {}
T {1.5 uA, above the whole tail
so no branch starves; 192 um2,
since their mismatch set most
of the light-load offset} 4810 75 0 1 0.2 0.2 {}
T {about 6 kohm, degeneration
cuts the mismatch of MPFA1
against MPFA2 by about two} 4070 25 0 0 0.2 0.2 {}
T {adaptive folding sources, 1:1
with MPFA; their mismatch set
most of the offset at 30, 50 mA} 4070 165 0 0 0.2 0.2 {}
T {folding cascodes, wide so f1 and
f2 sit low enough for MPFA1 and
MPFA2 at 50 mA} 4070 245 0 0 0.2 0.2 {}
T {MN3 output mirror diode, wide
so m1 sits near out and the
offset does not grow with iadapt} 4060 372 0 0 0.2 0.2 {}
T {MN4 output mirror, out =
I(MN1) - I(MN2), 190 um2 for
matching at light load} 4060 432 0 0 0.2 0.2 {}
T {about 2.7 kohm, 65 mV at the
24 uA of 50 mA; more lifts m1
above out and the offset grows
with iadapt until the loop
gain turns negative} 4070 480 0 0 0.2 0.2 {}
T {folding node} 2940 222 0 0 0.2 0.2 {}
T {folding node} 4715 215 0 0 0.2 0.2 {}
T {output route
to the buffer} 4875 335 0 0 0.2 0.2 {}
T {Folding branches, cascodes and output mirror} 3450 -110 0 0 0.4 0.4 {}
T {about 0.25 uA charges CBG
once the bias is up} 330 1075 0 0 0.2 0.2 {}
T {1 pF, delays the set
by about 3 us} 350 1200 0 0 0.2 0.2 {}
T {Bias-good delay} 50 890 0 0 0.4 0.4 {}
T {comparator mirror diode
on the fb side} 890 1075 0 1 0.2 0.2 {}
T {cmp rises once the fb
side carries more} 1510 1075 0 0 0.2 0.2 {}
T {cascode keeps the trip level
from moving with the supply} 1510 1165 0 0 0.2 0.2 {}
T {same size as MNR2, L=2 keeps
the trip level from moving
with the supply} 840 1285 0 1 0.2 0.2 {}
T {reference side of
the ready comparator} 1580 1285 0 0 0.2 0.2 {}
T {about 180 kohm at 0.25 uA,
trips about 60 mV below vref
with little drift over
temperature} 1520 1365 0 0 0.2 0.2 {}
T {0.5 uA comparator tail} 1310 1515 0 0 0.2 0.2 {}
T {200 fF, keeps a fast fb ramp
from setting the latch before
MNR2 takes its share
through RRDY} 1930 1270 0 0 0.2 0.2 {}
T {Ready comparator} 690 890 0 0 0.4 0.4 {}
T {second half of the
weak reset device} 2550 1075 0 0 0.2 0.2 {}
T {weak reset current, a few
hundred nA, independent
of the bias} 2550 1165 0 0 0.2 0.2 {}
T {sets the latch} 2550 1285 0 0 0.2 0.2 {}
T {lets the latch set only
once the bias has been
up a few us} 2550 1375 0 0 0.2 0.2 {}
T {50 fF lifts nready
with the supply so
ready starts low} 2880 1165 0 0 0.2 0.2 {}
T {holds the latch set} 2890 1285 0 1 0.2 0.2 {}
T {latch inverter} 3290 1195 0 0 0.2 0.2 {}
T {Ready latch} 2190 890 0 0 0.4 0.4 {}
T {local inverse of ready,
so the enables follow ready
and never lead it} 3910 1165 0 0 0.2 0.2 {}
T {Ready inverse} 3590 890 0 0 0.4 0.4 {}
T {Lower window comparator} 50 1890 0 0 0.4 0.4 {}
T {Inverter and RC delay} 1450 1890 0 0 0.4 0.4 {}
T {Over enable, NOR with rdyn} 2830 1890 0 0 0.4 0.4 {}
T {comparator mirror diode, 64 um2,
since the mirror set most of
the spread of the lower edge} 290 2075 0 1 0.2 0.2 {}
T {same size as MPO1, ocmp rises
once fb is above the lower
window edge} 910 2075 0 0 0.2 0.2 {}
T {cascode keeps the trip from
moving with the supply} 910 2165 0 0 0.2 0.2 {}
T {fb side of the lower window
comparator, 16 um2 like
the ready pair} 240 2285 0 1 0.2 0.2 {}
T {vref side,
RO in its source} 980 2285 0 0 0.2 0.2 {}
T {about 14 kohm, 14 mV at 1 uA;
with the mirror and inverter
the trip is 0.98 vref} 920 2365 0 0 0.2 0.2 {}
T {2 uA tail of the lower window
comparator, so ocmp slews
through its wiring in well
under the RC delay} 710 2515 0 0 0.2 0.2 {}
T {long inverter, little current
while the comparator output
passes mid-rail} 1770 2145 0 0 0.2 0.2 {}
T {about 680 kohm,
0.7 us with the
1 pF beside it} 2170 2215 0 0 0.2 0.2 {}
T {1.1 pF, the enable follows the
window about 0.5 to 1.1 us later,
longer than the 0.3 to 0.35 us
a load step spends outside it} 2510 2230 0 0 0.2 0.2 {}
T {NOR with rdyn,
so an enable needs ready} 3150 2075 0 0 0.2 0.2 {}
T {4/1 in series puts the NOR
threshold near mid-supply, so
both edges take about as long} 3150 2165 0 0 0.2 0.2 {}
T {pulls the enable low once
the slow node leaves the
window side} 3150 2285 0 0 0.2 0.2 {}
T {holds the enable low
while ready is clear} 3690 2325 0 0 0.2 0.2 {}
T {100 fF holds the enable
below a tenth of the supply
on the ramp until the
latch resolves} 3960 2300 0 0 0.2 0.2 {}
T {Upper window comparator} 50 2890 0 0 0.4 0.4 {}
T {Inverter and RC delay} 1450 2890 0 0 0.4 0.4 {}
T {Under enable, NOR with rdyn} 2830 2890 0 0 0.4 0.4 {}
T {mirror diode on the vref side,
so ucmp is high inside the
window; 64 um2 for matching} 290 3075 0 1 0.2 0.2 {}
T {same size as MPU1, ucmp stays
high while fb is below the
upper window edge} 910 3075 0 0 0.2 0.2 {}
T {cascode keeps the trip from
moving with the supply} 910 3165 0 0 0.2 0.2 {}
T {vref side, 16 um2
like the ready pair} 240 3285 0 1 0.2 0.2 {}
T {fb side of the upper
window comparator,
RU in its source} 980 3285 0 0 0.2 0.2 {}
T {about 14 kohm, 14 mV at 1 uA;
with the mirror and inverter
the trip is 1.02 vref} 920 3365 0 0 0.2 0.2 {}
T {2 uA tail of the upper window
comparator, so ucmp slews
through its wiring in well
under the RC delay} 710 3515 0 0 0.2 0.2 {}
T {long inverter, little current
while the comparator output
passes mid-rail} 1770 3145 0 0 0.2 0.2 {}
T {about 680 kohm,
0.7 us with the
1 pF beside it} 2170 3215 0 0 0.2 0.2 {}
T {1.1 pF, the enable follows the
window about 0.5 to 1.1 us later,
longer than the 0.3 to 0.35 us
a load step spends outside it} 2510 3230 0 0 0.2 0.2 {}
T {NOR with rdyn,
so an enable needs ready} 3150 3075 0 0 0.2 0.2 {}
T {4/1 in series puts the NOR
threshold near mid-supply, so
both edges take about as long} 3150 3165 0 0 0.2 0.2 {}
T {pulls the enable low once
the slow node leaves the
window side} 3150 3285 0 0 0.2 0.2 {}
T {holds the enable low
while ready is clear} 3690 3325 0 0 0.2 0.2 {}
T {100 fF holds the enable
below a tenth of the supply
on the ramp until the
latch resolves} 3960 3300 0 0 0.2 0.2 {}
N 0 0 220 0 {}
N 220 0 620 0 {}
N 620 0 1200 0 {}
N 1200 0 1660 0 {}
N 1660 0 2100 0 {}
N 2100 0 3560 0 {}
N 3560 0 3960 0 {}
N 3960 0 4480 0 {}
N 4480 0 4920 0 {}
N 0 640 620 640 {}
N 620 640 1200 640 {}
N 1200 640 1660 640 {}
N 1660 640 2100 640 {}
N 2100 640 2760 640 {}
N 2760 640 3120 640 {}
N 3120 640 3960 640 {}
N 3960 640 4480 640 {}
N 4480 640 4860 640 {}
N 220 100 220 70 {}
N 220 0 220 70 {}
N 180 100 180 160 {}
N 180 160 220 160 {}
N 220 130 220 160 {}
N 220 160 220 220 {}
N 220 280 220 330 {}
N 80 330 220 330 {}
N 220 330 520 330 {}
N 520 330 520 220 {}
N 620 100 620 70 {}
N 620 0 620 70 {}
N 220 160 400 160 {}
N 400 160 580 160 {}
N 580 160 580 100 {}
N 620 220 680 220 {}
N 520 220 580 220 {}
N 620 130 620 160 {}
N 620 160 620 190 {}
N 620 360 620 390 {}
N 620 250 620 290 {}
N 620 290 620 310 {}
N 620 310 620 330 {}
N 580 360 580 290 {}
N 580 290 620 290 {}
N 620 310 680 310 {}
N 620 390 620 640 {}
N 1200 100 1200 70 {}
N 1160 100 1120 100 {}
N 1200 0 1200 70 {}
N 1200 190 1260 190 {}
N 1160 190 1120 190 {}
N 1200 130 1200 140 {}
N 1200 140 1200 160 {}
N 1200 330 1200 360 {}
N 1200 220 1200 250 {}
N 1200 250 1200 270 {}
N 1200 270 1200 300 {}
N 1160 330 1160 250 {}
N 1160 250 1200 250 {}
N 1200 360 1200 640 {}
N 1660 0 1660 20 {}
N 1660 150 1720 150 {}
N 1660 80 1660 100 {}
N 1660 100 1660 120 {}
N 1620 150 1620 210 {}
N 1620 210 1660 210 {}
N 1660 270 1720 270 {}
N 1660 180 1660 210 {}
N 1660 210 1660 240 {}
N 1200 270 1400 270 {}
N 1400 270 1620 270 {}
N 1660 410 1660 440 {}
N 1660 300 1660 340 {}
N 1660 340 1660 380 {}
N 1540 410 1620 410 {}
N 1660 440 1660 640 {}
N 2100 0 2100 20 {}
N 2100 150 2160 150 {}
N 2100 80 2100 100 {}
N 2100 100 2100 120 {}
N 1660 210 1960 210 {}
N 1960 210 2060 210 {}
N 2060 210 2060 150 {}
N 2100 290 2160 290 {}
N 2060 290 2020 290 {}
N 2100 180 2100 220 {}
N 2100 220 2100 260 {}
N 2100 410 2100 440 {}
N 2100 320 2100 340 {}
N 2100 340 2100 350 {}
N 2100 350 2100 380 {}
N 2060 410 2060 350 {}
N 2060 350 2100 350 {}
N 2100 340 2160 340 {}
N 2100 440 2100 640 {}
N 2640 300 2700 300 {}
N 2520 300 2600 300 {}
N 3120 300 3060 300 {}
N 3160 300 3240 300 {}
N 2640 330 2640 340 {}
N 2640 340 2640 360 {}
N 3120 330 3120 340 {}
N 3120 340 3120 360 {}
N 2640 420 2640 460 {}
N 2640 460 2760 460 {}
N 2760 460 2780 460 {}
N 2780 460 3120 460 {}
N 3120 460 3120 420 {}
N 2760 530 2760 560 {}
N 2720 530 2680 530 {}
N 3080 530 3040 530 {}
N 2760 460 2760 500 {}
N 3120 460 3120 500 {}
N 2760 560 2760 640 {}
N 3120 560 3120 565 {}
N 3120 565 3120 570 {}
N 3120 630 3120 640 {}
N 3560 100 3560 70 {}
N 3520 100 3480 100 {}
N 3560 0 3560 70 {}
N 3960 0 3960 20 {}
N 4480 0 4480 20 {}
N 3960 150 3900 150 {}
N 4480 150 4540 150 {}
N 3960 80 3960 100 {}
N 3960 100 3960 120 {}
N 4480 80 4480 100 {}
N 4480 100 4480 120 {}
N 4000 150 4040 150 {}
N 4040 150 4440 150 {}
N 4920 100 4920 70 {}
N 4960 100 5000 100 {}
N 4920 0 4920 70 {}
N 2640 270 2640 210 {}
N 2640 210 2880 210 {}
N 2880 210 2900 210 {}
N 2900 210 3560 210 {}
N 3560 210 3960 210 {}
N 3560 130 3560 210 {}
N 3960 180 3960 210 {}
N 3120 270 3120 230 {}
N 3120 230 3140 230 {}
N 3140 230 4480 230 {}
N 4480 230 4700 230 {}
N 4700 230 4920 230 {}
N 4920 230 4920 130 {}
N 4480 180 4480 230 {}
N 3960 300 3900 300 {}
N 4480 300 4540 300 {}
N 3960 210 3960 270 {}
N 4480 230 4480 270 {}
N 4000 300 4040 300 {}
N 4040 300 4440 300 {}
N 3960 420 3900 420 {}
N 4480 420 4540 420 {}
N 3960 330 3960 360 {}
N 3960 360 3960 390 {}
N 4480 330 4480 360 {}
N 4480 360 4480 390 {}
N 3960 360 4040 360 {}
N 4040 360 4040 420 {}
N 4000 420 4040 420 {}
N 4040 420 4060 420 {}
N 4060 420 4440 420 {}
N 3960 450 3960 470 {}
N 3960 470 3960 480 {}
N 4480 450 4480 470 {}
N 4480 470 4480 480 {}
N 3960 540 3960 640 {}
N 4480 540 4480 640 {}
N 4480 360 4860 360 {}
N 4860 360 5040 360 {}
N 4860 420 4860 640 {}
N 0 1000 220 1000 {}
N 220 1000 1000 1000 {}
N 1000 1000 1400 1000 {}
N 1400 1000 2440 1000 {}
N 2440 1000 2770 1000 {}
N 2770 1000 3160 1000 {}
N 3160 1000 3780 1000 {}
N 0 1600 220 1600 {}
N 220 1600 1200 1600 {}
N 1200 1600 1820 1600 {}
N 1820 1600 2440 1600 {}
N 2440 1600 3000 1600 {}
N 3000 1600 3160 1600 {}
N 3160 1600 3780 1600 {}
N 220 1100 220 1070 {}
N 180 1100 140 1100 {}
N 220 1000 220 1070 {}
N 220 1130 220 1160 {}
N 220 1160 220 1190 {}
N 220 1250 220 1600 {}
N 220 1160 280 1160 {}
N 1000 1100 1000 1070 {}
N 1000 1000 1000 1070 {}
N 1400 1100 1400 1070 {}
N 1400 1000 1400 1070 {}
N 1040 1100 1080 1100 {}
N 1080 1100 1100 1100 {}
N 1100 1100 1360 1100 {}
N 1000 1160 1080 1160 {}
N 1080 1160 1080 1100 {}
N 1400 1190 1460 1190 {}
N 1360 1190 1320 1190 {}
N 1400 1130 1400 1140 {}
N 1400 1140 1400 1160 {}
N 1000 1310 1060 1310 {}
N 960 1310 920 1310 {}
N 1000 1130 1000 1160 {}
N 1000 1160 1000 1280 {}
N 1400 1310 1340 1310 {}
N 1440 1310 1480 1310 {}
N 1400 1220 1400 1250 {}
N 1400 1250 1400 1280 {}
N 1400 1340 1400 1350 {}
N 1400 1350 1400 1370 {}
N 1000 1340 1000 1470 {}
N 1000 1470 1020 1470 {}
N 1020 1470 1200 1470 {}
N 1200 1470 1400 1470 {}
N 1400 1430 1400 1470 {}
N 1200 1540 1200 1570 {}
N 1160 1540 1120 1540 {}
N 1200 1470 1200 1510 {}
N 1200 1570 1200 1600 {}
N 1400 1250 1440 1250 {}
N 1440 1250 1820 1250 {}
N 1820 1310 1820 1600 {}
N 2440 1100 2440 1070 {}
N 2400 1100 2360 1100 {}
N 2440 1000 2440 1070 {}
N 2440 1190 2500 1190 {}
N 2400 1190 2360 1190 {}
N 2440 1130 2440 1140 {}
N 2440 1140 2440 1160 {}
N 2440 1310 2500 1310 {}
N 2440 1220 2440 1250 {}
N 2440 1250 2440 1280 {}
N 1820 1250 2340 1250 {}
N 2340 1250 2340 1310 {}
N 2340 1310 2400 1310 {}
N 2440 1400 2440 1430 {}
N 2400 1400 2360 1400 {}
N 2440 1340 2440 1350 {}
N 2440 1350 2440 1370 {}
N 2440 1430 2440 1600 {}
N 2770 1000 2770 1160 {}
N 3000 1310 3000 1340 {}
N 3000 1340 3000 1600 {}
N 3160 1190 3160 1160 {}
N 3160 1310 3160 1340 {}
N 3160 1000 3160 1160 {}
N 3160 1220 3160 1250 {}
N 3160 1250 3160 1280 {}
N 3160 1340 3160 1600 {}
N 3120 1190 3120 1250 {}
N 3120 1250 3120 1310 {}
N 2440 1250 2460 1250 {}
N 2460 1250 2770 1250 {}
N 2770 1250 3000 1250 {}
N 3000 1250 3120 1250 {}
N 2770 1220 2770 1250 {}
N 3000 1280 3000 1250 {}
N 3160 1250 3220 1250 {}
N 3220 1250 3220 1470 {}
N 3220 1470 3040 1470 {}
N 3040 1470 3040 1310 {}
N 3220 1250 3420 1250 {}
N 3420 1250 3420 1400 {}
N 3420 1400 3460 1400 {}
N 3780 1190 3780 1160 {}
N 3780 1310 3780 1340 {}
N 3780 1000 3780 1160 {}
N 3780 1220 3780 1250 {}
N 3780 1250 3780 1280 {}
N 3780 1340 3780 1600 {}
N 3740 1190 3740 1250 {}
N 3740 1250 3740 1310 {}
N 3420 1250 3740 1250 {}
N 3780 1250 3860 1250 {}
N 0 2000 400 2000 {}
N 400 2000 800 2000 {}
N 800 2000 1640 2000 {}
N 1640 2000 3040 2000 {}
N 0 2600 600 2600 {}
N 600 2600 1640 2600 {}
N 1640 2600 2400 2600 {}
N 2400 2600 3040 2600 {}
N 3040 2600 3500 2600 {}
N 400 2100 400 2070 {}
N 400 2000 400 2070 {}
N 800 2100 800 2070 {}
N 800 2000 800 2070 {}
N 440 2100 480 2100 {}
N 480 2100 500 2100 {}
N 500 2100 760 2100 {}
N 400 2160 480 2160 {}
N 480 2160 480 2100 {}
N 800 2190 860 2190 {}
N 760 2190 720 2190 {}
N 800 2130 800 2140 {}
N 800 2140 800 2160 {}
N 400 2310 460 2310 {}
N 360 2310 320 2310 {}
N 400 2130 400 2160 {}
N 400 2160 400 2280 {}
N 800 2310 740 2310 {}
N 840 2310 880 2310 {}
N 800 2220 800 2250 {}
N 800 2250 800 2280 {}
N 800 2340 800 2350 {}
N 800 2350 800 2370 {}
N 400 2340 400 2470 {}
N 400 2470 420 2470 {}
N 420 2470 600 2470 {}
N 600 2470 800 2470 {}
N 800 2430 800 2470 {}
N 600 2540 600 2570 {}
N 560 2540 520 2540 {}
N 600 2470 600 2510 {}
N 600 2570 600 2600 {}
N 1640 2190 1640 2160 {}
N 1640 2310 1640 2340 {}
N 1640 2000 1640 2160 {}
N 1640 2220 1640 2250 {}
N 1640 2250 1640 2280 {}
N 1640 2340 1640 2600 {}
N 1600 2190 1600 2250 {}
N 1600 2250 1600 2310 {}
N 800 2250 820 2250 {}
N 820 2250 1600 2250 {}
N 1640 2250 1660 2250 {}
N 1660 2250 2060 2250 {}
N 2400 2250 2400 2600 {}
N 3040 2100 3040 2070 {}
N 3000 2100 2960 2100 {}
N 3040 2000 3040 2070 {}
N 3040 2190 3100 2190 {}
N 3040 2130 3040 2140 {}
N 3040 2140 3040 2160 {}
N 3040 2310 3040 2340 {}
N 3040 2220 3040 2250 {}
N 3040 2250 3040 2280 {}
N 3040 2340 3040 2600 {}
N 2060 2190 2400 2190 {}
N 2400 2190 2420 2190 {}
N 2420 2190 3000 2190 {}
N 3000 2190 3000 2310 {}
N 3500 2310 3500 2340 {}
N 3540 2310 3580 2310 {}
N 3500 2340 3500 2600 {}
N 3040 2250 3500 2250 {}
N 3500 2250 3900 2250 {}
N 3900 2250 4200 2250 {}
N 3500 2600 3900 2600 {}
N 3900 2310 3900 2600 {}
N 3500 2280 3500 2250 {}
N 0 3000 400 3000 {}
N 400 3000 800 3000 {}
N 800 3000 1640 3000 {}
N 1640 3000 3040 3000 {}
N 0 3600 600 3600 {}
N 600 3600 1640 3600 {}
N 1640 3600 2400 3600 {}
N 2400 3600 3040 3600 {}
N 3040 3600 3500 3600 {}
N 400 3100 400 3070 {}
N 400 3000 400 3070 {}
N 800 3100 800 3070 {}
N 800 3000 800 3070 {}
N 440 3100 480 3100 {}
N 480 3100 500 3100 {}
N 500 3100 760 3100 {}
N 400 3160 480 3160 {}
N 480 3160 480 3100 {}
N 800 3190 860 3190 {}
N 760 3190 720 3190 {}
N 800 3130 800 3140 {}
N 800 3140 800 3160 {}
N 400 3310 460 3310 {}
N 360 3310 320 3310 {}
N 400 3130 400 3160 {}
N 400 3160 400 3280 {}
N 800 3310 740 3310 {}
N 840 3310 880 3310 {}
N 800 3220 800 3250 {}
N 800 3250 800 3280 {}
N 800 3340 800 3350 {}
N 800 3350 800 3370 {}
N 400 3340 400 3470 {}
N 400 3470 420 3470 {}
N 420 3470 600 3470 {}
N 600 3470 800 3470 {}
N 800 3430 800 3470 {}
N 600 3540 600 3570 {}
N 560 3540 520 3540 {}
N 600 3470 600 3510 {}
N 600 3570 600 3600 {}
N 1640 3190 1640 3160 {}
N 1640 3310 1640 3340 {}
N 1640 3000 1640 3160 {}
N 1640 3220 1640 3250 {}
N 1640 3250 1640 3280 {}
N 1640 3340 1640 3600 {}
N 1600 3190 1600 3250 {}
N 1600 3250 1600 3310 {}
N 800 3250 820 3250 {}
N 820 3250 1600 3250 {}
N 1640 3250 1660 3250 {}
N 1660 3250 2060 3250 {}
N 2400 3250 2400 3600 {}
N 3040 3100 3040 3070 {}
N 3000 3100 2960 3100 {}
N 3040 3000 3040 3070 {}
N 3040 3190 3100 3190 {}
N 3040 3130 3040 3140 {}
N 3040 3140 3040 3160 {}
N 3040 3310 3040 3340 {}
N 3040 3220 3040 3250 {}
N 3040 3250 3040 3280 {}
N 3040 3340 3040 3600 {}
N 2060 3190 2400 3190 {}
N 2400 3190 2420 3190 {}
N 2420 3190 3000 3190 {}
N 3000 3190 3000 3310 {}
N 3500 3310 3500 3340 {}
N 3540 3310 3580 3310 {}
N 3500 3340 3500 3600 {}
N 3040 3250 3500 3250 {}
N 3500 3250 3900 3250 {}
N 3900 3250 4200 3250 {}
N 3500 3600 3900 3600 {}
N 3900 3310 3900 3600 {}
N 3500 3280 3500 3250 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vin}
C {iopin.sym} 0 640 0 1 {name=p2 lab=gnd}
C {ipin.sym} 2520 300 0 0 {name=p3 lab=inp}
C {ipin.sym} 3240 300 0 1 {name=p4 lab=inn}
C {opin.sym} 5040 360 0 0 {name=p5 lab=out}
C {opin.sym} 3460 1400 0 0 {name=p6 lab=ready}
C {opin.sym} 4200 2250 0 0 {name=p7 lab=over_enable}
C {opin.sym} 4200 3250 0 0 {name=p8 lab=under_enable}
C {iopin.sym} 80 330 0 1 {name=p9 lab=ibias}
C {ipin.sym} 1540 410 0 0 {name=p10 lab=iadapt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MPB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 250 0 0 {name=RCAS W=0.69 L=648.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 250 0 0 {name=l1 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MPT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 400 160 0 1 {name=l2 lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 220 0 0 {name=MPTC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 220 0 1 {name=l3 lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 360 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 310 0 1 {name=l4 lab=nb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 100 0 0 {name=MPL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 100 0 0 {name=l5 lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 190 0 0 {name=MPLC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 190 0 1 {name=l6 lab=vin}
C {lab_pin.sym} 1120 190 0 0 {name=l7 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 330 0 0 {name=MNLD L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1660 50 0 0 {name=RFA W=1.41 L=25.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 50 0 0 {name=l8 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 150 0 0 {name=MPFA L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 150 0 1 {name=l9 lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 270 0 0 {name=MNFL L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l10 lab=gnd}
C {lab_wire.sym} 1400 270 0 1 {name=l11 lab=nl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 410 0 0 {name=MNFA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 50 0 0 {name=RTA W=1.41 L=33.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 50 0 0 {name=l12 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 150 0 0 {name=MPTA L=2 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2160 150 0 1 {name=l13 lab=vin}
C {lab_wire.sym} 1960 210 0 1 {name=l14 lab=pa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 290 0 0 {name=MPTAC L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2160 290 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 2020 290 0 0 {name=l16 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 410 0 0 {name=MNTD L=2 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2160 340 0 1 {name=l17 lab=td}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 300 0 0 {name=MN1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2700 300 0 1 {name=l18 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3140 300 0 1 {name=MN2 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3060 300 0 0 {name=l19 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 2640 390 0 0 {name=RS1 W=1.41 L=18.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2620 390 0 0 {name=l20 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 3120 390 0 1 {name=RS2 W=1.41 L=18.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3140 390 0 1 {name=l21 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 530 0 0 {name=MNT L=2 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 530 0 0 {name=l22 lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 530 0 0 {name=MNTA L=2 W=144 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3040 530 0 0 {name=l23 lab=td}
C {lab_pin.sym} 3120 530 0 1 {name=l23b lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 3120 600 0 0 {name=RTD W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 600 0 0 {name=l23c lab=gnd}
C {lab_wire.sym} 3120 565 0 1 {name=l23d lab=std}
T {about 1 kohm, takes more
of the MNTA ratio cold
than hot} 3140 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3540 100 0 0 {name=MPF1 L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3480 100 0 0 {name=l24 lab=pb}
C {sky130_fd_pr/res_high_po.sym} 3960 50 0 0 {name=RFA1 W=1.41 L=25.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3940 50 0 0 {name=l25 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 4480 50 0 1 {name=RFA2 W=1.41 L=25.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 50 0 1 {name=l26 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 150 0 1 {name=MPFA1 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 150 0 0 {name=l27 lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4460 150 0 0 {name=MPFA2 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4540 150 0 1 {name=l28 lab=vin}
C {lab_wire.sym} 4040 150 0 1 {name=l29 lab=pa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4940 100 0 1 {name=MPF2 L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5000 100 0 1 {name=l30 lab=pb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 300 0 1 {name=MC1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 300 0 0 {name=l31 lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4460 300 0 0 {name=MC2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4540 300 0 1 {name=l32 lab=vin}
C {lab_wire.sym} 4040 300 0 1 {name=l33 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 420 0 1 {name=MN3 L=4 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 420 0 0 {name=l34 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4460 420 0 0 {name=MN4 L=4 W=48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4540 420 0 1 {name=l35 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 3960 510 0 0 {name=RM3 W=1.41 L=11.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3940 510 0 0 {name=l36 lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 4480 510 0 1 {name=RM4 W=1.41 L=11.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 510 0 1 {name=l37 lab=gnd}
C {capa.sym} 2880 240 0 0 {name=CW2 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 2880 270 0 1 {name=l38 lab=gnd}
C {capa.sym} 4700 260 0 0 {name=CW3 value=5f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 4700 290 0 1 {name=l39 lab=gnd}
C {capa.sym} 4860 390 0 0 {name=CW1 value=10f lvs_ignore=open m=1 device="wire load"}
C {lab_pin.sym} 0 1000 0 0 {name=l40 lab=vin}
C {lab_pin.sym} 0 1600 0 0 {name=l41 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1100 0 0 {name=MPBG L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1100 0 0 {name=l42 lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1220 0 0 {name=CBG model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 1160 0 1 {name=l43 lab=bgood}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 1100 0 1 {name=MPR1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 1100 0 0 {name=MPR2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 1190 0 0 {name=MPRC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1190 0 1 {name=l44 lab=vin}
C {lab_pin.sym} 1320 1190 0 0 {name=l45 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1310 0 0 {name=MNR1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1310 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 920 1310 0 0 {name=l47 lab=inn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 1310 0 1 {name=MNR2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 1310 0 0 {name=l48 lab=gnd}
C {lab_pin.sym} 1480 1310 0 1 {name=l49 lab=inp}
C {sky130_fd_pr/res_high_po.sym} 1400 1400 0 1 {name=RRDY W=0.69 L=379.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1400 0 1 {name=l50 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1540 0 0 {name=MNRT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1540 0 0 {name=l51 lab=nb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1280 0 0 {name=CRDY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 1100 0 0 {name=MPW2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 1100 0 0 {name=l52 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 1190 0 0 {name=MPW1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2500 1190 0 1 {name=l53 lab=vin}
C {lab_pin.sym} 2360 1190 0 0 {name=l54 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1310 0 0 {name=MNS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2500 1310 0 1 {name=l55 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1400 0 0 {name=MNSB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 1400 0 0 {name=l56 lab=bgood}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 1190 0 0 {name=CRST model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 1310 0 1 {name=MNH L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3140 1190 0 0 {name=MPI L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3140 1310 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 1190 0 0 {name=MPRI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 1310 0 0 {name=MNRI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3860 1250 0 1 {name=l57 lab=rdyn}
C {lab_pin.sym} 0 2000 0 0 {name=l58 lab=vin}
C {lab_pin.sym} 0 2600 0 0 {name=l59 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2100 0 1 {name=MPO1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2100 0 0 {name=MPO2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2190 0 0 {name=MPOC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 2190 0 1 {name=l60 lab=vin}
C {lab_pin.sym} 720 2190 0 0 {name=l61 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 2310 0 0 {name=MNO1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 2310 0 1 {name=l62 lab=gnd}
C {lab_pin.sym} 320 2310 0 0 {name=l63 lab=inn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 2310 0 1 {name=MNO2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l64 lab=gnd}
C {lab_pin.sym} 880 2310 0 1 {name=l65 lab=inp}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 1 {name=RO W=0.69 L=29.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 2400 0 1 {name=l66 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 2540 0 0 {name=MNOT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 2540 0 0 {name=l67 lab=nb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 2190 0 0 {name=MPOI L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 2310 0 0 {name=MNOI L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2060 2220 0 0 {name=RDO W=0.35 L=680 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 2220 0 0 {name=l68 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2220 0 0 {name=CDO model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 2100 0 0 {name=MPON1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2960 2100 0 0 {name=l69 lab=rdyn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 2190 0 0 {name=MPON2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 2190 0 1 {name=l70 lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 2310 0 0 {name=MNON2 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 2310 0 1 {name=MNON1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3580 2310 0 1 {name=l71 lab=rdyn}
C {lab_pin.sym} 0 3000 0 0 {name=l72 lab=vin}
C {lab_pin.sym} 0 3600 0 0 {name=l73 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 3100 0 1 {name=MPU1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 3100 0 0 {name=MPU2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 3190 0 0 {name=MPUC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 3190 0 1 {name=l74 lab=vin}
C {lab_pin.sym} 720 3190 0 0 {name=l75 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 3310 0 0 {name=MNU2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 3310 0 1 {name=l76 lab=gnd}
C {lab_pin.sym} 320 3310 0 0 {name=l77 lab=inp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 3310 0 1 {name=MNU1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 3310 0 0 {name=l78 lab=gnd}
C {lab_pin.sym} 880 3310 0 1 {name=l79 lab=inn}
C {sky130_fd_pr/res_high_po.sym} 800 3400 0 1 {name=RU W=0.69 L=29.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 3400 0 1 {name=l80 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 3540 0 0 {name=MNUT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 3540 0 0 {name=l81 lab=nb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 3190 0 0 {name=MPUI L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 3310 0 0 {name=MNUI L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2060 3220 0 0 {name=RDU W=0.35 L=680 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 3220 0 0 {name=l82 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3220 0 0 {name=CDU model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 3100 0 0 {name=MPUN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2960 3100 0 0 {name=l83 lab=rdyn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 3190 0 0 {name=MPUN2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 3190 0 1 {name=l84 lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 3310 0 0 {name=MNUN2 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 3310 0 1 {name=MNUN1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3580 3310 0 1 {name=l85 lab=rdyn}
C {lab_wire.sym} 1440 1250 0 1 {name=l86 lab=cmp}
C {lab_wire.sym} 2900 210 0 1 {name=l87 lab=f1}
C {lab_wire.sym} 3140 230 0 1 {name=l88 lab=f2}
C {lab_wire.sym} 1660 340 0 1 {name=l89 lab=fax}
C {lab_wire.sym} 4060 420 0 1 {name=l90 lab=m1}
C {lab_wire.sym} 1200 140 0 0 {name=l91 lab=nlc}
C {lab_wire.sym} 2460 1250 0 1 {name=l92 lab=nready}
C {lab_wire.sym} 2440 1350 0 0 {name=l93 lab=nset}
C {lab_wire.sym} 620 160 0 1 {name=l94 lab=ntc}
C {lab_wire.sym} 820 2250 0 1 {name=l95 lab=ocmp}
C {lab_wire.sym} 500 2100 0 1 {name=l96 lab=od}
C {lab_wire.sym} 1660 2250 0 1 {name=l97 lab=ofast}
C {lab_wire.sym} 3040 2140 0 0 {name=l98 lab=on1}
C {lab_wire.sym} 800 2140 0 0 {name=l99 lab=orc}
C {lab_wire.sym} 800 2350 0 1 {name=l100 lab=os}
C {lab_wire.sym} 2420 2190 0 1 {name=l101 lab=oslow}
C {lab_wire.sym} 420 2470 0 1 {name=l102 lab=otail}
C {lab_wire.sym} 1400 1140 0 0 {name=l103 lab=rc}
C {lab_wire.sym} 1100 1100 0 1 {name=l104 lab=rd}
C {lab_wire.sym} 1400 1350 0 1 {name=l105 lab=rs}
C {lab_wire.sym} 1020 1470 0 1 {name=l106 lab=rtail}
C {lab_wire.sym} 2640 340 0 1 {name=l107 lab=s1}
C {lab_wire.sym} 3120 340 0 1 {name=l108 lab=s2}
C {lab_wire.sym} 1660 100 0 1 {name=l109 lab=sfa}
C {lab_wire.sym} 3960 100 0 1 {name=l110 lab=sfa1}
C {lab_wire.sym} 4480 100 0 1 {name=l111 lab=sfa2}
C {lab_wire.sym} 3960 470 0 1 {name=l112 lab=sm3}
C {lab_wire.sym} 4480 470 0 1 {name=l113 lab=sm4}
C {lab_wire.sym} 2100 100 0 1 {name=l114 lab=sta}
C {lab_wire.sym} 2780 460 0 1 {name=l115 lab=tail}
C {lab_wire.sym} 2100 220 0 1 {name=l116 lab=tc}
C {lab_wire.sym} 820 3250 0 1 {name=l117 lab=ucmp}
C {lab_wire.sym} 500 3100 0 1 {name=l118 lab=ud}
C {lab_wire.sym} 1660 3250 0 1 {name=l119 lab=ufast}
C {lab_wire.sym} 3040 3140 0 0 {name=l120 lab=un1}
C {lab_wire.sym} 800 3140 0 0 {name=l121 lab=urc}
C {lab_wire.sym} 800 3350 0 1 {name=l122 lab=us}
C {lab_wire.sym} 2420 3190 0 1 {name=l123 lab=uslow}
C {lab_wire.sym} 420 3470 0 1 {name=l124 lab=utail}
C {lab_wire.sym} 2440 1140 0 0 {name=l125 lab=wr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 2280 0 0 {name=CEO model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 3280 0 0 {name=CEU model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
