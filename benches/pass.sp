weatherproof-ldo pass device I-V

* source at the supply, gate and drain driven
vsource vin 0 {vdd}
vgate pg 0 dc 0.3 ac 1
vdrain out 0 {vdd - 0.4}

xpass vin pg out ldo_pass

.control
set num_threads=1
let supply = @vsource[dc]
let gate_30ma = supply - 1.3

* dropout point, gate 0.3 V above ground and 0.4 V across the device
op
let id_dropout = i(vdrain) * 1e3
echo "id_dropout_ma = $&id_dropout"

* off-state leakage into a 1.8 V output
alter vgate dc = $&supply
alter vdrain dc = 1.8
op
let id_off = i(vdrain) * 1e9
echo "id_off_na = $&id_off"

* gate capacitance at the 30 mA point, taken at 100 kHz
alter vgate dc = $&gate_30ma
alter vdrain dc = 1.8
ac lin 1 100k 100k
let cgate = imag(-i(vgate)) / (2 * pi * 100k) * 1e12
echo "cgate_pf = $&cgate"
.endc

.end
