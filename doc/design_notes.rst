Design notes
============

These notes keep each failure met while the first cut of the regulator was
designed, with its cause and its fix. Figures are from the schematic with
junction areas and wire loads, run by ``signoff sim signoff/ldo.toml BENCH``
at the corner named.

Bias cell
---------

Plain beta multiplier spread too far
   The first beta multiplier gave 2.2 to 6.6 uA over corners, because the
   res_high_po value and the threshold voltage move it together. A Vgs/R
   branch (R3) now cancels most of the spread, so the output holds 1.78 to
   2.32 uA over every corner and supply (``bias``).

Output moved with the supply
   Drain-induced barrier lowering of the 5 V devices shifted the output by
   37 to 40 % between 2.3 and 5.0 V. The mirror devices are self-cascoded and
   the NMOS side has a cascode (MNC).

Start-up device never turned off
   The first start-up device stayed on at every corner. It is now an
   eight-device pull-up stack that stops once the multiplier conducts
   (``istartup_na`` in ``bias``).

False operating state
   Injecting the start-up current into ``ngate`` allowed a second operating
   point. The start-up now pulls ``pgate`` instead.

The ngate loop oscillated
   The local loop around ``ngate`` rang after start-up. A 3.2 pF MIM (CC)
   compensates it.

Slow settling at ss_cold
   The reference took too long to settle at ss_cold. A pull-down on
   ``pgate`` during start-up brings it within 11.7 us at every corner.

Headroom at ss_cold and 2.3 V
   The cascoded stack ran out of headroom. The devices were resized for
   lower overdrive.

Both outputs selected at once
   An early bench reported the largest current twice because both output
   loads were selected together. The bench now selects one at a time.

Operating points in the wrong state
   ``.op`` found false states of the self-biased loop. Every bias figure is
   now taken from a transient.

Highest current above its bound at ss with low passives
   The Vgs/R compensation left the low-resistance, hot crossing at 2.544 uA
   (``make crossings``, extracted cell), 2 % above the 2.5 uA row, while the
   lowest current, at ff with high passives, had 10 % of margin. R1 went from
   70 to 76 um, which moves every current down by about 2.4 %: 2.438 uA at
   ss_low_passives, 1.598 uA at ff_high_passives and 1.951 uA at tt. On the
   extracted core the worst undershoot moved from 132.1 to 133.3 mV (ff_hot,
   2.3 V), the rejection at 10 kHz from 41.5 to 41.7 dB (ss_cold, 5.0 V) and
   the worst phase margin at ss_cold is 62.9 deg.

Wire loads shorted in the LVS netlist
   The wire loads (CW1 to CW8) were marked ``lvs_ignore=short``. Netlisted with
   xschem's ``lvs_ignore`` set, a shorted instance joins its nets, so each load
   would have tied its net to ``gnd``, and xschem stops with a net short. The
   loads are now ``lvs_ignore=open`` in every leaf: the LVS netlist
   (``build/lvs/CELL.spice``) leaves them out, and the simulation netlist keeps
   them.

Drains of neighbouring mirror devices too close
   With the rings of the ``ngate`` mirror sharing their sides, the
   high-voltage n implant around one drain came within 0.7 um of the next
   (hvntm.2, 14 errors in Magic and 7 in KLayout). The rings now stand 0.6 um
   apart.

Contacts of abutting rings too close
   Where two rings share a side, the contact rows to their metal met closer
   than 0.19 um (mcon.2). The ring metal of the mirror and pfet devices covers
   the middle half of one side only, and the rails join the rings.

Metal on the sides of a resistor ring
   The res_high_po ring is too narrow for contacts on its sides (metal1 width
   and mcon errors inside the generated cell). A ring of li alone would put a
   few kilohm in series with R1, so R1 is turned round: its ``gnd`` end sits on
   the ring at the rail, and ``nres`` reaches its head on metal2.

Pull-up ring partly over the pfet ring
   The pull-up chain first shared its lowest ring with the top of the pfet row,
   but the two contact rows overlapped only in part, which Magic refuses
   between subcells. The chain now has a ring of its own, tied to ``vin``, and
   its well merges with the pfet row's.

Gate stub beside a drain stripe
   The stub from MNB's gate strap started over a contact stripe and came
   0.125 um from it (met1.2). Gate stubs now leave from a finger's centre.

Kick current lost in the extracted cell
   The bias bench read ``istartup_na`` from ``@m.xbias.xms3``, which the
   extracted netlist renumbers. The bench now copies MS3 at the labelled
   ``start`` and ``pgate`` nets and reads the copy's drain current. On the
   schematic it gives the figure of the old probe (5.04e-5 nA at tt, 1.29e-8 nA
   at ss_cold). Under mismatch the copy draws a sample of its own.

Error amplifier and ready latch
-------------------------------

Ready latch set at power-up
   The comparator floated while the bias came up and set the latch before the
   output had moved. The set device is now gated by ``bgood``, which follows
   the bias with a delay of about 3 us (MPBG into CBG), the weak reset no
   longer depends on the bias (MPW1, MPW2 with grounded gates) and CRST lifts
   ``nready`` with the supply so that ``ready`` starts low.

Comparator idle currents grew at 5.0 V
   With L = 1 um and no cascode, drain-induced barrier lowering raised the
   comparator's idle currents and moved its trip level with the supply. Its
   devices are now at L = 2 um with cascodes (MPRC), as are the references.

Unity-gain frequency too low at 30 mA
   At ss_cold the supply rejection at 10 kHz was 38.6 dB (``psrr``), because
   the unity-gain frequency at 30 mA stayed near 0.8 MHz. The adaptive tail
   (MNTA) and folding current (MNFA) now take twice the replica current, with
   their limiters (MNTL, MNFL) doubled too. The rejection is now 42.2 dB at
   ss_cold, and the light-load unity-gain frequency is unchanged.

Output offset under mismatch
   With 20 fixed-seed samples at tt the output reached 1.877 V
   (``regulation``, sample 11) and its sigma was 22 mV. The current sources
   of the folded cascode, not the pair, set most of the offset, because the
   amplifier runs at only about 12 uS. The pair, the folding sources and the
   output mirror now have four times the area at the same W/L, which brought
   the highest sample to 1.853 V and the sigma to 16 mV. The hot corners still
   missed (1.870 V at ss_hot), until the buffer's share was cut (see the
   buffer's input mirror below).

Adaptive mirrors in triode
   The amplifier bench showed gm at 30 mA near half its design value (48 uS at
   tt, 36 uS at ff_hot and 2.3 V). The limiter gates sat on ``nb``, so ``tax``
   and ``fax`` rested near 0.09 V and the adaptive mirrors ran in triode. The
   limiter now takes its gate from ``nl``, a cascoded 1.6 V diode (MNLD), the
   tail copies the capped folding current (MPTA into MNTD, 0.75 of each folding
   source) and the fold mirrors have equal L and a lower saturation voltage.
   gm at 30 mA is now 54 to 83 uS.

Adaptive current raised the offset with the load
   A first version of the new limiter gave 79 to 146 uS at 30 mA but made the
   loop gain negative at 10 Hz at 50 mA. The systematic output current grew
   with ``iadapt``, which closes a positive loop through ``pg``, the replica
   and the adaptive bias. Wider output mirror devices (MN3, MN4, W = 48 um)
   and 0.42 V across RCAS for the folding sources brought the slope back.

gm at 30 mA against phase margin
   The weak-inversion pair's gm is 1.5 to 1.7 times larger cold than hot, so
   every version that reached 66 uS at the hot corners left only 22 to 44 deg
   of phase margin at ss_cold and ff_cold, 50 mA and 5.0 V. Source
   degeneration (RS1, RS2, about 5 kohm) narrowed the spread to about 1.4, but
   the hot corners stay at 54 to 61 uS. Supply rejection at 10 kHz is still
   met (42.1 dB at ss_cold), so the row stayed in ``signoff/pending`` until
   the PTAT share below.

