weatherproof-ldo loop gain

.include spice/ldo.spice
.param iload=1e-3

* supply, 0.1 ohm and 1 nH
vsupply supply 0 {vdd}
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm
vreference reference 0 1.2
rreference reference vref 10k

xdut vin vout vsense vref 0 ldo

* loop broken between the drive side (vout) and the sense side (vsense)
vinject vout vsense dc 0 ac 1
iinject 0 vout dc 0 ac 0

* 200 pF on-chip load
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 {iload}

* start the operating point from the regulating state, ready latch set, the
* transient paths idle and the window comparator inside its window; without the
* buffer nodes the solver can settle with the sink on
.nodeset v(vout)=1.8 v(vsense)=1.8 v(xdut.fb)=1.2 v(xdut.xea.nready)=0 v(xdut.ready)={vdd} v(xdut.over_enable)={vdd} v(xdut.under_enable)={vdd}
+ v(xdut.xbuf.a0)={vdd - 0.7} v(xdut.xbuf.sd)=0.45 v(xdut.xbuf.y0)=0.6 v(xdut.xbuf.fd)={vdd - 0.8} v(xdut.xbuf.pdd)=0 v(xdut.xbuf.pud)={vdd}
+ v(xdut.xea.rdyn)=0 v(xdut.xea.ocmp)={vdd} v(xdut.xea.ucmp)={vdd} v(xdut.xea.oslow)=0 v(xdut.xea.uslow)=0

* Give Newton more steps from the node sets. The stepping fallbacks end in a
* transient op that can leave the sink on and the overshoot side disabled.
.option itl1=1000

.control
set num_threads=1
op
let vout_op = v(vout)
echo "loop: operating point vout $&vout_op V"
if abs(vout_op - 1.8) gt 0.1
  echo "loop: the operating point does not regulate"
  quit 1
end
let ready_op = v(xdut.ready) - 0.5 * v(vin)
if ready_op lt 0
  echo "loop: the ready latch is clear at the operating point"
  quit 1
end
let enables_op = v(xdut.over_enable) + v(xdut.under_enable) - 1.5 * v(vin)
if enables_op lt 0
  echo "loop: an enable of the transient paths is clear at the operating point"
  quit 1
end

* inject a voltage, then a current
ac dec 20 10 1g
let tv = -v(vout)/v(vsense)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 10 1g
let tv = ac1.tv
let ti = (1 - i(vinject))/i(vinject)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv ti
.endc

.end
