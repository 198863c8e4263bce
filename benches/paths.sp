ldo_buffer transient paths

vsup vin 0 {vdd}

* find the pass gate voltage for 1 mA
* The servo current only charges the pass gate, so the operating point solves the pass current to exactly 1 mA.
xpass vin pg1 out1 ldo_pass
vout1 out1 0 1.8
bservo 0 pg1 i = 1e-3 * (i(vout1) - 1m)

* one buffer for each side of the paths and one with both sides disabled, pg and out held
* Each side's current is its buffer's current into pg or out less that of the disabled buffer,
* so no device current is probed and the bench runs on an extracted buffer as well.
epg pg_hold 0 pg1 0 1
xunder vin 0 in_under pg_under out_under sense 0 vin ib_under ia_under ldo_buffer
ibias_under ib_under 0 2u
vpg_under pg_under pg_hold 0
vout_under out_under 0 1.8
xover vin 0 in_over pg_over out_over sense vin 0 ib_over ia_over ldo_buffer
ibias_over ib_over 0 2u
vpg_over pg_over pg_hold 0
vout_over out_over 0 1.8
xoff vin 0 in_off pg_off out_off sense 0 0 ib_off ia_off ldo_buffer
ibias_off ib_off 0 2u
vpg_off pg_off pg_hold 0
vout_off out_off 0 1.8

* sense steps of 20 mV, 50 mV and 200 mV, each way, then 200 mV ramps over 600 ns,
* then 300 mV ramps at 4.5 V/us, the slope of the output on the load step
vsense sense 0 pwl 0 1.8
+ 5u 1.8 5.001u 1.78 5.201u 1.78 5.202u 1.8
+ 9u 1.8 9.001u 1.82 9.201u 1.82 9.202u 1.8
+ 13u 1.8 13.001u 1.75 13.201u 1.75 13.202u 1.8
+ 17u 1.8 17.001u 1.85 17.201u 1.85 17.202u 1.8
+ 21u 1.8 21.001u 1.6 21.201u 1.6 21.202u 1.8
+ 25u 1.8 25.001u 2.0 25.201u 2.0 25.202u 1.8
+ 29u 1.8 29.6u 1.6 30.2u 1.8
+ 33u 1.8 33.6u 2.0 34.2u 1.8
+ 37u 1.8 37.06667u 1.5 37.4u 1.5 37.401u 1.8
+ 41u 1.8 41.06667u 2.1 41.4u 2.1 41.401u 1.8

.control
set num_threads=1
option noinit

save i(vout1) v(in_under) v(sense) v(xunder.gu) v(xover.go)
save i(vout_under) i(vpg_under) i(vout_over) i(vpg_over) i(vout_off) i(vpg_off)
echo "paths: sense steps and ramps"
tran 0.1n 44u 0 0.5n

* resample on a 0.1 ns grid
let ifeed = i(vout_under) - i(vout_off)
let ipd = i(vpg_off) - i(vpg_under)
let isink = i(vout_off) - i(vout_over)
let ipu = i(vpg_over) - i(vpg_off)
let ipass = i(vout1)
let vinput = v(in_under)
let vsense = v(sense)
let vcouple_under = v(xunder.gu)
let vcouple_over = v(xover.go)
linearize ifeed isink ipd ipu ipass vinput vsense vcouple_under vcouple_over
let tripped = 1

* check the bench state
let ipass_rest = ipass[49000]
let vinput_rest = vinput[49000]
if abs(ipass_rest - 1m) gt 10u
  echo "paths: pass servo missed 1 mA ($&ipass_rest A)"
  quit 1
end
if (vinput_rest lt 0.5) or (vinput_rest gt 1.3)
  echo "paths: input diode off its bias ($&vinput_rest V)"
  quit 1
end

* average idle currents over the 0.9 us before the first step
let ifeed_idle_ua = 1e6 * abs(mean(ifeed[40000,49000]))
let isink_idle_ua = 1e6 * abs(mean(isink[40000,49000]))
let ipd_idle_ua = 1e6 * abs(mean(ipd[40000,49000]))
let ipu_idle_ua = 1e6 * abs(mean(ipu[40000,49000]))

