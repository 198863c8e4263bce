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
`signoff run` on `signoff/core.toml` and `signoff/ldo.toml`) on commit 1207720,
in a fresh clone with an empty HOME, on 2026-12-23. `signoff/ldo.toml` ended in
SIGNOFF OPEN after 2273 s and `signoff/core.toml` in SIGNOFF PASS after 50 s.
Most of that time goes to the load-step benches, whose transients run at a
1 ns maximum time step. The three core cells (`ldo_bias`, `ldo_ea`,
`ldo_buffer`) are drawn and every figure simulates their
extracted layouts (signoff notes that only `ldo_pass` and `ldo_divider` are
simulated from their schematics, with wire loads). The model row compares the
Verilog-A model, fitted by the model bench at tt, with the same transistors.
The typical figures and the full table over corners, with minimum, typical
and maximum, are in
`doc/datasheet.rst`. "Worst" is the worst value over the corners (tt; ss and ff, each at -40 and
125 C) and every supply and load that the row names; "Where" names the corner and
condition that gave it.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output at 1 mA before the step (`regulates_typical`) | 1.746 to 1.854 V | 1.8028 V | tt, 3.3 V |
| Output at 1 mA before the step (`regulates`) | 1.746 to 1.854 V | 1.8070 V | ff_hot, 5.0 V |
| Lowest output, 2.3 to 5.0 V, 0.1 to 50 mA | at least 1.746 V | 1.7862 V | ss_hot |
| Highest output, 2.3 to 5.0 V, 0.1 to 50 mA | at most 1.854 V | 1.8204 V | ff_hot |
| Lowest output, 20 mismatch samples | at least 1.746 V | 1.7759 V | ss_hot, sample 17 |
| Highest output, 20 mismatch samples | at most 1.854 V | 1.8388 V | ff_hot, sample 13 |
| Output, mean plus three sigma of 30 samples | at most 1.854 V | 1.8509 V | ff_hot |
| Undershoot, 1 to 30 mA in 300 ns | at most 200 mV | 122.5 mV | ss_hot, 2.3 V |
| Overshoot, 30 to 1 mA in 300 ns | at most 200 mV | 124.6 mV | ff_hot, 5.0 V |
| Undershoot, stretch goal | at most 100 mV | 122.5 mV, missed | ss_hot, 2.3 V |
| Dropout at 50 mA | at most 400 mV | 231.3 mV | ss_cold |
| Supply rejection at 10 kHz, 30 mA | at least 40 dB | 43.7 dB | ss_hot, 3.0 V |
| Supply rejection at 1 MHz, stretch goal | at least 20 dB | 3.4 dB, missed | ss_hot, 3.0 V |
| Phase margin, 0.1 to 50 mA | at least 45 deg | 61.4 deg | ff_cold, 50 mA, 5.0 V |
| Start-up from a 10 us ramp | at most 50 us | 22.9 us | ss_cold, 0.1 mA |
| Bias settling | at most 40 us | 12.4 us | ss_hot, 0.1 mA |
| Ground current, 3.3 V, 0.1 mA | at most 120 uA | 71.0 uA | tt |
| Model against transistors, undershoot | at most 15 % | 13.5 % | tt |

The loop's unity-gain frequency and gain margin at each point are in
`build/signoff/ldo/spec/loop/*/post.log` of the same run. The project's own
rows (load step with margin and from the minimum load, trains of load steps,
the transient paths, the window comparator, the brownout case, the output
spread, start-up at the crossed supplies and the leaf budgets) are in
`signoff/ldo.toml`, and the run prints
each of them. Those that are not met are in `signoff/pending` with their worst
figure and reason. The stretch goals are printed and gate nothing. The
design failures met on the way, the attempts on rows still open and the
corner crossings (`make crossings`) are in `doc/design_notes.rst`.

## Getting started

    make typical
    make check

