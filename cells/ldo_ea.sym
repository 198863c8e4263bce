v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 200 -80 200 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin dir=inout}
L 4 -100 0 -80 0 {}
T {vin} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gnd dir=inout}
L 4 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=out dir=out}
L 4 -100 80 -80 80 {}
T {out} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ready dir=out}
L 4 -100 100 -80 100 {}
T {ready} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=over_enable dir=out}
L 4 -100 120 -80 120 {}
T {over_enable} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=under_enable dir=out}
L 4 -100 140 -80 140 {}
T {under_enable} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ibias dir=inout}
L 4 -100 160 -80 160 {}
T {ibias} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=iadapt dir=in}
L 4 -100 180 -80 180 {}
T {iadapt} -75 174 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
