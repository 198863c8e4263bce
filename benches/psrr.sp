weatherproof-ldo supply rejection

.include spice/ldo.spice

* supply with ripple, 0.1 ohm and 1 nH
vsupply supply 0 dc {vdd} ac 1
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm
vreference reference 0 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load, 30 mA
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 30m

* start the operating point from the regulating state, ready latch set, the
* transient paths idle and the window comparator inside its window; without the
* buffer nodes the solver can settle with the sink on
.nodeset v(vout)=1.8 v(xdut.fb)=1.2 v(xdut.xea.nready)=0 v(xdut.ready)={vdd} v(xdut.over_enable)={vdd} v(xdut.under_enable)={vdd}
+ v(xdut.xbuf.a0)={vdd - 0.7} v(xdut.xbuf.sd)=0.45 v(xdut.xbuf.y0)=0.6 v(xdut.xbuf.fd)={vdd - 0.8} v(xdut.xbuf.pdd)=0 v(xdut.xbuf.pud)={vdd}
+ v(xdut.xea.rdyn)=0 v(xdut.xea.ocmp)={vdd} v(xdut.xea.ucmp)={vdd} v(xdut.xea.oslow)=0 v(xdut.xea.uslow)=0

* Give Newton more steps from the node sets. The stepping fallbacks end in a
* transient op that can leave the sink on and the overshoot side disabled.
.option itl1=1000

.control
set num_threads=1
op
let vout_op = v(vout)
echo "psrr: operating point vout $&vout_op V"
if abs(vout_op - 1.8) gt 0.2
  echo "psrr: the operating point does not regulate"
  quit 1
end
let ready_op = v(xdut.ready) - 0.5 * v(vin)
if ready_op lt 0
  echo "psrr: the ready latch is clear at the operating point"
  quit 1
end
let enables_op = v(xdut.over_enable) + v(xdut.under_enable) - 1.5 * v(vin)
if enables_op lt 0
  echo "psrr: an enable of the transient paths is clear at the operating point"
  quit 1
end

ac dec 20 100 100meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
.endc

.end
