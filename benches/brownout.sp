weatherproof-ldo brownout

.include spice/ldo.spice

* The supply dips to 2.0 V and comes back, both at 0.5 V/us. The return
* always starts at 60 us, so the dip starts earlier at the higher supplies.
.param tdip = {50u - (vdd - 2.0) * 2u}
.param treturned = {60u + (vdd - 2.0) * 2u}

* supply, 10 us start-up ramp, 0.1 ohm and 1 nH
vsupply supply 0 pwl 0 0 10u {vdd} {tdip} {vdd} 50u 2.0 60u 2.0 {treturned} {vdd}
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load, 50 mA resistive load at 1.8 V
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
rload vout 0 36

.control
set num_threads=1
save v(supply) v(vout)
tran 5n 90u 0 10n
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(supply) v(vout)
.endc

.end
