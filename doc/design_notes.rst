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
   met (42.1 dB at ss_cold), so the row stays in ``signoff/pending``.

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
   buffer, so the row stays in ``signoff/pending``. At 2.3 V the output holds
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

Pass device and load
--------------------

Pass device over the model's width range
   One instance of 4.5 mm fell outside the model's bins. It is nine instances
   of W = 500 um in 50 fingers.

Load capacitance ten times too small
   The kit's cap_mim_m3_1 ignores MF, so the first bench load was 20 pF. It is
   now ten copies through ``m``.

Benches
-------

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
