weatherproof-ldo divider

* regulated output on the top, fb loaded by the amplifier's gate only
vtop top 0 1.8
xdiv top fb 0 ldo_divider

.control
set num_threads=1
op
let ratio = v(fb) / v(top)
let current = -i(vtop) * 1e6
echo "ratio = $&ratio"
echo "idiv_ua = $&current"
.endc

.end