* read currents 10 ns and 20 ns after the middle of each edge
let ifeed_10ns_ma = 1e3 * ifeed[50105]
let isink_10ns_ma = 1e3 * isink[90105]
let ipd_20ns_ua = 1e6 * ipd[130205]
let ipu_20ns_ua = 1e6 * ipu[170205]

* take peaks and delays on the 200 mV steps
let ifeed_peak = vecmax(ifeed[210000,212015])
let ipd_peak = vecmax(ipd[210000,212015])
let isink_peak = vecmax(isink[250000,252015])
let ipu_peak = vecmax(ipu[250000,252015])
let index = vector(2011)
let above = ifeed[210005,212015] ge 0.5 * ifeed_peak
let feed_delay_ns = 0.1 * vecmin(index * above + 2011 * (1 - above))
let above = isink[250005,252015] ge 0.5 * isink_peak
let sink_delay_ns = 0.1 * vecmin(index * above + 2011 * (1 - above))

* time the release after each 200 mV step
* A path that never passed its 1 uA idle limit has no release time, so the run fails.
let index = vector(10001)
let below = ifeed[212015,222015] lt 0.1 * ifeed_peak
let feed_release_ns = 0.1 * vecmin(index * below + 10001 * (1 - below))
let below = ipd[212015,222015] lt 0.1 * ipd_peak
let pd_release_ns = 0.1 * vecmin(index * below + 10001 * (1 - below))
let below = isink[252015,262015] lt 0.1 * isink_peak
let sink_release_ns = 0.1 * vecmin(index * below + 10001 * (1 - below))
let below = ipu[252015,262015] lt 0.1 * ipu_peak
let pu_release_ns = 0.1 * vecmin(index * below + 10001 * (1 - below))
if (ifeed_peak lt 1u) or (feed_release_ns ge 1000)
  echo "paths: feed never tripped or never released on a 200 mV fall"
  let tripped = 0
end
if (ipd_peak lt 1u) or (pd_release_ns ge 1000)
  echo "paths: pg pull-down never tripped or never released on a 200 mV fall"
  let tripped = 0
end
if (isink_peak lt 1u) or (sink_release_ns ge 1000)
  echo "paths: sink never tripped or never released on a 200 mV rise"
  let tripped = 0
end
if (ipu_peak lt 1u) or (pu_release_ns ge 1000)
  echo "paths: pg pull-up never tripped or never released on a 200 mV rise"
  let tripped = 0
end

* fit the high-pass time constants to the first 20 mV fall
let under_start = vcouple_under[50050] - vcouple_under[49000]
let under_end = vcouple_under[51950] - vcouple_under[49000]
let over_start = vcouple_over[50050] - vcouple_over[49000]
let over_end = vcouple_over[51950] - vcouple_over[49000]
if (under_end / under_start le 0) or (under_end / under_start ge 1) or (over_end / over_start le 0) or (over_end / over_start ge 1)
  echo "paths: a coupling node did not decay after the 20 mV fall"
  quit 1
end
let under_tau_us = 0.19 / ln(under_start / under_end)
let over_tau_us = 0.19 / ln(over_start / over_end)

* compare the coupling nodes with sense 300 ns into each ramp
let ifeed_300ns_ma = 1e3 * ifeed[293000]
let isink_300ns_ma = 1e3 * isink[333000]
let under_hp_ratio = (vcouple_under[293000] - vcouple_under[290000]) / (vsense[293000] - vsense[290000])
let over_hp_ratio = (vcouple_over[333000] - vcouple_over[330000]) / (vsense[333000] - vsense[330000])

* take the steepest 10 ns slope of each output current against the ramp
let feed_gm_s = vecmax(ifeed[290100,299100] - ifeed[290000,299000]) / (10n * 200m / 600n)
let sink_gm_s = vecmax(isink[330100,339100] - isink[330000,339000]) / (10n * 200m / 600n)