PTAT share in the adaptive tail
   At ss_hot, 2.3 V and 30 mA each half of the pair carried 9.6 uA with a gm
   of 115 uS and a body gm of 42 uS, and RS1 and RS2 read 6.5 kohm, so the
   degeneration held the amplifier near 56 uS whatever the tail current.
   More tail current alone gave little (21 % more current, 7 % more gm), and
   less degeneration alone raised the cold corners as much as the hot ones.
   MNTA is now three times MNTD with RTD (about 1 kohm) in its source. This
   Widlar copy loses more of its ratio cold than hot, so the tail rises with
   temperature (26 uA at ss_hot against 20 uA at ss_cold, 30 mA), and RS1
   and RS2 are about 4 kohm. MNT went from 4 to 3.5 um to hold the light-load
   tail near 1.07 uA, after the loop at ss_cold and 5.0 V lost its
   operating point at 0.1 and 1 mA with the larger light-load tail. Each drawn segment of RTD and RS
   adds its own end resistance, which cost 5 % of the hot gm until the sizes
   counted it. The three attempts are in ``doc/attempts``.

   ============================ ======== ======== ========= ========= ==========
   Attempt                      ss_hot   ff_hot   PM        PM        psrr 10k
                                2.3 V    2.3 V    ss_cold   ff_cold   ss_cold
   ============================ ======== ======== ========= ========= ==========
   before                       55.1     62.8     met       57.6      41.5
   1, MNTA 3x over RTD          64.5     77.1     no op     54.2      42.6
   2, as 1, MNT 3.5 um          68.7     82.0     58.3      52.2      43.1
   3, MNTA 2x, RS 3.6 kohm      68.5     79.9     57.1      51.1      43.3
   ============================ ======== ======== ========= ========= ==========

   gm at 30 mA is in uS, the phase margin (PM) in deg at its worst load and
   supply, the rejection in dB. Attempt 2 is the present design. Its worst
   phase margin over every corner is 49.8 deg at ff_hot, 10 mA and 5.0 V,
   where the tripled share lifts gm most, and the ground current at tt is
   69.3 uA.

Ready threshold moved with temperature
   The threshold came from the 14 to 4 width ratio of MNR1 and MNR2 in weak
   inversion, so it ran from 0.926 vref at ss_hot to 0.963 vref at ff_cold.
   The pair is now equal (8/2) and RRDY (about 180 kohm) in the source of MNR2
   sets the trip. A fast ``fb`` ramp then set the latch early at cold and
   2.3 V, because RRDY starved MNR2 while ``cmp`` rose. CRDY (200 fF) on
   ``cmp`` cures that. The threshold is 0.941 to 0.962 vref at every corner
   and both supplies.

Enables led ready
   The first window gate took ``nready`` directly, and at 5.0 V the enables
   rose a few per cent of the supply ahead of ``ready`` on the same edge
   (``ea``, 13 % at ss_hot and ff_hot). MPRI and MNRI now give a local inverse
   of ``ready``, so the enables follow it.

Ready threshold read 0.725 at ss_cold
   With the window comparators in place, the leaf bench read the ``ready``
   threshold as 0.725 ``vref`` at ss_cold and 2.3 V. The 100 ns maximum step let
   the latch flip on the 0.2 V/us feedback step, and a 20 ns step gave 0.959.
   The bench now steps at most 50 ns.

Window edges read late on a slow sweep
   Near its trip the comparator output integrates a few nA, so a 1 mV/us sweep
   reads each edge 2 to 3 mV late in the direction of the sweep. The bench
   judges both edges against the rows.

Loop operating point with the window comparator
   Gmin and source stepping failed at ss_cold and ff_cold, 5.0 V, and the
   transient fallback landed at 0.62 to 1.59 V with the overshoot side
   disabled, because the feedback sat below the window.
   ``loop`` and ``psrr`` now set the comparator nodes, allow Newton 1000
   iterations from the node sets and stop when an enable is clear.

Brownout at 5.0 V
   A dip of the supply to 2.0 V at 50 mA and a return at 0.5 V/us left the
   output below 1.746 V for 6.5 to 7.7 us at every corner at 5.0 V with the
   enables equal to ``ready`` (``brownout``, 7.7 us at ss_hot), and 6.5 to
   7.5 us with the window comparator. With every overshoot path held off the
   output still sits about 70 mV low for the 6 us of the return, because the
   gate of the pull-up MPO lags the rising supply through its RC bias and MPO
   pushes 17.7 uA into ``pg`` against 5.1 uA at rest (ff_hot). A ten times
   faster RC leaves the output 60 mV high instead. The fix belongs to the
   buffer (note "Pull-up gate lagged a supply return"). At 2.3 V the output holds
   1.77 V or more at 2.0 V and recovers within 0.6 us with or without the
   window comparator. With the dip taken to 1.8 V (output at 1.58 V, ss_hot,
   2.3 V) the sink held the output below 1.746 V for 2.76 us after the return
   with the enables equal to ``ready`` and 2.42 us with the window comparator,
   the rest being the loop's own undershoot after the return.

Start-up overshoot with the window comparator
   The overshoot side now waits until the feedback has stayed above 0.98
   ``vref`` for the comparator's response, so the start-up overshoot at ff_hot,
   0.1 mA and 5.0 V rose from 61.7 to 80.5 mV (``startup``), within the 180 mV
   row.

Offset spread of the folding sources
   With 30 fixed-seed samples the input offset sigma was 3.8 mV at 0.1 mA and
   6.4 to 6.8 mV at 30 and 50 mA (``ea``, tt). Four times the area on one group
   at a time showed that MPF1 and MPF2 set about 3.5 mV at light load, and
   MPFA1, MPFA2 and the output mirror most of the rest at 30 and 50 mA; the
   pair set under 1 mV. MPF1 and MPF2 now have four times the area. The
   adaptive folding family (MPFA, MPFA1, MPFA2, MPTA) is twice as wide with
   source resistors of 0.2 V at 50 mA, RCAS takes 0.63 V and MC1 and MC2 are
   wider, so MPFA1 keeps 64 mV over its saturation voltage at ss_cold, 2.3 V
   and 50 mA. The largest offset over load now has a sigma of 4.4 mV at tt and
   4.9 mV at ss_hot, against 7.4 mV at tt and 7.0 mV at 50 mA at ss_hot, and
   the output sigma at ss_hot fell from 13.8 to 10.6 mV (``regulation``). The
   light-load output is still the widest (10.6 mV against 5.5 to 7.3 mV at 10
   and 50 mA) and sits about 20 mV high at 5.0 V. The amplifier's own
   light-load offset sigma is 2.2 mV at the input, so most of that comes from
   outside it, where a current error at ``in`` meets only 8 uS of amplifier gm.

Degenerated output mirror turned the loop gain negative
   8 kohm under MN3 and MN4 lifted ``m1`` 0.4 V above ``out`` at 50 mA, so the
   systematic output current grew with ``iadapt``, and ``loop`` failed at
   50 mA at four corners, at tt and 2.3 V with a negative loop gain at 10 Hz.
   RM3 and RM4 are now 2.7 kohm. The phase margin is 62.8 deg at worst
   (ff_cold, 50 mA, 5.0 V), against 67.4 deg before the window comparator and
   the degeneration.

Regulation judged a slow start
   One of 30 samples at ss_cold started in 38.7 us at 5.0 V, so ``ready`` was
   still clear when the judged window of ``regulation`` opened at 37 us. The
   first ramp now starts at 60 us, after the 50 us start-up limit. The start at
   5.0 V is slow (25.4 us at ss_cold and 0.1 mA) for the reason of the brownout
   above: during the ramp MPO pushes 10 to 17 uA into ``pg`` while the buffer,
   driven by the amplifier's 1 uA tail, pulls only 3 to 6 uA.

Buffer and transient paths
--------------------------

