weatherproof-ldo ground current

.include spice/ldo.spice

* supply ramp, 0.1 ohm and 1 nH
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply supply_r 0.1
lsupply supply_r vin 1n

* reference through 10 kohm
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k

xdut vin vout vout vref 0 ldo

* 200 pF on-chip load, 0.1 mA
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 pwl 0 0 10u 0.1m

.control
set num_threads=1
save v(vout) i(vsupply)
tran 10n 100u 0 50n

* take the idle current at the end, after start-up has settled
meas tran isupply avg i(vsupply) from=95u to=100u
meas tran vout_end avg v(vout) from=95u to=100u
if abs(vout_end - 1.8) gt 0.1
  echo "ground_current: the output does not regulate at the end of the record"
  quit 1
end
let iq = -1e6 * isupply - 100
echo "iq_ua = $&iq"
.endc

.end
