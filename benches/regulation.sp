weatherproof-ldo line and load regulation

.include spice/ldo.spice

* supply, 0.1 ohm and 1 nH: start-up to 5.0 V, then ramps at 25 mV/us between 5.0 V and 2.3 V
vsupply supply 0 pwl 0 0 10u 5.0 40u 5.0 148u 2.3 158u 2.3 266u 5.0 276u 5.0 384u 2.3
+ 394u 2.3 502u 5.0 512u 5.0 620u 2.3
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10

* load current, one value for each input ramp: 0.1, 1, 10, 30 and 50 mA
iload vout 0 pwl 0 0 10u 0.1m 149u 0.1m 150u 1m 267u 1m 268u 10m 385u 10m 386u 30m
+ 503u 30m 504u 50m

.control
set num_threads=1
save v(vout) v(vin) v(xdut.ready)
tran 10n 620u 0 100n

* judge only the ramps, from 6 us after each load change
let judged = (time ge 37u) * (time le 148u) + (time ge 156u) * (time le 266u)
let judged = judged + (time ge 274u) * (time le 384u) + (time ge 392u) * (time le 502u)
let judged = judged + (time ge 510u)
let vout_low = vecmin(v(vout) + 10 * (1 - judged))
let vout_high = vecmax(v(vout) - 10 * (1 - judged))

* a ramp with the ready latch clear is not the regulating state
let ready_margin = vecmin(v(xdut.ready) - 0.5 * v(vin) + 10 * (1 - judged))
if ready_margin lt 0
  echo "regulation: ready latch found clear during a ramp"
  quit 1
end
echo "vout_min_v = $&vout_low"
echo "vout_max_v = $&vout_high"
.endc

.end
