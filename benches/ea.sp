ldo_ea leaf bench

* ramp the supply, 0.1 ohm and 1 nH
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* drive the reference and feedback inputs
* The feedback input stays low through the ramp and the bias-good delay and
* rises at 2 mV/us past the ready threshold. It then sweeps at 1 mV/us up
* through the upper window edge, down through both edges and back to vref,
* steps to 0.9 and 1.1 vref and back, and falls to 0.9 vref and to ground.
vinp inp 0 dc 1.2 ac 0.5
vinn inn_drive 0 ac 0.5 180 pwl(0 0 40u 0 45u 1.0 50u 1.0 150u 1.2 210u 1.26 330u 1.14 390u 1.2
+ 400u 1.2 400.01u 1.08 410u 1.08 410.01u 1.2 420u 1.2 420.01u 1.32 430u 1.32 430.01u 1.2
+ 440u 1.2 450u 1.08 470u 1.08 480u 0 490u 0)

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

* ramp the supply with the feedback input at vref
echo "ea: supply ramp, enables held by ready"
alter vtrim dc = 1.2
save v(supply) v(ready) v(over_enable) v(under_enable)
tran 20n 40u 0 50n
let vdd_final = v(supply)[length(time) - 1]
let ready_half = 0.5 * vdd_final
let last = length(time) - 1

* Judge the enables while ready is below 30 % of the supply, since both
* follow its edge. Below 1 V of supply every node floats.
let watched = (v(ready) lt 0.3 * v(supply)) * (v(supply) gt 1)
let over_early = vecmax(v(over_enable) * watched / (v(supply) + 1 - watched))
let under_early = vecmax(v(under_enable) * watched / (v(supply) + 1 - watched))
let enable_early = over_early
if under_early gt over_early
  let enable_early = under_early
end
let enable_late = v(over_enable)[last] / vdd_final
if v(under_enable)[last] lt v(over_enable)[last]
  let enable_late = v(under_enable)[last] / vdd_final
end
let enables_wait = (enable_early lt 0.1) * (enable_late gt 0.9)
echo "enable_early = $&enable_early"
echo "enables_wait = $&enables_wait"
alter vtrim dc = 0

* ramp the supply and sweep the feedback input
echo "ea: supply ramp, ready threshold, window and hold"
save v(supply) v(inn) v(ready) v(over_enable) v(under_enable)
tran 20n 490u 0 50n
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

* count the enable edges over the sweeps and the steps
let later = time[1, count - 1]
let judged = (later gt 150u) * (later lt 440u)
let high_over = v(over_enable) gt ready_half
let high_under = v(under_enable) gt ready_half
let step_over = high_over[1, count - 1] - high_over[0, count - 2]
let step_under = high_under[1, count - 1] - high_under[0, count - 2]
let edges_over = mean(abs(step_over) * judged) * (count - 1)
let edges_under = mean(abs(step_under) * judged) * (count - 1)
if abs(edges_over - 4) gt 0.5
  echo "ea: over_enable has $&edges_over edges over the sweeps and steps, 4 expected"
  quit 1
end
if abs(edges_under - 4) gt 0.5
  echo "ea: under_enable has $&edges_under edges over the sweeps and steps, 4 expected"
  quit 1
end

* list the expected edges: window, enable and direction
* The sweeps come first (up, down, up), then the steps to 0.9 vref and back
* and to 1.1 vref and back.
compose edge_from values 150u 210u 210u 330u 400u 410u 420u 430u
compose edge_to values 210u 330u 330u 390u 410u 420u 430u 440u
compose edge_over values 0 0 1 1 1 1 0 0
compose edge_rise values 0 1 0 1 0 1 0 1
let edge_time = vector(8)
let edge_inn = vector(8)

* find each edge and the feedback input at it
let edge = 0
while edge lt 8
  let steps = step_over * edge_over[edge] + step_under * (1 - edge_over[edge])
  let wanted = (later gt edge_from[edge]) * (later lt edge_to[edge]) * (steps eq (2 * edge_rise[edge] - 1))
  if abs(mean(wanted) * (count - 1) - 1) gt 0.5
    echo "ea: edge $&edge is missing or repeated"
    quit 1
  end
  let after = count - 1 - vecmax(wanted * (count - 1 - position[1, count - 1]))
  let level = v(over_enable) * edge_over[edge] + v(under_enable) * (1 - edge_over[edge])
  let fraction = (ready_half - level[after - 1]) / (level[after] - level[after - 1])
  let edge_time[edge] = time[after - 1] + fraction * (time[after] - time[after - 1])
  let edge_inn[edge] = inn_v[after - 1] + fraction * (inn_v[after] - inn_v[after - 1])
  let edge = edge + 1
end

* check the order of the edges on the falling sweep
if edge_time[2] lt edge_time[1]
  echo "ea: over_enable fell before under_enable rose on the falling sweep"
  quit 1
end

echo "ready_threshold_v = $&ready_threshold_v"
echo "ready_ratio = $&ready_ratio"
echo "ready_holds = $&ready_holds"

* Each window edge and response is printed under one name so that its row
* holds them all.
let over_ratio = edge_inn[3] / 1.2
echo "over_ratio = $&over_ratio"
let over_ratio = edge_inn[2] / 1.2
echo "over_ratio = $&over_ratio"
let under_ratio = edge_inn[0] / 1.2
echo "under_ratio = $&under_ratio"
let under_ratio = edge_inn[1] / 1.2
echo "under_ratio = $&under_ratio"
let window_response_ns = 1e9 * (edge_time[4] - 400u)
echo "window_response_ns = $&window_response_ns"
let window_response_ns = 1e9 * (edge_time[5] - 410u)
echo "window_response_ns = $&window_response_ns"
let window_response_ns = 1e9 * (edge_time[6] - 420u)
echo "window_response_ns = $&window_response_ns"
let window_response_ns = 1e9 * (edge_time[7] - 430u)
echo "window_response_ns = $&window_response_ns"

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
