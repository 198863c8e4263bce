weatherproof-ldo start-up

.include spice/ldo.spice
.param iload=1e-4

* supply ramp, 10 us, 0.1 ohm and 1 nH
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load, resistive load for iload at 1.8 V
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
rload vout 0 {1.8/iload}

.control
set num_threads=1
save v(vout) v(xdut.xbias.nres)
tran 5n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(xdut.xbias.nres)
.endc

.end
