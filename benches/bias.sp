ldo_bias leaf bench

* ramp, sweep and return the supply
vsup vsrc 0 pwl(0 0 10u {vdd} 60u {vdd} 66u 2.3 80u 2.3 250u 5.0 260u {vdd} 300u {vdd})
rsup vsrc vsup_l 0.1
lsup vsup_l vin 1n

* place the cell
xbias vin 0 ib_ea ib_buf ldo_bias

* load like the next stage
vea vin ea_src 0
xload_ea ib_ea ib_ea ea_src vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
vbuf vin buf_src 0
xload_buf ib_buf ib_buf buf_src vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* Copy the kick device MS3 at the cell's labelled start and pgate nets.
* An extracted cell renumbers its devices, so MS3's own current has no name.
ekick_gate kick_gate 0 xbias.start 0 1
ekick_drain kick_drain 0 xbias.pgate 0 1
xkick kick_drain kick_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
set num_threads=1
option noinit

save v(xbias.nres) i(vea) i(vbuf) @m.xkick.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "bias: supply ramp, sweep and return"
tran 20n 300u 0 20n

* pick the last sample
let last = length(time) - 1
let iea = i(vea)
let ibuf = i(vbuf)
let istart = @m.xkick.msky130_fd_pr__nfet_g5v0d10v5[id]

* time the settling
let nres = v(xbias.nres)
let before_sweep = time lt 60u
let final_index = floor(mean(before_sweep) * length(time)) - 1
let nres_final = nres[final_index]
let outside = abs(nres - nres_final) gt 0.05 * nres_final
let settle_us = 1e6 * vecmax(outside * before_sweep * time)

* take extremes over the sweep
let sweep = (time gt 72u) * (time lt 250u)
let min_ea = vecmin(iea * sweep + (1 - sweep))
let min_buf = vecmin(ibuf * sweep + (1 - sweep))
let max_ea = vecmax(iea * sweep)
let max_buf = vecmax(ibuf * sweep)
let min_ua = 1e6 * (min_ea * (min_ea le min_buf) + min_buf * (min_buf lt min_ea))
let max_ua = 1e6 * (max_ea * (max_ea ge max_buf) + max_buf * (max_buf gt max_ea))

* print figures
let ea_ua = 1e6 * iea[last]
let buf_ua = 1e6 * ibuf[last]
let startup_na = 1e9 * abs(istart[last])
echo "ib_ea_ua = $&ea_ua"
echo "ib_buf_ua = $&buf_ua"
echo "ib_min_ua = $&min_ua"
echo "ib_max_ua = $&max_ua"
echo "bias_settle_us = $&settle_us"
echo "istartup_na = $&startup_na"
.endc

.end