Adaptive bias latched up during start-up
   With the pass device saturated during start-up, the replica current raised
   the buffer bias, which pulled ``pg`` lower and raised the replica current
   further. The buffer now has a fixed bias of its own, and each adaptive
   current has a limiter.

Cascode bias deadlock
   ``vcp`` was derived from ``nbb`` and ``nbb`` depended on ``vcp``, so both
   could rest at zero. ``vcp`` is now derived from ``vcn``.

Ready edge kicked the cascode bias
   The rising ``ready`` coupled into ``vcn`` and disturbed the output. MIM
   decoupling (CDVN, CDVP, CDNB, CDPB) holds the bias nodes.

Start-up pull-down overshot
   An early pull-down on ``pg`` during start-up drove the output to 3.2 V.
   It was removed.

PMOS-referenced undershoot detector tripped on the supply ramp
   A detector referred to ``vin`` lagged the ramp by the time constant times
   the slope, about 0.5 V, and fed the output. The detectors are referred to
   ground.

High-pass held the start-up offset for milliseconds
   A pseudo-resistor as the high-pass resistance left the coupling nodes
   offset long after start-up. Each detector uses 1 Mohm of res_high_po.

Rail-to-rail paths limit-cycled
   With comparators that switched each path fully on or off, the feed and sink
   paths triggered each other and the output swung between 1 and 2.8 V at
   about 20 MHz at 5.0 V, also with lower trip levels. The paths are now
   proportional current-mode paths whose current is bounded and tapers to zero
   as the output recovers.

Detectors slow at the hot corners
   At ss_hot the undershoot was 249 mV and the overshoot 221 mV
   (``load_step``, 2.3 V). The comparator's trip level is the idle ratio times
   n kT/q, 2 to 1 then, so it doubled from cold to hot, and its 3 uA threshold
   slewed ``y0`` slowly. The ratio is now 4 to 3 and the currents are four
   times larger (12 uA threshold on the undershoot side, 16 uA on the
   overshoot side). The worst load step is now 179 mV (ff_hot, 2.3 V) and the
   idle current rose by 16 uA.

Offset from the buffer's input mirror
   With fixed-seed mismatch, the buffer set most of the output offset
   (15.6 mV of 16.3 mV sigma at tt), because a current error at ``in`` is an
   input offset of the 10 uS amplifier. The input diode MNI ran in weak
   inversion on 4 um2. MNI and MNO now have four times the area at a quarter
   of the W/L, which leaves a buffer share of 9.4 mV. MNO then lost its Vds,
   so the cascode bias diodes MNCB and MNCP moved to L = 8 um and K rose from
   1.64 to 1.87. Longer devices (L = 8 um) halved the offset again but the
   pull-up could no longer lift ``pg`` on the start-up ramp (316 mV overshoot
   at ff_hot), and a wider pull-up (32/4) cost phase margin (48 deg) and
   supply rejection (39.4 dB), so neither was kept.

Pull-up with the input collapsed
   The sustained pull-up on ``pg`` is only MPO's quiescent current (2.5 to
   7.4 uA), far from the 40 uA budget. A pull-up switched on by a starved
   input lifted ``pg`` but, biased from ``nbb`` which is still dead while the
   bias cell settles, it had to be gated from the starved node itself and
   then dipped the output to 1.43 V. It was not kept. The start-up rows are
   met at every corner (61.6 mV of overshoot at worst, ff_hot), so the budget
   row stays in ``signoff/pending``.

Pull-up gate lagged a supply return
   On the brownout return at 0.5 V/us (``brownout``, ss_hot, 5.0 V) the
   output sat about 70 mV low for the 6 us of the ramp and recovered 7.08 us
   after the return (schematic). ``pgate`` followed the supply through
   500 kohm and the 1 pF of CC, about 0.5 us, so it lagged by about 0.25 V
   and MPO pushed three times its rest current into ``pg``. RPG1 and RPG2
   are now 75 um each (about 140 kohm), which takes the recovery to 0.77 us
   on the schematic. With only that change the output overshot by 669 mV at
   ff_hot and 866 mV at ss_hot on the 10 us start-up ramp at 0.1 mA and
   5.0 V (``startup``, schematic), because MPO at its rest current no
   longer lifted ``pg`` with the supply. A pull-up from the supply slope
   covers this: CSR (1 pF) feeds the sense diode MNSR, and MNSRM sinks twice
   its current from ``pud``, so MPPU lifts ``pg`` by about 7 uA at
   0.5 V/us and rests inside the MPUS dead zone. The start-up overshoot is
   100.1 mV at worst (ff_hot) and the brownout recovery 0.30 to 0.71 us at
   every corner on the schematic, 0.83 us at ss_hot and 5.0 V on the
   extracted core. The class-AB peak of ``buffer`` at ff_cold fell from 113
   to 66 uA with the shorter time constant, and the worst overshoot of the
   load step fell from 120.2 to 110.2 mV on the schematic (attempt record
   ``doc/attempts/brownout_1_short_pgate_bias.rst``). In the CI run on
   commit 3647e83 the extracted core recovers within 1 us at nine of the
   ten points but takes 5.03 us at ss_cold and 5.0 V, a corner the schematic
   met, so the row stays in ``signoff/pending``. The cause at that corner
   has not been looked into.

Paths acted only after 90 to 130 mV
   On a 4.5 V/us ramp of ``sense`` at ss_hot (``paths``, first cut) the feed
   reached a tenth of its bound after 184 mV and the sink after 228 mV. The
   comparator nodes ``y0`` and ``a0`` rested at a rail, so a few microamperes
   of comparator excess had to slew them by 0.7 V through the gates of
   mirrors with ratios of 400 before any path conducted. The nodes are now
   clamped just below conduction by source followers (MNCL, MPCL) whose gates
   come from replica stacks (MNCR with MNYR, MPCR with MPAR), the mirrors
   that hang on them are short (L = 0.5 um) and the ratio to the output
   devices is 200 in two steps of 8 and 25. Three attempts are recorded in
   the table below. The load step improved far more than the ramp figures:
   179 mV of undershoot at ss_hot and 2.3 V became 115 mV on the schematic
   (131.2 mV on the extracted core in the CI run on commit 60f5d3e).

   ========================================= ============ ============ ============ ============
   ``paths`` at ss_hot, mV of ``sense``       feed tenth   feed half    sink tenth   sink half
   ========================================= ============ ============ ============ ============
   first cut                                  184          197          228          251
   clamp on ``y0``, mirrors at L = 1 um       118          142          228          252
   mirrors at L = 0.5 um, 1 : 12.5 feed       89           118          229          252
   clamp on ``a0``, pg paths behind dead      94           112          146          182
   zones, wider clamp margin
   larger coupling, smaller detector gates,   91           99           111          139
   weaker ``y0`` diode (present)
   ========================================= ============ ============ ============ ============

   The ramp rows (40 and 60 mV) stay in ``signoff/pending``. What remains is
   the exponential swing of the clamped node: its idle sets the output idle
   through the ratio of 200, and the 1 uA idle rows leave about 0.3 V of
   swing at 125 C.

A clamped pull-down pulled the regulator off its set point
   With the pg pull-down mirrored straight from the clamped ``y0``, its idle
   current (0.13 uA at ss_hot, several microamperes at 5.0 V) had to be
   balanced by the amplifier, which moved the output by 40 mV, and at ff_hot
   and 5.0 V the output ran up to 2.4 V at 30 mA (``load_step``). Any idle
   current on ``pg`` counts against the amplifier's few microamperes. The
   pull-down and pull-up now take their drive from the feed and sink gates
   through a dead zone (MNPDS, 2 uA, and MPUS, 0.25 uA), so they rest at
   zero gate voltage, and their idle is below 10 pA.

Feed idle grew with the supply
   The feed idled at 0.9 uA at tt and 2.3 V but at 8 uA at 5.0 V and 20 uA at
   ff_hot and 5.0 V (``paths``). Drain-induced barrier lowering of the feed
   device (L = 0.5 um, 3.2 V across it) and of the clamp device sets this.
   Cascodes on the feed mirror (MNFYC) and the pull-down mirror (MPPYC) took
   out part of it. The feed idle flows into the load, so it costs no ground
   current.

