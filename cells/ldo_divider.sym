v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=top dir=inout}
L 4 -100 0 -80 0 {}
T {top} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=out}
L 4 -100 20 -80 20 {}
T {fb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gnd dir=inout}
L 4 -100 40 -80 40 {}
T {gnd} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
