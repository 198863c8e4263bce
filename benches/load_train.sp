weatherproof-ldo load-step train

.include spice/ldo.spice
.param ilow=1m ihigh=30m dwell=0.5u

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

* six ilow to ihigh to ilow pulses from 60 us with 300 ns edges and dwell at each level, then
* a seventh rise held until 85 us, so the output can be seen settled at ihigh and at ilow;
* dwell must stay below 1.6 us to leave the last microsecond at ihigh settled
iload vout 0 pwl 0 0 10u {ilow}
+ 60u {ilow} {60.3u} {ihigh} {60.3u+dwell} {ihigh} {60.6u+dwell} {ilow}
+ {60u+2*(dwell+0.3u)} {ilow} {60.3u+2*(dwell+0.3u)} {ihigh} {60.3u+dwell+2*(dwell+0.3u)} {ihigh} {60.6u+dwell+2*(dwell+0.3u)} {ilow}
+ {60u+4*(dwell+0.3u)} {ilow} {60.3u+4*(dwell+0.3u)} {ihigh} {60.3u+dwell+4*(dwell+0.3u)} {ihigh} {60.6u+dwell+4*(dwell+0.3u)} {ilow}
+ {60u+6*(dwell+0.3u)} {ilow} {60.3u+6*(dwell+0.3u)} {ihigh} {60.3u+dwell+6*(dwell+0.3u)} {ihigh} {60.6u+dwell+6*(dwell+0.3u)} {ilow}
+ {60u+8*(dwell+0.3u)} {ilow} {60.3u+8*(dwell+0.3u)} {ihigh} {60.3u+dwell+8*(dwell+0.3u)} {ihigh} {60.6u+dwell+8*(dwell+0.3u)} {ilow}
+ {60u+10*(dwell+0.3u)} {ilow} {60.3u+10*(dwell+0.3u)} {ihigh} {60.3u+dwell+10*(dwell+0.3u)} {ihigh} {60.6u+dwell+10*(dwell+0.3u)} {ilow}
+ {60u+12*(dwell+0.3u)} {ilow} {60.3u+12*(dwell+0.3u)} {ihigh} 85u {ihigh} 85.3u {ilow}

.control
set num_threads=1
save v(vout)
tran 1n 95u 0 1n
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout)
.endc

.end
