* a netlist with a quote left open
.subckt mirror vin gnd in out
XM1 in in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad='int(
.ends
