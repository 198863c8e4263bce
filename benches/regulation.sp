weatherproof-ldo line and load regulation

.include spice/ldo.spice

* supply, 0.1 ohm and 1 nH: start-up to 5.0 V, then ramps at 25 mV/us between 5.0 V and 2.3 V
* The first ramp starts at 60 us, after the 50 us start-up limit, so that a
* slow start is not judged as a regulation error.
vsupply supply 0 pwl 0 0 10u 5.0 60u 5.0 168u 2.3 178u 2.3 286u 5.0 296u 5.0 404u 2.3
+ 414u 2.3 522u 5.0 532u 5.0 640u 2.3
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10

* load current, one value for each input ramp: 0.1, 1, 10, 30 and 50 mA
iload vout 0 pwl 0 0 10u 0.1m 169u 0.1m 170u 1m 287u 1m 288u 10m 405u 10m 406u 30m
+ 523u 30m 524u 50m

.control
set num_threads=1
save v(vout) v(vin) v(xdut.ready)
tran 10n 640u 0 100n

* judge only the ramps, from 6 us after each load change
let judged = (time ge 57u) * (time le 168u) + (time ge 176u) * (time le 286u)
let judged = judged + (time ge 294u) * (time le 404u) + (time ge 412u) * (time le 522u)
let judged = judged + (time ge 530u)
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