The first command netlists the leaf cells, draws the core and runs the load step
on it at the typical corner, printing the output voltage, the undershoot and the overshoot at 3.3, 2.3
and 5.0 V. The second netlists the leaves, draws the core's layout, runs the
tcltest tests, then `signoff run` on every configuration in `signoff/`
(`ldo.toml` and `core.toml`) with its wall time, and prints `signoff/pending`.
It fails when a test fails or a sign-off ends in SIGNOFF FAIL or SIGNOFF ERROR.
CI runs `.ci/run`, which installs what is missing (make, Tcl, ngspice, xschem,
Magic, netgen and KLayout from Debian's packages), stops if OpenVAF or
`signoff` is missing (neither has a Debian package), and then runs `make check`.

Other targets make what CI does not:

| Target | Makes |
|---|---|
| `make model` | `build/model/ldo.osdi` from `model/ldo.va` (also part of `make check`) |
| `make model-records` | the model bench at tt, then `doc/model_records.rst` |
| `make curves` | the datasheet curves `doc/curve_*.png` from bench runs at tt (needs gnuplot) |
| `make datasheet-tables RUN="..."` | `doc/characteristics.rst` from the last `signoff run signoff/ldo.toml` |
| `make layout-png` | the layout pictures `doc/layout_*.png` |
| `make crossings` | each leaf bench at the corner crossings outside CI |
| `make train-sweep` | `load_train` over the time at 1 mA and the time at 30 mA, at every corner and over mismatch at ff_hot, outside CI |

The project needs these tools on the path: `signoff` (the sign-off command, read
`signoff help`), ngspice, xschem, Magic, netgen, KLayout, OpenVAF, tclsh with
tcllib and make, and the sky130A kit under `$PDK_ROOT`. `make curves` also needs
gnuplot (Debian's gnuplot-nox). `make layout-png` also needs `$PYTHON_EXE`, a
Python with the klayout module. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A
run that ends in SIGNOFF OPEN has met everything except the items listed in
`signoff/pending`, which are not signed off.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `ldo` (`spice/ldo.spice`) | `vin vout vsense vref gnd` | top level and the wire loads between blocks; tie `vsense` to `vout` at the load |
| `ldo_bias` | `vin gnd ib_ea ib_buf` | self-biased beta multiplier on res_high_po with Vgs/R compensation and start-up, two 2 uA sinks |
| `ldo_ea` | `vin gnd inp inn out ready over_enable under_enable ibias iadapt` | folded cascode with an NMOS pair and a current output, adaptive tail and folding current, `ready` comparator and latch, slow window comparator that enables the overshoot paths above 0.98 `vref` and the undershoot paths below 1.02 `vref` |
| `ldo_buffer` | `vin gnd in pg out sense over_enable under_enable ibias iadapt` | class-AB current amplifier into `pg`, Cm from `pg` to `out`, 1/200 load replica, four transient paths from AC-coupled current comparators whose outputs are clamped just below conduction, each side held off while its enable is low |
| `ldo_pass` | `vin pg out` | pfet_g5v0d10v5, nine instances of W = 500 um, L = 0.5 um in 50 fingers |
| `ldo_divider` | `top fb gnd` | six res_high_po units, 1 : 2, about 6 uA |

Leaf cells are xschem schematics in `cells/`, drawn with wires, supply at the
top and ground at the bottom, their groups titled in signal order, with the
reason for each size beside the device and their wire loads as capacitors marked `lvs_ignore=open`. `make
netlists` writes two netlists of each leaf: `build/CELL.spice` for simulation,
with the wire loads, and `build/lvs/CELL.spice` for LVS, without them.
`tests/same_circuit.test` holds each drawing to the netlist that the earlier
label-only drawing gave (`tests/cases/netlist_before_CELL.spice`), instance by
instance.

## Layout

The core is drawn by one Magic script a cell (`layout/ldo_bias.tcl`,
`layout/ldo_ea.tcl`, `layout/ldo_buffer.tcl`), which places the kit's device
generators and draws every wire. The drawing steps they share (rectangles,
vias, devices from a table, rows with their channels and spines) are in
`layout/draw.tcl`. `make layout` writes `build/layout/CELL.gds` and `make
layout-png` draws the pictures below from them with `scripts/layout_png.py`.
Each area below is the figure `CELL.area_um2` of `signoff run signoff/core.toml`
in the CI run on commit 1207720, and the sides are the bounding box of the same
GDS.

| Cell | Size | Matching |
|---|---|---|
| `ldo_bias` | 89.2 by 107.4 um (9,582 um2) | MP1 and MP3 as ABBA halves with their cascodes; the devices on `ngate` share one centre |
| `ldo_ea` | 223.0 by 236.2 um (52,679 um2) | input pair MN1/MN2 as ABBA in two rows with dummies inside a guard ring; MPFA1/MPFA2 and MN3/MN4 as ABBA halves with mirrored source resistors; MPF1/MPF2 interdigitated |
| `ldo_buffer` | 213.8 by 241.4 um (51,616 um2) | input mirror MNI : MNO interdigitated with dummies; detector devices of each node grouped, their nets on short jumpers |

Every device has its own guard ring, and the MIM capacitors stand at the cell
edge with nothing on metal 3 beneath them. Wide devices are drawn in fingers
whose width stays in the model bin of the schematic's device, and the
schematics carry the drawn finger counts. Inner nets that benches probe
(`v(xbuf.y0)`, `v(xea.nready)`) are labelled in each top cell, so they keep
their names after extraction.

![ldo_bias layout](doc/layout_ldo_bias.png)
![ldo_ea layout](doc/layout_ldo_ea.png)
![ldo_buffer layout](doc/layout_ldo_buffer.png)

`signoff/core.toml` judges the drawn cells on their own: DRC in KLayout's deck
and Magic's full rules, LVS against `build/lvs/CELL.spice`, extraction with
capacitance only, and one row on each cell from its leaf bench at the five
corners. It also plants a layout fault (`tests/faults/bias_pair_crossed.patch`)
that LVS must catch. `signoff/ldo.toml` gives the three cells their layouts, so
every bench of the regulator runs the extracted core.

## Model

`model/ldo.va` is a behavioural model of the whole regulator with the ports of
`ldo`. `make model` compiles it with OpenVAF into `build/model/ldo.osdi`, which
ngspice loads with `pre_osdi`. It describes the amplifier as a transconductance
clamped at its branch currents, with the adaptive bias interpolated between
1 and 30 mA and the transient kick it gives the output mirror; the buffer input
as a square-law diode with its capacitance; the buffer output as K times the
diode current against a class-AB pull-up, which the coupled input swing scales;
`pg` with Cm, the pass gate capacitances and its conductance; the pass device
by a fitted square law and triode law; the divider; the window enables; and
each transient path as its trip level, bounded transconductance and a lag of
four poles. It is continuous-time throughout.

The `model` bench (`scripts/model.tcl`, a command bench) characterises the
blocks at the corner it runs at, through the extracted core and the
schematics that signoff supplies: DC sweeps of the pass device, the divider,
the buffer at the light and heavy gate voltages and the amplifier at the
matching replica currents, their capacitances by AC, a step of the buffer input
for the class-AB pull-up, a step of the replica current for the kick, and slow
and fast ramps of `sense` for the four paths. It writes the model card
(`model.card` in its run folder), runs the transistors' and the model's load
step, and prints `undershoot_error_pct` with both undershoots and overshoots
and the model's phase margin and unity-gain frequency at 0.1 and 50 mA. Row
`model_undershoot` holds it to 15 % at tt, and a stretch row prints it at every
corner for the datasheet. `make model-records` writes `doc/model_records.rst`,
the model's load steps over the load range and edge times and its rejection
over load, which are too long for CI.

## Benches

Every bench is a plain ngspice deck in `benches/`. The reference enters through
10 kohm and the supply through 0.1 ohm and 1 nH. The load is 200 pF of
cap_mim_m3_1 and a current source with 300 ns edges.

| Bench | What it runs | Figures |
|---|---|---|
| `load_step` | 1 to 30 to 1 mA after start-up, and from 0.1 mA to 30 and 50 mA (`ilow`, `ihigh`) | `vout_v`, `undershoot_mv`, `overshoot_mv` (both extremes from the first edge to the end; nothing is printed unless the output has settled within 3 % over the last microsecond at 30 mA and at 1 mA) |
| `load_step_off` | the same top level with the buffer's path enables at ground, so the paths' worth is printed | `vout_v`, `undershoot_mv`, `overshoot_mv` |
| `load_train` | six 1 to 30 to 1 mA pulses after start-up with `thigh` at 30 mA and `tlow` at 1 mA after each release, then a held step to 30 mA and back | `vout_v`, `undershoot_mv`, `overshoot_mv`, measured as for `load_step` from the first edge |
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
| `paths` | steps and 4.5 V/us ramps on `sense`, one buffer for each side and one with both sides disabled | bounds of the four paths, the `sense` movement at which each reaches a tenth and half of its bound, idle currents, high-pass time constants |
| `pass` | pass device alone | `id_dropout_ma`, `cgate_pf` |
| `model` | the blocks characterised, then the model's and the transistors' load step | `undershoot_error_pct`, both undershoots and overshoots, the model's loop figures |

The Tcl measurements (`scripts/`) have tcltest tests in `tests/`, run by
`make test`.

## Documents

- `doc/datasheet.rst`: the user guide, with the characteristics over corners
  (`doc/characteristics.rst`), the model against the transistors, the curves
  and the model records (`doc/model_records.rst`).
- `doc/design_review.rst`: the review findings with their present results.
- `doc/design_notes.rst`: the design failures met, with cause and fix.
- `doc/layout_ldo_bias.png`, `doc/layout_ldo_ea.png`, `doc/layout_ldo_buffer.png`: the core's layout, drawn by `scripts/layout_png.py`.
- `tests/faults/`: the planted faults, a shorted divider unit (row `divider_ratio`), a pass array entered with three of its nine devices (row `pass_dropout_current`; the model, fitted to it, moves too) and a crossed half of the bias cell's matched pair (LVS).
