weatherproof-ldo load-step train

.include spice/ldo.spice
.param ilow=1m ihigh=30m thigh=0.5u tlow=0.5u
.param period={thigh+tlow+0.6u}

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

* six ilow to ihigh to ilow pulses from 60 us with 300 ns edges, thigh at ihigh and tlow at
* ilow after each release, then a seventh rise held until 85 us, so the output can be seen
* settled at ihigh and at ilow; thigh + tlow must stay below 3.3 us to leave the last
* microsecond at ihigh settled
iload vout 0 pwl 0 0 10u {ilow}
+ 60u {ilow} {60.3u} {ihigh} {60.3u+thigh} {ihigh} {60.6u+thigh} {ilow}
+ {60u+period} {ilow} {60.3u+period} {ihigh} {60.3u+thigh+period} {ihigh} {60.6u+thigh+period} {ilow}
+ {60u+2*period} {ilow} {60.3u+2*period} {ihigh} {60.3u+thigh+2*period} {ihigh} {60.6u+thigh+2*period} {ilow}
+ {60u+3*period} {ilow} {60.3u+3*period} {ihigh} {60.3u+thigh+3*period} {ihigh} {60.6u+thigh+3*period} {ilow}
+ {60u+4*period} {ilow} {60.3u+4*period} {ihigh} {60.3u+thigh+4*period} {ihigh} {60.6u+thigh+4*period} {ilow}
+ {60u+5*period} {ilow} {60.3u+5*period} {ihigh} {60.3u+thigh+5*period} {ihigh} {60.6u+thigh+5*period} {ilow}
+ {60u+6*period} {ilow} {60.3u+6*period} {ihigh} 85u {ihigh} 85.3u {ilow}

.control
set num_threads=1
save v(vout)
tran 1n 95u 0 1n
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout)
.endc

.end
