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

Every figure below was made by one run of `.ci/run` (`make check`, which runs
`signoff run signoff/ldo.toml`) on commit 4dd88d1, in a fresh clone with an empty
HOME, on 2026-12-22. The sign-off took 73 s on 8 cores and ended in SIGNOFF OPEN.
Every figure comes from the schematic: the xschem netlists of the five leaves
(`build/CELL.spice`, with junction areas and wire loads) under `spice/ldo.spice`.
No layout is drawn and no model is written yet. "Worst" is the worst value over the
corners (tt; ss and ff, each at -40 and 125 C) and every supply and load that the
row names; "Where" names the corner and condition that gave it.

| Row | Limit | Worst | Where | Typical (tt) |
|---|---|---|---|---|
| Output at 1 mA before the step (`regulates_typical`) | 1.746 to 1.854 V | 1.8043 V | tt, 3.3 V | 1.8043 V |
| Output at 1 mA before the step (`regulates`) | 1.746 to 1.854 V | 1.8117 V | ss_hot, 5.0 V | 1.8036 V at 2.3 V |
| Lowest output, 2.3 to 5.0 V, 0.1 to 50 mA | at least 1.746 V | 1.7955 V | ss_cold | 1.7982 V |
| Highest output, 2.3 to 5.0 V, 0.1 to 50 mA | at most 1.854 V | 1.8228 V | ss_hot | 1.8115 V |
| Lowest output, 20 mismatch samples | at least 1.746 V | 1.7634 V | ss_cold, sample 11 | 1.7696 V |
| Highest output, 20 mismatch samples | at most 1.854 V | 1.8476 V | ss_hot, sample 1 | 1.8356 V |
| Undershoot, 1 to 30 mA in 300 ns | at most 200 mV | 179.1 mV | ss_hot, 2.3 V | 133.1 mV at 3.3 V |
| Overshoot, 30 to 1 mA in 300 ns | at most 200 mV | 170.9 mV | ff_hot, 5.0 V | 130.9 mV at 3.3 V |
| Undershoot, stretch goal | at most 100 mV | 179.1 mV, missed | ss_hot, 2.3 V | |
| Dropout at 50 mA | at most 400 mV | 244.3 mV | ss_cold | 176.4 mV |
| Supply rejection at 10 kHz, 30 mA | at least 40 dB | 42.1 dB | ss_cold, 3.0 V | 46.4 dB |
| Supply rejection at 1 MHz, stretch goal | at least 20 dB | 3.5 dB, missed | ss_hot, 3.0 V | |
| Phase margin, 0.1 to 50 mA | at least 45 deg | 67.4 deg | ff_cold, 50 mA, 5.0 V | 69.7 deg |
| Start-up from a 10 us ramp | at most 50 us | 15.5 us | ss_cold, 0.1 mA | 10.5 us |
| Bias settling | at most 40 us | 11.8 us | ss_hot, 50 mA | 8.9 us |
| Ground current, 3.3 V, 0.1 mA | at most 120 uA | 54.1 uA | tt | 54.1 uA |
| Model against transistors | at most 15 % | not measured | model not built | |

The loop's unity-gain frequency runs from 0.16 to 0.43 MHz at 0.1 mA and from
0.89 to 2.7 MHz at 50 mA, with at least 15.8 dB of gain margin (same run,
`build/signoff/ldo/spec/loop/*/post.log`). The project's own rows (start-up at
the crossed supplies, start-up overshoot, leaf budgets) are in
`signoff/ldo.toml`; the run prints each of them. Those that are not met are in
`signoff/pending` with their worst figure, and so are the parts not built yet:
the drawn core, the model, the datasheet, the corner crossings and the planted
faults. The two stretch goals are printed and gate nothing.

## Getting started

    make typical
    make check

