* weatherproof-ldo top level

.subckt ldo vin vout vsense vref gnd

* blocks
xbias vin gnd ib_ea ib_buf ldo_bias
xea vin gnd vref fb iea ready over_enable under_enable ib_ea iadapt ldo_ea
xbuf vin gnd iea pg vout vsense over_enable under_enable ib_buf iadapt ldo_buffer
xpass vin pg vout ldo_pass
xdiv vsense fb gnd ldo_divider

* wire loads between blocks
* pg runs along the whole pass array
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
