v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 30 -100 30 {}
L 4 100 -30 120 -30 {}
L 4 100 30 120 30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vin dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=gnd dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=ib_ea dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=ib_buf dir=inout}
T {vin} -95 -37 0 0 0.2 0.2 {}
T {gnd} -95 23 0 0 0.2 0.2 {}
T {ib_ea} 95 -37 0 1 0.2 0.2 {}
T {ib_buf} 95 23 0 1 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -100 -80 0 0 0.2 0.2 {}
