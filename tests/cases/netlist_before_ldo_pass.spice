* ldo_pass as drawn with net labels only, written by xschem (make netlists) from cells/ldo_pass.sch of commit a204c7d
* tests/same_circuit.test holds the redrawn schematic to it
.subckt ldo_pass vin pg out
*.PININFO vin:B pg:I out:B
XMP out pg vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=500 nf=50 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=9 m=9
CW1 pg vin 50f m=1
.ends
