v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pg dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=out dir=inout}
