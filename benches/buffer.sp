ldo_buffer leaf bench

vsup vin 0 {vdd}
vout out 0 1.8
vsense sense 0 1.8

* find the pass gate voltage for 30 mA
* The servo current only charges the pass gate, so the operating point solves the pass current to exactly 30 mA.
xpass vin pg30 out30 ldo_pass
vout30 out30 0 1.8
bservo 0 pg30 i = 1e-3 * (i(vout30) - 30m)

* step the input from 2 to 2.2 uA, pg at vin - 1.2 V
xgain vin 0 in_g pg_g out sense vin vin ib_g ia_g ldo_buffer
ibias_g ib_g 0 2u
iin_g 0 in_g pwl 0 2u 5u 2u 5.001u 2.2u
vpg_g pg_g 0 {vdd - 1.2}

* drive 10 uA into the input, then out of it, pg at mid-range
* The sink is a bench NMOS mirror, so in collapses to ground as at the amplifier output.
xlarge vin 0 in_l pg_l out sense vin vin ib_l ia_l ldo_buffer
ibias_l ib_l 0 2u
iin_l 0 in_l pwl 0 0 5u 0 5.001u 10u 10u 10u 10.001u 0
isink_l 0 sink_l pwl 0 0 15u 0 15.001u 10u
xsinkd sink_l sink_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xsink in_l sink_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vpg_l pg_l 0 {vdd / 2}

* step pg 10 mV up and down from the 30 mA gate voltage
xcond vin 0 in_c pg_c out sense vin vin ib_c ia_c ldo_buffer
ibias_c ib_c 0 2u
iin_c 0 in_c 0
epg_c pg_cs 0 pg30 0 1
vpg_c pg_c pg_cs pwl 0 0 5u 0 5.001u 10m 10u 10m 10.001u -10m

* copy the replica current with a device like the adaptive diode MNA, as the amplifier does
xcopy copy_d ia_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
vcopy vin copy_d 0

.control
set num_threads=1
option noinit

save i(vout30) i(vpg_g) i(vpg_l) i(vpg_c) v(in_g) v(in_l) v(in_c) v(pg30)
save i(vcopy)
echo "buffer: gain, large-signal currents and pg conductance"
tran 10n 20u 0 2n

* resample on a 10 ns grid
let irep = i(vcopy)
let ipass = i(vout30)
let ipg_gain = i(vpg_g)
let ipg_large = i(vpg_l)
let ipg_cond = i(vpg_c)
let in_gain = v(in_g)
let in_large = v(in_l)
let in_cond = v(in_c)
let pg_cond = v(pg30)
linearize irep ipass ipg_gain ipg_large ipg_cond in_gain in_large in_cond pg_cond
let rest = 490
let step_up = 990
let step_down = 1490
let last = length(time) - 1

* check the bench state
let ipass_rest = ipass[rest]
let in_low = in_large[last]
if abs(ipass_rest - 30m) gt 0.3m
  echo "buffer: pass servo missed 30 mA ($&ipass_rest A)"
  quit 1
end
if (in_gain[rest] lt 0.5) or (in_gain[rest] gt 1.3) or (in_cond[rest] lt 0.5) or (in_cond[rest] gt 1.3)
  echo "buffer: input diode off its bias"
  quit 1
end
if in_low gt 0.3
  echo "buffer: input did not collapse under the sink ($&in_low V)"
  quit 1
end

* gain, sunk pg current over input current
let gain = (ipg_gain[rest] - ipg_gain[step_up]) / 0.2u

* pull-down with 10 uA in, pull-up with the input collapsed
let ipd_max_ua = -1e6 * ipg_large[step_up]
let ipd_peak_ua = -1e6 * vecmin(ipg_large[500,1000])
let ipu_max_ua = 1e6 * ipg_large[last]
let ipu_peak_ua = 1e6 * vecmax(ipg_large[1500,last])

* pg conductance, sunk current over 20 mV
let g1_us = 1e6 * (ipg_cond[step_down] - ipg_cond[step_up]) / 20m
let iadapt_ua = 1e6 * abs(irep[rest])
let pg30_v = pg_cond[rest]

* print figures
echo "gain = $&gain"
echo "ipd_max_ua = $&ipd_max_ua"
echo "ipd_peak_ua = $&ipd_peak_ua"
echo "ipu_max_ua = $&ipu_max_ua"
echo "ipu_peak_ua = $&ipu_peak_ua"
echo "g1_us = $&g1_us"
echo "iadapt_ua = $&iadapt_ua"
echo "pg30_v = $&pg30_v"
.endc

.end
