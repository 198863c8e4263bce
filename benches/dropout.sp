weatherproof-ldo dropout

.include spice/ldo.spice

* supply, 0.1 ohm and 1 nH, swept down from 3.3 V
vsupply supply 0 3.3
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm
vreference reference 0 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 50 mA load
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 50m

* start the operating point from the regulating state, ready latch set
.nodeset v(vout)=1.8 v(xdut.fb)=1.2 v(xdut.xea.nready)=0 v(xdut.ready)=3.3

.control
set num_threads=1
dc vsupply 3.3 1.6 -0.005
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vout)
.endc

.end
