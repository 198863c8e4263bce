weatherproof-ldo load step

.include spice/ldo.spice
.param ilow=1m ihigh=30m

* supply, 0.1 ohm and 1 nH
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10

* load current, ilow to ihigh and back with 300 ns edges (1 to 30 mA unless set)
iload vout 0 pwl 0 0 10u {ilow} 60u {ilow} 60.3u {ihigh} 75u {ihigh} 75.3u {ilow}

.control
set num_threads=1
save v(vout)
tran 1n 90u 0 1n
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout)
.endc

.end