False loop operating point with both output paths on
   At ff_cold, 1 mA and 5.0 V the operating point of ``loop`` landed at
   0.35 V with the feed and the sink both conducting, while the same corner
   regulates in ``load_step``. The ``y0`` clamp sat close to conduction at
   5.0 V. Widening its margin (MNCR from 80 to 200 um) removed the false
   state, and the node sets of ``loop`` and ``psrr`` now start ``y0``,
   ``fd``, ``a0`` and ``sd`` at their clamped levels. The undershoot at
   ss_hot moved from 114 to 115 mV.

Feed transconductance below its row
   The first cut's feed reached 0.155 S (``paths`` row
   ``feed_transconductance``) through a mirror ratio of 400 and a 4.8 mA
   bound. With the clamped node the ratio was 200 and the slope 0.023 S at
   ss_hot on the schematic (0.027 S on the extracted buffer in CI). Once the
   clamp lets go, the feed is the ratio times the comparator excess, and its
   slope is the ratio times the gm of MNU1, which falls as MNU1 turns off.
   The ratio from ``y0`` to the feed gate (MNFY) sets the feed idle, while
   the diode MNYD only sets how much excess a given ``y0`` takes. MNYD is now
   at a fifth of its W/L (L = 2.5 um) and the clamp reference MNYR keeps the
   old size, so ``y0`` rests where it did, the feed idle is unchanged and the
   feed is 1000 times the excess. The slope is 0.187 S at ss_hot on the
   schematic and 0.170 S on the extracted buffer (``paths``, 2.3 V). The
   feed bound rose from 1.25 to 2.0 mA at ss_hot and 2.3 V because ``fd`` is
   pulled lower, and it reaches 5.7 mA at 5.0 V (schematic). The pg
   pull-down mirrors ``fd`` and rose with it, to 211 uA at ss_hot and 2.3 V
   and 426 uA at 5.0 V (schematic). Ten fixed-seed mismatch samples of the
   extracted core at ss_hot and 5.0 V settle without ringing.

Detector gates divided the coupling
   The undershoot detector followed ``sense`` to 0.751 of a DC-coupled one
   300 ns into the 200 mV ramp (``paths`` row ``detector_ramp_ratio``, ss_cold,
   schematic; 0.730 on the extracted buffer in CI). The 1.5 pF of CDU divided
   with about 0.5 pF on ``gu``. MNU1 (64/2) gave 0.31 pF of it and more
   through its gate-drain capacitance, because its drain sat at 0.18 V at the
   edge of saturation, and the wiring added about 100 fF to nets other than
   ``sense``. MNU1 and MNO1 are now at L = 1 um and a quarter of the gate
   area, with their reference diodes MNUB and MNOB at the same length and
   ratio, and their cascodes MNU1C and MNO1C are 24 um wide to hold them in
   saturation. CDU and CDO are 3.2 pF (40 um) with ``gu`` and ``go`` on the
   top plates, so the bottom plates' substrate capacitance loads ``sense``.
   The extracted ``gu`` carries 228 fF, of which 143 fF couples to ``sense``
   and 19 fF goes to ground. The ratio is 0.936 at ss_cold on the schematic
   and 0.920 on the extracted buffer, the high-pass time constant rose from
   2.5 to 4.4 us at ss_cold on the schematic, and the buffer grew from 46379
   to 49688 um2. The overshoot side moved with it (0.716 to 0.927 at ss_cold
   on the schematic, 0.910 extracted), and the worst load step on the
   extracted core is 112.2 mV of undershoot (ss_hot, 2.3 V) and 109.4 mV of
   overshoot (ff_hot, 5.0 V).

Loop operating point lost at ff_cold with the weaker y0 diode
   With MNYD at L = 2.5 um, ``loop`` on the schematic found no regulating
   operating point at ff_cold, 0.1 mA and 5.0 V. The operating point search
   fell back to its transient and settled at 0.92 V, with the feedback at
   0.61 V and ``over_enable`` low. Both the present buffer and the earlier
   one hold that state when the search starts next to it, so the state is
   not new, and which one the search reaches from the bench's node sets
   changes with small edits of the deck. The extracted core finds the
   regulating point there (76.5 deg), the other 39 points of the schematic
   give 54.3 deg or more, and ``startup`` at ff_cold reaches regulation in
   17.2 us at 0.1 mA and 5.0 V (schematic). The node sets of ``loop`` were
   left as they are.

Short detector devices idled the feed
   With MNU1 and MNUB at L = 0.5 um, the feed idled at 208 uA at ss_cold
   (``paths`` deck on the schematic). The mirror from the reference diode,
   at about 1 V of drain voltage, to MNU1 at 0.2 V no longer held its ratio
   at that length, and MNU1 fell below its threshold at rest. L = 1 um was
   kept.

Pull-down ramp and light-load undershoot set by y0
   The pg pull-down reached a tenth of its bound after 98.6 mV of ``sense``
   on the 4.5 V/us ramp (``paths``, ss_hot, schematic; 118.8 mV on the
   extracted buffer), and the undershoot from 0.1 to 50 mA was 192.3 mV on
   the schematic and 246.8 mV on the extracted core (``load_step``,
   ss_hot, 2.3 V). A drive of three quarters or the whole of the feed gate
   current, with the dead zone at 0.5 uA in the second case, and a drive
   mirrored straight from ``y0`` moved the ramp figures by 1.5 to 4 mV and
   brought the undershoot on the schematic to 179.7, 160.7 and 193.7 mV.
   Both pull-down drives wait for ``y0``, which at 40 mV of ``sense``
   carries only four times its rest current, and a dead zone small enough
   to act there turns the pull-down on at rest at ff_hot and 5.0 V. On the
   extracted buffer the 30 fF of wiring on ``y0`` costs about 40 mV of
   the light-load undershoot, more than any pull-down below the strength
   that rang at 5.0 V gains back. None was kept (``doc/attempts/pulldown_*.rst``).

Undershoot paths found disabled on a train of steps
   Six 1 to 30 to 1 mA pulses with 0.25 us at each level gave 289.2 mV of
   undershoot at ff_hot and 5.0 V without mismatch (``load_train``, extracted
   core, CI run on commit 1207720). With 0.5 us at 30 mA and 0.7 us at 1 mA
   the nominal circuit gives 90.7 mV there, but three of eight fixed-seed
   mismatch samples gave 259.7 to 306.8 mV (``make train-sweep`` on commit
   61cf8fe, extracted core). After each release ``fb`` stays above 1.02
   ``vref`` for more than a microsecond. In sample 2 the window comparator
   trips on it and pulls ``under_enable`` below half the supply from 0.86 to
   0.92 us until 1.12 to 1.19 us after the release begins, while without
   mismatch it stays above 4.5 V (one run of the deck of commit 61cf8fe with
   the enables also saved, extracted core); a rise in that time finds the
   undershoot paths off. With mismatch the worst sample still gave 151.3 mV
   with 0.9 us at 1 mA, and from 1.1 us every sample gave the same figure as
   at 2 us. The circuit is unchanged: the datasheet requires 0.5 us at 30 mA
   and 1.5 us at 1 mA after each release, which rows ``undershoot_train`` and
   ``overshoot_train`` hold at every corner and rows
   ``undershoot_train_mismatch`` and ``overshoot_train_mismatch`` over the
   mismatch samples. Rows ``undershoot_train_fast`` and
   ``undershoot_train_short`` keep the two shorter trains as failing cases.

Pass device and load
--------------------

Pass device over the model's width range
   One instance of 4.5 mm fell outside the model's bins. It is nine instances
   of W = 500 um in 50 fingers.

Load capacitance ten times too small
   The kit's cap_mim_m3_1 ignores MF, so the first bench load was 20 pF. It is
   now ten copies through ``m``.

Buffer layout
-------------