* find each path's bound over the fast ramp and its hold
let ramp_index = vector(4001)
let feed_ramp = ifeed[370000,374000]
let pd_ramp = ipd[370000,374000]
let sink_ramp = isink[410000,414000]
let pu_ramp = ipu[410000,414000]
let ifeed_bound_ma = 1e3 * vecmax(feed_ramp)
let ipd_bound_ua = 1e6 * vecmax(pd_ramp)
let isink_bound_ma = 1e3 * vecmax(sink_ramp)
let ipu_bound_ua = 1e6 * vecmax(pu_ramp)

* stop when a path never conducts on the ramp, since a zero bound would read as 0 mV of movement
if (ifeed_bound_ma lt 1e-3) or (ipd_bound_ua lt 1) or (isink_bound_ma lt 1e-3) or (ipu_bound_ua lt 1)
  echo "paths: a path stayed below 1 uA on the 4.5 V/us ramp"
  quit 1
end

* convert the first sample at a tenth and at half of each bound into sense movement, 0.45 mV a sample
let above = feed_ramp ge 0.1 * vecmax(feed_ramp)
let feed_tenth_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = feed_ramp ge 0.5 * vecmax(feed_ramp)
let feed_half_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = pd_ramp ge 0.1 * vecmax(pd_ramp)
let pd_tenth_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = pd_ramp ge 0.5 * vecmax(pd_ramp)
let pd_half_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = sink_ramp ge 0.1 * vecmax(sink_ramp)
let sink_tenth_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = sink_ramp ge 0.5 * vecmax(sink_ramp)
let sink_half_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = pu_ramp ge 0.1 * vecmax(pu_ramp)
let pu_tenth_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))
let above = pu_ramp ge 0.5 * vecmax(pu_ramp)
let pu_half_mv = 0.45 * vecmin(ramp_index * above + 4001 * (1 - above))

* print figures
echo "ifeed_bound_ma = $&ifeed_bound_ma"
echo "ipd_bound_ua = $&ipd_bound_ua"
echo "isink_bound_ma = $&isink_bound_ma"
echo "ipu_bound_ua = $&ipu_bound_ua"
echo "feed_tenth_mv = $&feed_tenth_mv"
echo "feed_half_mv = $&feed_half_mv"
echo "pd_tenth_mv = $&pd_tenth_mv"
echo "pd_half_mv = $&pd_half_mv"
echo "sink_tenth_mv = $&sink_tenth_mv"
echo "sink_half_mv = $&sink_half_mv"
echo "pu_tenth_mv = $&pu_tenth_mv"
echo "pu_half_mv = $&pu_half_mv"
echo "ifeed_idle_ua = $&ifeed_idle_ua"
echo "isink_idle_ua = $&isink_idle_ua"
echo "ipd_idle_ua = $&ipd_idle_ua"
echo "ipu_idle_ua = $&ipu_idle_ua"
echo "ifeed_10ns_ma = $&ifeed_10ns_ma"
echo "isink_10ns_ma = $&isink_10ns_ma"
echo "ipd_20ns_ua = $&ipd_20ns_ua"
echo "ipu_20ns_ua = $&ipu_20ns_ua"
echo "ifeed_300ns_ma = $&ifeed_300ns_ma"
echo "isink_300ns_ma = $&isink_300ns_ma"
echo "under_hp_ratio = $&under_hp_ratio"
echo "over_hp_ratio = $&over_hp_ratio"
echo "feed_gm_s = $&feed_gm_s"
echo "sink_gm_s = $&sink_gm_s"
echo "under_tau_us = $&under_tau_us"
echo "over_tau_us = $&over_tau_us"
if tripped eq 0
  quit 1
end
echo "feed_release_ns = $&feed_release_ns"
echo "sink_release_ns = $&sink_release_ns"
echo "pd_release_ns = $&pd_release_ns"
echo "pu_release_ns = $&pu_release_ns"
echo "feed_delay_ns = $&feed_delay_ns"
echo "sink_delay_ns = $&sink_delay_ns"
.endc

.end
