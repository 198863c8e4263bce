weatherproof-ldo load step with the transient paths held off

.include spice/ldo.spice

* copy of the top level with the buffer's path enables at ground, so the four paths never act
.subckt ldo_paths_off vin vout vsense vref gnd
xbias vin gnd ib_ea ib_buf ldo_bias
xea vin gnd vref fb iea ready over_enable under_enable ib_ea iadapt ldo_ea
xbuf vin gnd iea pg vout vsense gnd gnd ib_buf iadapt ldo_buffer
xpass vin pg vout ldo_pass
xdiv vsense fb gnd ldo_divider
cwpg pg gnd 100f
cwiea iea gnd 30f
cwfb fb gnd 20f
cwout vout gnd 200f
cwsense vsense gnd 50f
cwadapt iadapt gnd 30f
cwready ready gnd 20f
cwover over_enable gnd 20f
cwunder under_enable gnd 20f
cwbias1 ib_ea gnd 20f
cwbias2 ib_buf gnd 20f
.ends
.param ilow=1m ihigh=30m

* supply, 0.1 ohm and 1 nH
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm, settled before the supply
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo_paths_off

* 200 pF on-chip load
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10

* load current, ilow to ihigh and back with 300 ns edges (1 to 30 mA unless set)
iload vout 0 pwl 0 0 10u {ilow} 60u {ilow} 60.3u {ihigh} 75u {ihigh} 75.3u {ilow}

.control
set num_threads=1
save v(vout)
tran 1n 90u 0 1n
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout)
.endc

.end