Rail vias shorted the channel tracks
   The first extraction found gnd shorted to ``pg`` and ``out``. Each row's
   rail reaches 1.1 um into the channel beside it, and the via stack that
   joins the rail to its spine covered the whole rail, so its metal2 landing
   met the wide ``out`` and ``pg`` tracks that pass the spine there. The vias
   now sit on the 0.4 um of rail inside the row.

Rail vias written without a cut
   A via2 array 0.26 um tall is below the 0.28 um via2 size. Magic flagged it
   and wrote no cut to the GDS, so every rail floated and LVS found the
   substrate and the wells unconnected. The array is 0.28 um tall.

Wide pins too close at the shortest contact pitch
   A 0.6 um ``pg`` pin beside a 0.4 um pin of the other diffusion of an
   L = 0.5 um device left 0.29 um of metal3 spacing. ``pg`` pins are 0.4 um;
   only ``out``, whose neighbours are rail contacts on metal1, keeps 0.8 um
   pins.

Pins of one net met on a shared track
   When one track serves pins from both rows of a channel, an upward and a
   downward pin of the same net landed 0.63 um apart, which is a metal3
   spacing error although both are one net. Such ends are now joined on
   metal3.

Narrow fingers moved the model bins
   The first drawing split the wide devices into fingers of 4 to 8 um and
   drew MPAB and MPIN as one array of 2.5 um fingers. The models are binned by
   finger width, so the schematic with those finger counts was another
   circuit: the output at tt moved from 1.804 to 1.828 V (``load_step``,
   schematic), and ``g1`` turned negative (-0.17 uS at tt on the extracted
   cell). With only MPAB and MPIN left at 2.5 um, ``loop`` at ss_cold and
   50 mA still found the loop gain negative at 10 Hz (phase -178 deg at
   2.3 V), where the one-finger schematic had 75.6 and 71.0 deg of phase
   margin at 2.3 and 5.0 V. Devices
   of 20 um or more now keep fingers of at least 20 um, in the bin of the one
   wide device, and MPAB and MPIN have 5 um fingers, MPAB in two halves on
   either side of MPIN. The schematic with these finger counts gives 75.4 and
   70.8 deg there. The input mirror keeps its 4 um interdigitated fingers,
   which left that figure at 75.7 and 71.1 deg.

Drawing behind the schematic
   After the pg pull-down (MNPD) and pull-up (MPPU) lost their cascodes and
   grew to W = 16 um, and the clamp reference MNCR grew to W = 200 um, LVS
   found one nfet and one pfet too many and two extra nets. The table now
   draws MNPD and MPPU as single 16 um fingers straight on ``pg`` (two 8 um
   fingers would fall in another model bin) and MNCR as ten 20 um fingers.

Detector nodes loaded by their spines
   Every net on more than one channel ran to a spine at the right edge, so
   the detector nodes carried as much wiring as device capacitance, and the
   undershoot at tt rose from 76 mV on the schematic to 104 mV extracted. At
   5.0 V and 30 mA the extracted regulator did not settle (1.68 to 2.15 V in
   the last microsecond before the fall edge), while the schematic did. The
   devices of ``y0``, ``fd``, ``a0``, ``sd``, ``pdd`` and ``pud`` now stand
   together in the right half of the first three rows, every row is flush
   with the spines, and a net listed in ``local`` joins its channel tracks by
   one metal3 jumper across the rows between them instead of a spine. The
   table below gives the wiring capacitance of ``build/extracted/ldo_buffer.spice``,
   summed over every capacitor on the net. The ringing at 5.0 V is gone and
   the undershoot at tt is 87 mV.

   ============== ======== ======== ======== ======== ======== ======== ========
   fF             ``gu``   ``go``   ``y0``   ``fd``   ``a0``   ``sd``   ``in``
   ============== ======== ======== ======== ======== ======== ======== ========
   on spines      196      217      56       49       74       67       116
   with jumpers   179      183      24       26       27       34       100
   ============== ======== ======== ======== ======== ======== ======== ========

   ``gu`` and ``go`` stay on spines, because they reach their coupling
   capacitors and the 1 Mohm chains in the top row. About 70 fF of each is
   coupling to ``sense`` at the capacitor, which only adds to the coupling.

Overshoot margin against limit cycles at 5.0 V
   On the extracted buffer the overshoot at ff_hot and 5.0 V is 153.2 mV
   (``load_step``), above the 150 mV the project holds before the whole
   core is extracted, while the schematic gives 133 mV. Three attempts to
   act earlier on the overshoot side were run on the extracted cell. A
   clamp reference of half the width (MPCR at W = 24 um, which brings ``a0``
   20 mV closer to conduction) gave 150.6 mV. The same with the pull-up
   driven by the whole sink gate current (MNUY at W = 4 um) gave 110 mV on
   the schematic, but the extracted regulator limit-cycled at ss_hot, 5.0 V
   and 30 mA (1.38 to 1.97 V). MNUY at W = 3 um gave 149.0 mV at ff_hot and
   limit-cycled at tt, 5.0 V and 30 mA (1.47 to 2.00 V). The feed and sink
   then trigger each other through the detectors, as the first cut's
   switched paths did. None was kept, the row stays in ``signoff/pending``,
   and the present paths sit close to that stability bound at 5.0 V with
   parasitics.

Paths rang under mismatch at 5.0 V
   With ten fixed-seed mismatch samples of the extracted core at ss_hot and
   5.0 V (``signoff sim signoff/ldo.toml load_step --corner ss_hot --at
   vdd=5.0 --samples 10``), one sample rang at about 45 MHz between 1.72 and
   1.98 V for more than a microsecond after the release edge, and its
   overshoot read 215.5 mV. The sink and pull-up pulled the output down past
   the undershoot detector's trip, and the feed and pull-down then lifted it
   past the overshoot detector's, each late by the pg paths' extra stage.
   The pg pull-down and pull-up went back from W = 16 um to W = 8 um (about
   170 and 125 uA at most), which took the worst of the ten samples to
   153.0 mV. The nominal corners moved by a few millivolts. The pull-up
   bound row (160 uA) stays in ``signoff/pending``, since the stronger
   pull-up is what rings.

Amplifier layout
----------------

Resistor widths that no generator draws
   The schematic had res_high_po of W = 0.5 um (RCAS, RRDY, RO, RU) and
   W = 1 um (RS1, RS2), for which the kit has no generator, and LVS reported
   six size mismatches. They now have the drawable widths at the same L/W:
   W = 0.69 um for the first four (L = 441.6, 379.5, 132.48 and 132.48 um)
   and W = 1.41 um for the degeneration pair (L = 22.56 um). Because the
   model narrows a body under 0.69 um, the bodies of the first four are about
   2.7 % lower and RS1 and RS2 about 0.5 % lower. The generator rounds a
   segment to 0.01 um, so every segment length is a multiple of 0.01 um
   (RRDY is ten segments of 37.95 um, not twelve of 31.625 um).

Shared tracks drawn in two pieces
   The first extraction left the comparator tails and source resistors
   (``rtail``, ``otail``, ``utail`` and five more) open. A shared track was
   drawn once for the pins above it and once for the pins below it, each over
   its own pins only, and the two pieces met only where a spine or jumper
   passed. A shared track now spans the pins of both sides. The bias and
   buffer cells are unchanged by this, since each of their shared tracks
   already had overlapping pieces.

Spine order fixed to the buffer's nets
   With the drawing procedures moved to ``layout/draw.tcl``, the amplifier
   script stopped on a missing ``pg`` spine, because the order of the wide
   spines was written for the buffer. Each cell now passes its own wide
   spines to ``plan_spines``.

