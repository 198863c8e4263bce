ldo_ea leaf bench

* ramp the supply, 0.1 ohm and 1 nH
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* drive the reference and feedback inputs
* The feedback input stays low through the ramp and the bias-good delay, rises
* at 2 mV/us past the ready threshold, then falls to 0.9 vref and to ground.
vinp inp 0 dc 1.2 ac 0.5
vinn inn_drive 0 ac 0.5 180 pwl(0 0 20u 0 25u 1.0 30u 1.0 130u 1.2 140u 1.08 160u 1.08 170u 0 180u 0)

* trim the feedback input in the offset search
vtrim inn inn_drive 0

* hold the output at the buffer input voltage
vout out 0 0.95

* sink 2 uA from ibias through a mirror like the bias cell output
ireference 0 nbias 2u
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0
xbias_out ibias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0

* feed the replica current into the buffer's adaptive diode, 0.1 mA load
ireplica 0 iadapt 0.5u
xadapt_diode iadapt iadapt 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0

xea vin 0 inp inn out ready over_enable under_enable ibias iadapt ldo_ea

.control
set num_threads=1
option noinit

* ramp the supply and sweep the feedback input
echo "ea: supply ramp, ready threshold and hold"
save v(supply) v(inn) v(ready)
tran 20n 180u 0 100n
let vdd_final = v(supply)[length(time) - 1]
let ready_half = 0.5 * vdd_final

* find the first ready edge
let count = length(time)
let position = vector(count)
let ready_high = v(ready) gt ready_half
let first = count - vecmax(ready_high * (count - position))
if first > count - 1
  echo "ea: ready never rose"
  quit 1
end
if first < 1
  echo "ea: ready was high from the start"
  quit 1
end

* interpolate the feedback input at the edge
let ready_v = v(ready)
let inn_v = v(inn)
let fraction = (ready_half - ready_v[first - 1]) / (ready_v[first] - ready_v[first - 1])
let ready_threshold_v = inn_v[first - 1] + fraction * (inn_v[first] - inn_v[first - 1])
let ready_ratio = ready_threshold_v / 1.2

* check that ready holds as the feedback input falls back to ground
let after_edge = time gt (time[first] + 2u)
let ready_lowest = vecmin(ready_v * after_edge + vdd_final * (1 - after_edge))
let ready_holds = ready_lowest gt 0.9 * vdd_final
echo "ready_threshold_v = $&ready_threshold_v"
echo "ready_ratio = $&ready_ratio"
echo "ready_holds = $&ready_holds"

* hold the supply and the inputs at their final values
alter vsupply dc = $&vdd_final
alter vinn dc = 1.2
save all

* measure gain and offset at 0.1 mA load
echo "ea: 0.1 mA load"
alter ireplica dc = 0.5u
alter vtrim dc = 0
ac lin 1 100 100
let gm = real(i(vout))
set gm1 = "$&gm"

* step twice to the zero of the output current
op
let trim = i(vout) / $gm1
set trim = "$&trim"
alter vtrim dc = $trim
op
let trim = $trim + i(vout) / $gm1
set trim = "$&trim"
alter vtrim dc = $trim
op
let residual = abs(i(vout) / $gm1)
if residual > 10u
  echo "ea: offset search missed by $&residual V at 0.1 mA"
  quit 1
end
set offset1 = "$trim"

* compare the ac gain with a 2 mV dc step
* A wrong operating point under the ac run would still give a plausible gm.
let step_trim = $trim + 2m
alter vtrim dc = $&step_trim
op
let slope_error = abs(-i(vout) / 2m / $gm1 - 1)
if slope_error > 0.1
  echo "ea: ac gm and dc slope disagree by $&slope_error at 0.1 mA"
  quit 1
end

* drive the inputs 0.5 V apart both ways
alter vtrim dc = -0.5
op
set iout_max1 = "$&i(vout)"
alter vtrim dc = 0.5
op
set iout_min1 = "$&i(vout)"

* measure gain and offset at 30 mA load
echo "ea: 30 mA load"
alter ireplica dc = 150u
alter vtrim dc = 0
ac lin 1 100 100
let gm = real(i(vout))
set gm2 = "$&gm"

* step twice to the zero of the output current
op
let trim = i(vout) / $gm2
set trim = "$&trim"
alter vtrim dc = $trim
op
let trim = $trim + i(vout) / $gm2
set trim = "$&trim"
alter vtrim dc = $trim
op
let residual = abs(i(vout) / $gm2)
if residual > 10u
  echo "ea: offset search missed by $&residual V at 30 mA"
  quit 1
end
set offset2 = "$trim"

* compare the ac gain with a 2 mV dc step
let step_trim = $trim + 2m
alter vtrim dc = $&step_trim
op
let slope_error = abs(-i(vout) / 2m / $gm2 - 1)
if slope_error > 0.1
  echo "ea: ac gm and dc slope disagree by $&slope_error at 30 mA"
  quit 1
end

* drive the inputs 0.5 V apart both ways
alter vtrim dc = -0.5
op
set iout_max2 = "$&i(vout)"
alter vtrim dc = 0.5
op
set iout_min2 = "$&i(vout)"

* measure gain and offset at 50 mA load
echo "ea: 50 mA load"
alter ireplica dc = 250u
alter vtrim dc = 0
ac lin 1 100 100
let gm = real(i(vout))
set gm3 = "$&gm"

* step twice to the zero of the output current
op
let trim = i(vout) / $gm3
set trim = "$&trim"
alter vtrim dc = $trim
op
let trim = $trim + i(vout) / $gm3
set trim = "$&trim"
alter vtrim dc = $trim
op
let residual = abs(i(vout) / $gm3)
if residual > 10u
  echo "ea: offset search missed by $&residual V at 50 mA"
  quit 1
end
set offset3 = "$trim"

* compare the ac gain with a 2 mV dc step
let step_trim = $trim + 2m
alter vtrim dc = $&step_trim
op
let slope_error = abs(-i(vout) / 2m / $gm3 - 1)
if slope_error > 0.1
  echo "ea: ac gm and dc slope disagree by $&slope_error at 50 mA"
  quit 1
end

* pick the largest offset over load
let offset_worst = $offset1
if abs($offset2) > abs(offset_worst)
  let offset_worst = $offset2
end
if abs($offset3) > abs(offset_worst)
  let offset_worst = $offset3
end

* print figures
let gm_us = 1e6 * $gm1
let gm30_us = 1e6 * $gm2
let gm50_us = 1e6 * $gm3
let offset_mv = 1e3 * offset_worst
let iout_max_ua = 1e6 * $iout_max1
let iout_min_ua = 1e6 * $iout_min1
let iout30_max_ua = 1e6 * $iout_max2
let iout30_min_ua = 1e6 * $iout_min2
echo "gm_us = $&gm_us"
echo "gm30_us = $&gm30_us"
echo "gm50_us = $&gm50_us"
echo "offset_mv = $&offset_mv"
echo "iout_max_ua = $&iout_max_ua"
echo "iout_min_ua = $&iout_min_ua"
echo "iout30_max_ua = $&iout30_max_ua"
echo "iout30_min_ua = $&iout30_min_ua"
.endc

.end
