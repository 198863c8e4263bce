# weatherproof-ldo

weatherproof-ldo is a capacitor-less 1.8 V low-dropout regulator for SKY130. It
feeds a sensor front end with up to 50 mA from a 2.3 to 5.0 V rail, and its only
output capacitance is 200 pF of on-chip MIM. A current-driving class-AB buffer
sits between the folded-cascode error amplifier and the PMOS pass device, so the
pass gate slews with far more current than the buffer draws at rest. During a
load step, four transient paths driven by AC-coupled detectors on the sense line
discharge or charge the pass gate and feed or sink the output, which keeps the
undershoot small without an external capacitor. Every device is a 5 V
g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor.

```
 VIN ───┬────────────┬──────────────────┬─────────────────────┬───────────
        │            │                  │                     │
   ┌────┴─────┐ ┌────┴─────┐  iea  ┌────┴───────┐   pg   ┌───┴──────┐
   │ ldo_bias ├►│ ldo_ea   ├──────►│ ldo_buffer ├───┬───►│ ldo_pass ├─┬─ VOUT
   └──────────┘ │ + -      │◄──────┤ class-AB   │   Cm   └──────────┘ │
                └─┬─┬──────┘ iadapt│ 4 paths    ├───┴─ out ───────────┤
  VREF ───────────┘ │   ready      └─────┬──────┘                     │
                    fb                   │ sense        200 pF, load
                    │                    │
                    └── ldo_divider ◄────┴────────────── VSENSE ◄── tied to VOUT
```

## Results

@RESULTS@

## Getting started

    make typical
    .ci/run

The first command netlists the leaf cells and runs the load step at the typical
corner, printing the output voltage, the undershoot and the overshoot at 3.3, 2.3
and 5.0 V. The second installs what is missing (make, Tcl, ngspice, xschem from
Debian's packages), runs the tcltest tests, the whole sign-off
`signoff run signoff/ldo.toml` with its wall time, and prints `signoff/pending`.
It fails when the sign-off ends in SIGNOFF FAIL or SIGNOFF ERROR.

The project needs these tools on the path: `signoff` (the sign-off command, read
`signoff help`), ngspice, xschem, tclsh and make, and the sky130A kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A
run that ends in SIGNOFF OPEN has met everything except the items listed in
`signoff/pending`, which are not signed off.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `ldo` (`spice/ldo.spice`) | `vin vout vsense vref gnd` | top level and the wire loads between blocks; tie `vsense` to `vout` at the load |
| `ldo_bias` | `vin gnd ib_ea ib_buf` | self-biased beta multiplier on res_high_po with Vgs/R compensation and start-up, two 2 uA sinks |
| `ldo_ea` | `vin gnd inp inn out ready ibias iadapt` | folded cascode with an NMOS pair and a current output, adaptive tail and folding current, `ready` comparator and latch |
| `ldo_buffer` | `vin gnd in pg out sense ready ibias iadapt` | class-AB current amplifier into `pg`, Cm from `pg` to `out`, 1/200 load replica, four transient paths held off until `ready` |
| `ldo_pass` | `vin pg out` | pfet_g5v0d10v5, nine instances of W = 500 um, L = 0.5 um in 50 fingers |
| `ldo_divider` | `top fb gnd` | six res_high_po units, 1 : 2, about 6 uA |

Leaf cells are xschem schematics in `cells/` with the reason for each size beside
the device and their wire loads as capacitors marked `lvs_ignore`.

## Benches

Every bench is a plain ngspice deck in `benches/`. The reference enters through
10 kohm and the supply through 0.1 ohm and 1 nH. The load is 200 pF of
cap_mim_m3_1 and a current source with 300 ns edges.

| Bench | What it runs | Figures |
|---|---|---|
| `load_step` | 1 to 30 to 1 mA after start-up | `vout_v`, `undershoot_mv`, `overshoot_mv` (both extremes from the first edge to the end; nothing is printed unless the output has settled within 3 % over the last microsecond at 30 mA and at 1 mA) |
| `regulation` | supply ramps between 5.0 and 2.3 V at 25 mV/us at 0.1, 1, 10, 30 and 50 mA | `vout_min_v`, `vout_max_v` |
| `loop` | loop broken between `vout` and `vsense`, two injections | `phase_margin_deg`, `ugf_hz`, `gain_margin_db` |
| `psrr` | AC on the supply at 30 mA | `psrr_10k_db`, `psrr_1m_db` |
| `dropout` | supply ramp down from 3.3 V at 50 mA | `dropout_mv` |
| `startup` | 10 us supply ramp, resistive load | `startup_us`, `bias_settle_us`, `overshoot_mv` |
| `ground_current` | idle current at the end of a transient, 0.1 mA | `iq_ua` |
| `bias` | supply ramp and sweep of the bias cell | `ib_min_ua`, `ib_max_ua`, `bias_settle_us` |
| `ea` | amplifier alone | `gm_us`, `gm30_us`, `offset_mv`, `ready_ratio`, `ready_holds` |
| `buffer` | buffer alone, `pg` held | `gain`, `ipd_max_ua`, `ipu_max_ua`, `g1_us` |
| `paths` | steps and ramps on `sense` | feed, sink, pull-down and pull-up currents, idle currents, release times, high-pass time constants |
| `pass` | pass device alone | `id_dropout_ma`, `cgate_pf` |

The Tcl measurements (`scripts/`) have tcltest tests in `tests/`, run by
`make test`.

## Documents

- `doc/design_review.rst`: the review findings with their present results.
- `doc/design_notes.rst`: the design failures met, with cause and fix.