Comparator and latch nodes slowed by their wiring
   On the extracted cell the leaf bench (``ea`` at tt) misses two rows that
   the schematic meets. The enables rise while ``ready`` is still below 30 %
   of the supply (``enable_early`` up to 0.27, against 0.0006 on the
   schematic), and the window response reaches 1692 ns at 5.0 V (774 ns on
   the schematic, at most 1200 ns). The window comparators and the ready
   latch run at about 0.25 uA, so a few tens of femtofarads on their nodes
   slow their edges by hundreds of nanoseconds. ``ocmp`` and ``ucmp`` carry
   40 and 34 fF of wiring on their spines, ``nready`` and ``ready`` 72 and
   61 fF, of which 20.7 fF couples the two. Two changes were tried and not
   kept. Joining ``ocmp`` and ``ucmp`` by jumpers (19 and 21 fF) brought the
   response at 5.0 V to 1413 ns, but ``loop`` at ss_cold, 0.1 mA and 2.3 V
   then found its operating point at 1.681 V and stopped. Moving the ready
   latch to the right end of its rows as well cut the coupling between
   ``ready`` and ``nready`` to 6.7 fF and met the enables row at 2.3 V, but
   not at 3.3 or 5.0 V, and the response rose to 1528 ns. Both rows stay in
   ``signoff/pending``. The amplifier's own high-impedance nets are short:
   ``out`` carries 15 fF of wiring, ``f1`` 37 fF, ``f2`` 32 fF and ``m1``
   41 fF.

Drawing behind the lower-spread schematic
   After the folding sources, the adaptive folding family and the output
   mirror were resized and degenerated, LVS found 8 resistors in the layout
   against 14 in the schematic, six nets fewer (``sfa``, ``sfa1``, ``sfa2``,
   ``sta``, ``sm3``, ``sm4``) and the sources of MPFA, MPFA1, MPFA2, MPTA, MN3
   and MN4 on the rails. With separate source nets, MPFA1 and MPFA2 can no
   longer share diffusion, and neither can MN3 and MN4. Each is now drawn in
   two halves as ABBA (two 20 um fingers for each half of MPFA1 and MPFA2, one
   24 um finger for each half of MN3 and MN4), and the six source resistors
   stand in the top row, with RFA1 and RFA2 mirrored between RM3 and RM4.
   MPTA (W = 60 um) is drawn as two 30 um fingers, in the same model bin, and
   the schematic has nf = 2 for it. RCAS is twenty segments of 32.43 um, and
   RO and RU are two of 16.56 um.

Ready latch lost to capacitive division during the supply ramp
   With the comparators at 2 uA, the window response at tt met its row on the
   drawn cell (777 to 937 ns), but the enables still rose early
   (``enable_early`` 0.32 to 0.33 at every supply). Probing a copy of the
   bench showed the cause below 1.15 V of supply, where every latch device is
   below threshold and each node follows the ramp by its capacitive division.
   CRST lifted ``nready`` to only 0.56 of the supply against 0.92 on the
   schematic, so ``ready`` sat at 0.3 of the supply, ``rdyn`` lagged, and MPON1
   and MPUN1 drove the enables to a third of the supply. Removing the wiring
   capacitance of ``nready``, ``ready`` or ``rdyn`` alone in the extracted
   netlist cleared it. On the schematic, 40 fF from ``nready`` to gnd together
   with 15 fF on ``rdyn`` did the same, while either alone did not.
   The second and third rows now stand in columns, each comparator's nfets
   under its pfets, with the latch and the enable gates at the right end.
   CRST has a capacitor row of its own, the ``nready`` spine stands last,
   beside ``vin``, and the ``ready`` spine beside ``gnd``. ``ocmp`` and
   ``ucmp`` are joined by jumpers. The wiring of ``build/extracted/ldo_ea.spice``
   in fF, summed over every capacitor on the net, is given below. The
   coupling between ``nready`` and ``ready`` fell from 23.7 to 5.8 fF.

   ============== ======== ======== ========== ========= ========
   fF             ``ocmp`` ``ucmp`` ``nready`` ``ready`` ``rdyn``
   ============== ======== ======== ========== ========= ========
   before         41.5     33.9     78.7       68.8      31.5
   now            12.6     12.3     36.8       37.1      20.8
   ============== ======== ======== ========== ========= ========

   ``ea`` now meets both rows at tt (``enable_early`` 0.002 to 0.015, window
   response 709 to 870 ns) and meets ``enables_wait`` at ss_hot. Two rows stay
   open on the drawn cell. At ff_cold the latch still resolves only at about
   1.04 V of supply, just after the bench starts to judge at 1 V, and
   ``enable_early`` is 0.31 at 2.3 and 5.0 V (0.0001 to 0.0008 on the
   schematic). At ss_hot and 5.0 V the falling window edges take 1221 ns
   (1082 ns on the schematic), mostly the delay of RDO and CDO, whose plate
   carries about 85 fF of wiring on ``oslow`` and ``uslow``.

Enables lifted on the ramp at the cold corners
   The drawn cell still missed ``enables_wait`` at ss_cold and ff_cold at both
   supplies (``enable_early`` 0.31 to 0.32). A copy of the ``ea`` bench on the
   extracted netlist showed two causes. Below threshold each enable sits at
   0.30 to 0.32 of the supply. It is lifted by 6 to 7 fF of wiring to nets
   that rise with the supply (``on1``, ``un1``, ``nready``, ``rdyn``,
   ``ready`` and ``vin``) and by the junctions and channel of MPON2 or MPUN2
   in the ``vin`` well. With that wiring removed from the copy the enables sit
   at 0.18 of the supply, and with MPON2 and MPUN2 removed as well at 0.02.

   The enables fall only once ``rdyn`` turns on MNON1 and MNUN1. On the drawn
   cell this happens at 1.04 to 1.08 V of supply at ff_cold and at 1.17 to
   1.23 V at ss_cold, against 0.85 V on the schematic at ff_cold, and the
   bench judges from 1 V. At 0.8 V of supply ``nready`` is at 0.69 to 0.74 of
   the supply (0.91 on the schematic), ``ready`` at 0.27 to 0.29 (0.001) and
   ``rdyn`` at 0.46 to 0.47 (0.84). At ff_cold the latch resolves at 0.99 V
   with the 13 fF from ``nready`` to gnd removed, and at 0.98 V with the
   wiring of ``ready`` or ``rdyn`` removed. A larger CRST (10 um, about
   200 fF) lifted ``nready`` to 0.90 of the supply, but ``ready`` stayed at
   0.30 and the latch still resolved at 1.05 to 1.09 V at ss_cold, so CRST
   alone does not meet the row there.

   CEO and CEU (7 by 7 um, about 100 fF) now tie the enables to gnd and stand
   beside CRST in the top capacitor row. On the bench copy, ideal capacitors of
   50 fF gave 0.08 at ss_cold and 100 fF gave 0.046. The enables drive only
   the buffer's enable gates, so the slower NOR edge costs the window response
   up to 65 ns. The figures below are from ``signoff sim signoff/ldo.toml ea``
   on the extracted cell, with the worst window response of each run (ff_hot
   before the change from the bench copy). ``enables_wait`` is now met at every
   corner, both supplies and every crossing (``enable_early`` at most 0.041,
   ff_high_passives). ``loop`` at ss_cold converges at every point with
   62.9 deg at worst (50 mA, 5.0 V). ``startup`` at ff_cold takes 16.4 us at
   worst, and ``brownout`` at ss_hot recovers in 0.56 us at 2.3 V and 7.7 us at
   5.0 V, as before.

   ======= ====== ================ ================ ============= =============
   Corner  Supply ``enable_early`` ``enable_early`` Response, ns  Response, ns
                  before           with CEO, CEU    before        with CEO, CEU
   ======= ====== ================ ================ ============= =============
   tt      2.3 V  0.0022           0.0002           748           785
   tt      5.0 V  0.015            0.015            791           808
   ss_cold 2.3 V  0.321            0.043            914           979
   ss_cold 5.0 V  0.320            0.042            902           918
   ss_hot  2.3 V  0.0006           0.0004           984           1045
   ss_hot  5.0 V  0.0008           0.0005           1105          1128
   ff_cold 2.3 V  0.309            0.050            605           640
   ff_cold 5.0 V  0.307            0.050            593           593
   ff_hot  2.3 V  0.0003           0.0003           649           681
   ff_hot  5.0 V  0.0004           0.0003           719           732
   ======= ====== ================ ================ ============= =============

