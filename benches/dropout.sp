weatherproof-ldo dropout

.include spice/ldo.spice

* supply, 0.1 ohm and 1 nH: start-up to 3.3 V, then down to 1.6 V at 25 mV/us
vsupply supply 0 pwl 0 0 10u 3.3 60u 3.3 128u 1.6
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load, 50 mA once the output is up
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 pwl 0 0 10u 0.1m 40u 0.1m 45u 50m

.control
set num_threads=1
save v(vout) v(vin)

* keep only the falling input, so the record is a sweep of vin
tran 10n 128u 60u 100n
let vout_start = v(vout)[0]
if abs(vout_start - 1.8) gt 0.1
  echo "dropout: the output does not regulate before the ramp"
  quit 1
end
let vinput = v(vin)
setscale vinput
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vout)
.endc

.end
