* ldo_divider as drawn with net labels only, written by xschem (make netlists) from cells/ldo_divider.sch of commit a204c7d
* tests/same_circuit.test holds the redrawn schematic to it
.subckt ldo_divider top fb gnd
*.PININFO top:B fb:O gnd:B
XRT1 t1 top gnd sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
XRT2 fb t1 gnd sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
XRB1 b1 fb gnd sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
XRB2 b2 b1 gnd sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
XRB3 b3 b2 gnd sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
XRB4 gnd b3 gnd sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1
CW1 fb gnd 10f m=1
.ends