Loop operating point with both comparator outputs on jumpers
   With the columns in place and the over comparator left of the under one,
   jumpers on both ``ocmp`` and ``ucmp`` made ``loop`` at ss_cold and 5.0 V
   fall back to a transient operating point that did not regulate (0.09 V at
   0.1 mA, and an enable clear at 1 mA), as the earlier jumper attempt did.
   Either net alone on a jumper converged. The extracted devices, with their
   junction areas, were the same as with both nets on spines, so only the
   order of the netlist moved Newton's path from the node sets. With the over
   comparator right of the under one, both jumpers converge at every ``loop``
   point at ss_cold. That operating point stays
   fragile, so ``loop`` at ss_cold must be rerun after every change to the
   drawn amplifier.

Output spread wider on the drawn amplifier
   With 30 mismatch samples at ss_hot (``regulation``), the extracted core
   gives an output sigma of 12.6 mV and a high 3-sigma output of 1.861 V,
   against 10.3 mV and 1.8544 V on the schematic, so the 1.854 V row is missed.
   The difference comes from the draw and not from the layout. The extracted
   netlist lists more instances in another order, so the same seeds give
   other numbers. With ``--seed 2`` the extracted core gives 9.2 mV and
   1.849 V and the schematic 9.9 mV and 1.852 V. Both sit at the row because
   of the light-load offset in the next note, and the row stays in
   ``signoff/pending``. After the adaptive tail change in the note "PTAT share
   in the adaptive tail", the CI run on commit c356af3 gives a high 3-sigma
   output of 1.848 V at ss_hot and at ff_hot with a sigma of 9.0 and 8.6 mV,
   so the row is met and left ``signoff/pending``. The attempts below were
   made before that change.

Light-load offset from the buffer's bias mirror
   The highest output of ``regulation`` at ss_hot and ff_hot is the flat at
   0.1 mA and 5.0 V before the first ramp. It is a settled offset, not an
   excursion on the ramp. At ff_hot the output is 1.8224 V there, 1.812 V at
   0.1 mA and 2.3 V and 1.804 V from 10 to 50 mA. At 0.1 mA and 5.0 V MPO
   carries 0.89 of the MPAB current with 0.5 to 0.6 V across it, against
   0.98 for twice MPIN, so the amplifier sinks 112 nA from ``in`` at ss_hot
   and 148 nA at ff_hot. Its gm at 0.1 mA is only 8 to 10 uS, which makes 14
   to 15 mV at the input and 21 to 22 mV at the output, while the same
   current costs 1 to 2 mV at 50 mA. Over the 30 samples at ss_hot the input
   offset at this point has a sigma of 8.6 mV. The current at ``in`` gives 8.3 mV of it
   (64 nA) and the amplifier itself 2.2 mV. Of the current, MPIN against MPAB
   gives about 52 nA, MPO about 31 nA and MNO against MNI about 20 nA.

   The sink also holds the loop. At a fixed input the amplifier's output
   current grows with ``iadapt``, so while the amplifier sources current,
   ``pg``, MPREP, the adaptive bias and MNO close a positive loop, and
   ``loop`` finds the loop gain negative at 10 Hz. The gds of MPO at L = 2 um
   keeps that loop below unity. With 50 nA less sink the present circuit
   fails ``loop`` at ss_cold, 1 mA and 2.3 V. The overshoot at ff_hot and
   5.0 V (149.3 mV against the 150 mV margin row) is read from a 1 mA level
   that this offset lifts by 11.7 mV, so a smaller offset lowers the level
   faster than the peak.

   Three changes were tried and none was kept:

   1. MPAB, MPIN and MPO at four times the area and the same W/L
      (L = 4 um). The longer MPO lost most of its ratio error, so the
      light-load offset nearly vanished. Its gate grew from 30 to 125 fF,
      which divides the 1 pF of CC, so the pull-up peak of ``buffer`` fell
      by 10 to 17 %. g1 at ss_cold fell from 0.59 to 0.38 uS. ``loop`` at
      ss_cold found a negative loop gain at 10 Hz at 0.1 and 50 mA and
      2.3 V, and at 0.1 mA and 5.0 V its operating point did not regulate.
   2. The first change with MPO in two 10 um fingers, in the model bin of
      MPAB, CC at 2.5 pF (35.4 um side) to restore the coupling and RPG1 and
      RPG2 at 108 um to keep the time constant. The overshoot came back, but
      with both devices in one bin the amplifier sourced current at most
      points, and ``loop`` gave no value at 25 of its 40 points.
   3. MPIN as MPIN1 and MPIN2 in series, each two fingers of 5.2/2, which is
      four units of MPAB's finger at the W/L of MPIN. MPO and MPAB were
      unchanged. The stack carries 5 to 8 % less than one device, more at
      125 C, so the units are 4 % wider, which keeps the amplifier sinking
      at ss_cold and halves the offset at 125 C (7.0 against 13.9 mV at the
      input at ss_hot, 0.1 mA and 5.0 V). ``loop`` kept every point, but the
      1 mA level at ff_hot and 5.0 V fell from 1.8117 to 1.8049 V while the
      peak fell by only 4.1 mV, so ``overshoot_margin`` was missed.

   The figures are from ``regulation`` with 30 samples, ``load_step`` at
   ss_hot and 2.3 V and at ff_hot and 5.0 V, and ``loop`` at every corner, all
   on the extracted core. The amplifier was not changed, so the ``ea`` rows
   are as before (gm at 0.1 mA 8.1 uS at ss_hot and 8.7 uS at ff_hot).

   ======= ============ ============ ========== ========== ============ ============ =================
   Change  High 3-sigma High 3-sigma Sigma at   Sigma at   ss_hot 2.3 V ff_hot 5.0 V Phase margin
           at ss_hot, V at ff_hot, V ss_hot, mV ff_hot, mV under, over  under, over
   ======= ============ ============ ========== ========== ============ ============ =================
   present 1.861        1.861        12.6       12.0       131, 130     100, 149     57.6 deg
   1       1.825        1.824        5.9        5.8        132, 137     100, 156     3 of 4 points at
                                                                                     ss_cold no value
   2       1.826        1.825        5.8        6.0        132, 140     99, 137      25 of 40 points
                                                                                     no value
   3       1.840        1.841        9.5        9.5        132, 132     99, 152      57.7 deg
   ======= ============ ============ ========== ========== ============ ============ =================

   The larger CC, which brought the overshoot at ff_hot and 5.0 V to
   137.0 mV in the second change, was not tried with the third.

Vias of one net too close on a shared track
   Once the comparator columns lined up, an upward and a downward ``ocmp``
   pin met on one shared track 0.4 um apart, and their two via2 cuts broke
   the 0.2 um via2 spacing (KLayout via2.2 and Magic). The later pin now lands
   on the earlier pin's via through the metal3 join whenever the two are
   closer than 0.48 um.

Corner crossings
----------------

``make crossings`` runs each leaf's short bench (``bias``, ``ea``, ``buffer``,
``pass``, ``divider``) once at the crossings that the specification's ranges
allow and CI does not run: slow devices with low passives (ss_low_passives:
125 C, 2.3 V), fast devices with high passives (ff_high_passives: -40 C,
5.0 V), slow and cold at 5.0 V (ss_cold_5v0), fast and hot at 2.3 V
(ff_hot_2v3), and ss_cold and ff_hot themselves. The corners are in
``benches/crossings.toml``. The run below was made on commit ad52b7d with the
three core cells extracted. Rows that name other corners are printed there
too, and only those that bind at the crossing are listed.