The first command netlists the leaf cells and runs the load step at the typical
corner, printing the output voltage, the undershoot and the overshoot at 3.3, 2.3
and 5.0 V. The second netlists the leaves, draws the core's layout, runs the
tcltest tests, then `signoff run` on every configuration in `signoff/`
(`ldo.toml` and `core.toml`) with its wall time, and prints `signoff/pending`.
It fails when a test fails or a sign-off ends in SIGNOFF FAIL or SIGNOFF ERROR.
CI runs `.ci/run`, which installs what is missing (make, Tcl, ngspice, xschem,
Magic, netgen and KLayout from Debian's packages) and then runs `make check`.

The project needs these tools on the path: `signoff` (the sign-off command, read
`signoff help`), ngspice, xschem, Magic, netgen, KLayout, tclsh and make, and the
sky130A kit under `$PDK_ROOT`. `make layout-png` also needs `$PYTHON_EXE`, a
Python with the klayout module. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A
run that ends in SIGNOFF OPEN has met everything except the items listed in
`signoff/pending`, which are not signed off.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `ldo` (`spice/ldo.spice`) | `vin vout vsense vref gnd` | top level and the wire loads between blocks; tie `vsense` to `vout` at the load |
| `ldo_bias` | `vin gnd ib_ea ib_buf` | self-biased beta multiplier on res_high_po with Vgs/R compensation and start-up, two 2 uA sinks |
| `ldo_ea` | `vin gnd inp inn out ready over_enable under_enable ibias iadapt` | folded cascode with an NMOS pair and a current output, adaptive tail and folding current, `ready` comparator and latch, slow window comparator that enables the overshoot paths above 0.98 `vref` and the undershoot paths below 1.02 `vref` |
| `ldo_buffer` | `vin gnd in pg out sense over_enable under_enable ibias iadapt` | class-AB current amplifier into `pg`, Cm from `pg` to `out`, 1/200 load replica, four transient paths held off until `ready` |
| `ldo_pass` | `vin pg out` | pfet_g5v0d10v5, nine instances of W = 500 um, L = 0.5 um in 50 fingers |
| `ldo_divider` | `top fb gnd` | six res_high_po units, 1 : 2, about 6 uA |

Leaf cells are xschem schematics in `cells/` with the reason for each size beside
the device and their wire loads as capacitors marked `lvs_ignore=open`. `make
netlists` writes two netlists of each leaf: `build/CELL.spice` for simulation,
with the wire loads, and `build/lvs/CELL.spice` for LVS, without them.

## Layout

The bias cell is drawn by `layout/ldo_bias.tcl`, a Magic script that places the
kit's device generators and draws every wire itself. `make layout` runs it in
batch and writes `build/layout/ldo_bias.gds`; `make layout-png` draws the picture
below from it.

![ldo_bias layout](doc/layout_ldo_bias.png)

The nfet row along the bottom holds the start-up kick (MS3), the cascode (MNC),
the follower (MNB) and the eight devices on `ngate` in the order MS2, MN3, MN2A,
MN2B, MNA, MN2C, MN2D, MN4, so that MNA, the MN2 group and the two outputs share
one centre. The pfet row above it holds MP1 and MP3 as ABBA halves and their
cascodes likewise, with the `pgate` strap along its lower edge. The pull-up
chain sits above the pfet row, the 40 um MIM capacitor (CC) at the top edge with
no other metal3 beneath it, and the resistors (R1 and the eight segments of R3)
along the right edge. Every device has its own guard ring. Metal1 stays inside
the devices, metal2 runs across and metal3 up and down.

| Port | Layer | Place |
|---|---|---|
| `vin` | metal1 | rail above the pfet row, left end |
| `gnd` | metal1 | rail along the bottom edge |
| `ib_ea` | metal2 | bottom edge, below MN3 |
| `ib_buf` | metal2 | bottom edge, below MN4 |

The inner nets `nres`, `pgate`, `start`, `ngate`, `drive` and `casc` are
labelled in the top cell, so that a bench can probe them (`v(xbias.nres)`) on the
extracted cell too. Wide devices are drawn in fingers of 20 to 25 um, and the
schematic has the same finger counts at the same W and L.

`signoff/core.toml` judges the drawn leaves on their own: DRC in KLayout's deck
and Magic's full rules, LVS against `build/lvs/ldo_bias.spice`, extraction, and
the two bias rows at the five corners on the extracted cell. `signoff/ldo.toml`
gives `ldo_bias` its layout too, so every bench of the regulator simulates the
extracted bias cell, while the other leaves are still schematics.

In one run of `.ci/run` on commit bf9dcdc, in a fresh clone with an empty HOME,
`signoff run signoff/core.toml` ended in SIGNOFF PASS after 9 s. Neither deck
found a DRC error, LVS matched, the cell measures 89.2 by 107.4 um (9581.7 um2),
and the extracted cell's current stayed between 1.774 uA (ss_hot) and 2.342 uA
(ff_cold) over the supply ramp and sweep. In the same run `signoff/ldo.toml`, with
the extracted bias cell, ended in SIGNOFF OPEN with the rows of `signoff/pending`
open. Extraction changes the bias cell's figures little (`signoff sim
signoff/ldo.toml bias`, against a copy of the configuration without the layout
key for the schematic, which keeps its wire loads):

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Lowest output current (`ib_min_ua`) | tt | 1.9926 uA | 1.9926 uA |
| Highest output current (`ib_max_ua`) | tt | 2.1014 uA | 2.1037 uA |
| Settling after the supply ramp (`bias_settle_us`) | tt | 8.20 us | 8.79 us |
| Lowest output current (`ib_min_ua`) | ss_cold | 1.8112 uA | 1.8113 uA |
| Highest output current (`ib_max_ua`) | ss_cold | 1.9125 uA | 1.9149 uA |
| Settling after the supply ramp (`bias_settle_us`) | ss_cold | 10.57 us | 11.36 us |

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
| `brownout` | supply dip to 2.0 V and back at 0.5 V/us, 50 mA resistive load | `recovery_us`, `overshoot_mv`, `sag_v` |
| `ground_current` | idle current at the end of a transient, 0.1 mA | `iq_ua` |
| `bias` | supply ramp and sweep of the bias cell | `ib_min_ua`, `ib_max_ua`, `bias_settle_us` |
| `ea` | amplifier alone | `gm_us`, `gm30_us`, `offset_mv`, `ready_ratio`, `ready_holds`, `over_ratio`, `under_ratio`, `window_response_ns`, `enables_wait` |
| `buffer` | buffer alone, `pg` held | `gain`, `ipd_max_ua`, `ipu_max_ua`, `g1_us` |
| `paths` | steps and ramps on `sense` | feed, sink, pull-down and pull-up currents, idle currents, release times, high-pass time constants |
| `pass` | pass device alone | `id_dropout_ma`, `cgate_pf` |

The Tcl measurements (`scripts/`) have tcltest tests in `tests/`, run by
`make test`.

## Documents

- `doc/design_review.rst`: the review findings with their present results.
- `doc/design_notes.rst`: the design failures met, with cause and fix.
- `doc/layout_ldo_bias.png`: the bias cell's layout, drawn by `scripts/layout_png.py`.