========================== ================ ======================================
Block, figure              Crossing         Result
========================== ================ ======================================
bias, highest current      ss_low_passives  2.438 uA, met (at most 2.5)
bias, lowest current       ff_high_passives 1.598 uA, met (at least 1.5)
amplifier, light-load gm   ff_high_passives 13.4 uS (budgeted at ff_hot only: 8.7)
amplifier, window edges    every crossing   0.972 to 0.984 and 1.016 to 1.028, met
amplifier, enables wait    ss_cold,         0, missed: an enable rose with 0.29 to
                           ss_cold_5v0,     0.31 of the supply before ``ready``
                           ff_high_passives on the extracted cell
buffer, gain K             every crossing   1.85 to 1.91, met
buffer, g1                 every crossing   0.30 to 0.59 uS (budget at ss_hot)
pass, current at dropout   every crossing   90.9 mA or more, met
divider, ratio             every crossing   0.66667, met
========================== ================ ======================================

The bias figures are from ``signoff sim benches/crossings.toml bias`` on the
extracted cell after R1 was lengthened (below); the other leaf benches take an
ideal 2 uA reference, so their figures stand. The light-load gm at ff_high_passives raises the
light-load unity-gain frequency at that crossing; the loop bench was not run
there.

Benches
-------

Corner sweep of trains ran mismatch samples at tt
   The first corner runs of ``make train-sweep`` passed ``--corner`` with all
   five corners, and ``signoff sim`` then also ran the samples of the rows
   that have them, at tt and each swept point, which the target did not ask
   for. The target now passes ``--samples 0`` to its corner runs,
   and its mismatch runs name ff_hot and ``--samples 8`` themselves.

DC sweeps found false points
   A DC sweep of the whole regulator stepped gmin at nearly every point and
   returned isolated false solutions (-0.81 V at 3.215 V input, ss_cold), so
   dropout read 1458 mV. ``regulation`` and ``dropout`` are now slow transient
   ramps of the supply after a normal start-up.

Line ramp kink read as a regulation error
   The first regulation ramp (0.1 V/us) dipped the light-load output by 22 mV
   at each corner of the ramp. The ramp is now 25 mV/us, which keeps the
   dynamic error near 1 mV.

Loop operating point with the sink on
   Under the sign-off's ngspice settings the operating point of ``loop`` at
   ss_cold, 1 mA and 2.3 V failed gmin and source stepping, and the transient
   fallback stopped before the 1.5 us high-pass had settled. The overshoot
   detector's coupling node was still 50 mV above its bias, so the sink was on
   and the output sat at 0.417 V, a state with current in the 1 Mohm resistor
   that is no DC solution of the circuit. The bench still printed a phase
   margin. ``loop`` and ``psrr`` now
   give node sets that hold the four paths idle, and both stop with an error
   when the operating point is off 1.8 V by more than 0.1 V or ``ready`` is
   clear. ``ground_current`` and ``dropout`` check their output the same way.
   That operating point still needs the transient fallback, which the
   sign-off notes, but it now lands in the regulating state.

Behavioural model
-----------------

The model bench (``signoff sim signoff/ldo.toml model --corner tt``) fits
``model/ldo.va`` to the extracted core and the schematic pass device and
divider, then runs both load steps. The figures below are from that bench at
tt unless another corner is named.

Output stuck at 1.90 V after the release
   The first model let the buffer input and ``pg`` run past the rails, so the
   amplifier's sink pulled ``in`` to several volts below ground during the
   overshoot and the output had not settled 15 us later. The amplifier's sink
   now fades as ``in`` reaches ground, and each side of the buffer and each
   ``pg`` path fades at its rail.

False operating point at 5.6 V
   The channel-length term (1 + lambda Vsd) turned negative with the output
   above the supply, so the operating point found the pass device feeding an
   output at 5.6 V. The term now takes a smoothed positive part of Vsd.

Output 18 mV high at 1 mA
   The pull-up was set from a straight line through the buffer's DC sweep and
   the ``pg`` conductance was written to ground, which added 0.36 uA at rest.
   The pull-up now comes from the input current at which ``pg`` rests in the
   sweep, at the light and the heavy load, and the conductance is taken about
   the resting gate voltage. The model's output before the step is now
   1.8055 V against 1.8046 V.

Path lags fitted to zero
   A single 4.5 V/us ramp of ``sense`` cannot tell a path's trip from its lag,
   and the fit put every lag below 0.1 ns, which hid the ringing of the feed
   path. Each path is now fitted to a 0.45 V/us and a 4.5 V/us ramp together.

Sink held the output during start-up
   With no window comparator in the model, the overshoot detector read the
   start-up ramp as an overshoot and the sink held the output to a 30 mV/us
   rise. The model now carries both window enables (0.98 and 1.02 ``vref``,
   0.8 us lag, the values of the design rather than a fit), and its first
   window scaled by ``vref``, which divided by zero at time zero.

Overshoot 51 % high
   The pull-up was modelled at its quiescent current, but in the transistors
   the input swing, coupled onto the pull-up gate, lifts it from 3.9 to 18 uA
   during the release edge. The class-AB pull-up is now a square law in the
   high-passed input swing, limited at a ratio of its quiescent current, both
   fitted to a 1.5 uA sink step of the input. The overshoot error fell to
   22.6 %, which is printed and not bound.

Undershoot at the edge of the row
   With the paths' lag as one pole the undershoot error was 13.2 %, and adding
   the adaptive bias's transient kick on the amplifier output (8.7 uA, 24 ns,
   fitted to a step of the replica current) took it to 15.0 %. Each path's lag
   is now two equal poles, which delays the onset as the detectors do, and the
   error is 11.4 % (model 78.4 mV against 88.5 mV). The model still misses
   the transistors' second and third feed bursts during the edge, so its
   output settles on a plateau near 1.762 V where the transistors ring
   between 1.741 and 1.786 V.

Model error grew with the temperature-dependent tail
   After the adaptive tail share became temperature-dependent (RTD, note
   "PTAT share in the adaptive tail") and R1 of the bias cell grew, the CI
   run on commit f3ba241 gives an undershoot error of 13.2 % at tt (model
   78.1 mV against 90.0 mV) and 12.3 to 14.0 % at the other corners, still
   within the row. The transistors' overshoot at tt fell from 96.0 to
   66.2 mV while the model's stayed near 119 mV, so the overshoot error is
   80 %, and the model's phase margin at tt is 40.4 and 37.7 degrees at 0.1
   and 50 mA against 77 to 81 and 55 to 62 degrees on the transistors. The
   model takes the amplifier's gm and clamps at 1 and 30 mA and interpolates
   between them linearly in the pass current, and its class-AB coupling is
   fitted at the light load alone; which of the two misses the new tail is
   not yet found. The overshoot and loop figures of the model are printed,
   not bound.

Model paths led the transistors after the detector change
   With the 3.2 pF detectors and the weaker ``y0`` diode the model bench at
   tt gave an undershoot error of 27.7 % (model 50.6 mV against 70.0 mV,
   ``signoff sim signoff/ldo.toml model --corner tt`` on the extracted
   core). The feed now switches on within a few millivolts, at 41 mV on the
   slow ramp of the fit and at 78 mV on the fast one, which is a dead time of
   about 9 ns. Two poles let the fitted current start well before that on the
   fast edge of the load step. Each path's lag is now four equal poles, which
   come closer to a dead time, and the same run gives 3.2 % (67.7 against
   70.0 mV) and an overshoot error of 14.5 %. The fitted ``down`` path is
   still a step at 117 mV with no decay, because the pg pull-down follows the
   feed gate as a switch, and below its trip it has no effect on this step.

Schematic drawings
------------------

Drawings joined only by labels
   Every leaf was a grid of unwired devices joined by net labels. Each is now
   drawn with wires, supply at the top and ground at the bottom, and
   ``tests/same_circuit.test`` holds the netlist of each drawing to the one
   the label grid gave (``tests/cases/netlist_before_*.spice``), instance by
   instance with every parameter, and with the nets mapped one to one. The
   layout LVS of the three drawn cells matched after the redraw as before.
