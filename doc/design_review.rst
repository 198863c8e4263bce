Design review
=============

The plan of the regulator had three reviews before any design work, each hunting
one kind of failure (ordinary operation, limits and mode changes, budgets), and
one more review of the revised buffer, compensation and transient paths. A second
reading of the plan later added three cases (S1 to S3). The table keeps each
finding with its failing case, its severity, the fix and the run that covers it.

Present results are from the schematic with junction areas and wire loads, run by
``.ci/run`` (``make check``, which runs ``signoff run signoff/ldo.toml``) on commit
4dd88d1 in a fresh clone on 2026-12-22. Where a row is listed in ``signoff/pending`` the result says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - R1
     - With a current-mirror buffer the pass-gate pole sat at a quarter of the output pole, leaving about 14 deg before the folding-node pole at 0.1 mA.
     - serious
     - Class-AB current buffer with a high-impedance output on ``pg``; Cm from ``pg`` to ``out``, so the loop is a two-stage Miller amplifier.
     - ``loop``, row ``phase_margin`` at 0.1, 1, 10 and 50 mA, every corner, 2.3 and 5.0 V
     - Met, 67.4 deg at worst (ff_cold, 50 mA, 5.0 V)
   * - R2
     - Detectors without gain gave 15 to 26 uA for a 160 to 200 mV dip.
     - serious
     - AC-coupled current comparators with gain ahead of each output device.
     - ``paths`` rows ``pulldown_20ns``, ``pullup_20ns``, idle rows; ``load_step`` rows ``undershoot``, ``overshoot``
     - Load step met (179 mV at worst). Idle rows met. The 20 ns rows are pending: the paths are bounded and proportional (see S1)
   * - R3
     - A 29 ns reaction time on the 96.7 mA/us edge leaves a deficit of about 760 pC.
     - serious
     - Budget as a transconductance of at least 0.15 S from ``sense`` to the output current.
     - ``paths`` row ``feed_transconductance``; ``load_step`` rows ``undershoot``, ``undershoot_stretch``
     - Feed slope 0.155 S at ss_hot, met. Undershoot met; the 100 mV stretch goal is not (104 to 179 mV)
   * - R4
     - A high-pass just above the edge time loses drive during the ramp.
     - moderate
     - Time constant at least 1.5 us.
     - ``paths`` rows ``undershoot_highpass``, ``overshoot_highpass``, ``detector_ramp_ratio``
     - Time constants met at ss_hot and ss_cold (1.5 us and more); ratio 0.66 against 0.9 is pending, because the coupling capacitor also divides with the detector's own capacitance. At ff_cold and ff_hot the undershoot time constant is 1.21 to 1.35 us (``signoff sim signoff/ldo.toml paths`` at those corners, outside CI, where the plan sets no budget)
   * - R5
     - Weak-inversion gm falls as 1/T while the amplifier's gm rose, so the light-load phase margin fell to 27 to 44 deg at the fast corners.
     - serious
     - Light-load unity-gain frequency held to 0.25 MHz at ff_hot, 5.0 V; no mirror ratio.
     - ``loop`` at 0.1 mA, ff_hot and ff_cold, 5.0 V; ``ea`` row ``ea_gm_light``
     - Met. Phase margin 76.7 deg or more at 0.1 mA (ff_cold, 5.0 V), 79.9 deg at ff_hot, 5.0 V; amplifier gm 8.7 uS at ff_hot
   * - R6
     - A 1/1000 replica gave only 0.45 MHz at 30 mA and 30.5 dB at 10 kHz.
     - serious
     - 1/200 replica raising tail, folding sources and buffer bias together.
     - ``psrr`` row ``psrr_10k``; ``ea`` row ``ea_gm_30ma``; ``loop`` prints ``ugf_hz``
     - Rejection met, 42.1 dB at worst (ss_cold, 3.0 V). Amplifier gm at 30 mA is pending at the hot corners (53.6 uS against 66)
   * - R7
     - Cm into a supply-referenced node coupled the start-up ramp into the output, up to 4.1 V.
     - serious
     - Cm from ``pg`` to ``out``; the buffer lifts ``pg`` on the ramp.
     - ``startup`` row ``startup_overshoot``; ``buffer`` row ``buffer_pullup``
     - Start-up overshoot met, 61.6 mV at worst (ff_hot, 0.1 mA). The 40 uA sustained pull-up budget is pending (7.4 uA)
   * - R8
     - The planned model had no slew limits, so the transistors lag it by 17 to 23 ns.
     - serious
     - Model with current clamps, node capacitances and detector delays.
     - ``model`` bench, row ``model_undershoot``
     - Not built yet, pending
   * - R9
     - Rows with both supplies already run fast and hot at 2.3 V, which the plan had listed as a make target.
     - moderate
     - Budgets include that point; the target keeps only the passives crossings and the leaf extremes.
     - rows ``regulates``, ``undershoot``, ``overshoot``, ``phase_margin``
     - Met at every corner at 2.3 and 5.0 V. The crossings target is not built yet, pending
   * - R10
     - With no response the sag reaches 40 pC at 29 ns and 210 to 225 mV before a 20 ns path acts.
     - serious
     - Feed device on ``out`` with 3 mA within 10 ns, ``pg`` pull-down of 400 uA within 20 ns, release within 5 ns.
     - ``paths`` rows ``feed_10ns``, ``pulldown_20ns``, the release rows; ``load_step`` row ``undershoot``
     - Undershoot met (179 mV at worst, ss_hot, 2.3 V) with bounded proportional paths. The 10 ns, 20 ns and release rows are pending (see S1)
   * - R11
     - An AC-coupled overshoot detector reads the start-up ramp as an overshoot and holds the output back.
     - serious
     - Paths held off with coupling nodes tied until ``ready``, set at 0.95 vref after the bias has settled.
     - ``startup`` rows ``startup``, ``bias_startup``; ``ea`` rows ``ready_threshold``, ``ready_holds``
     - Met. Start-up 15.5 us at worst (ss_cold); ready at 0.941 to 0.962 vref and held
   * - R12
     - At ff_hot a 0.38 MHz light-load unity-gain frequency left 42.8 deg.
     - serious
     - 0.25 MHz at ff_hot, other poles at 10 times the unity-gain frequency, adaptive span of about 6.
     - ``loop`` at 0.1 mA, ff_hot, 5.0 V
     - Met, 79.9 deg at ff_hot, 5.0 V, 0.1 mA, with a unity-gain frequency of 0.26 MHz
   * - R13
     - A class-AB input steering a PMOS and an NMOS mirror needs two gate-source voltages in series at 2.3 V.
     - serious
     - Pull-up gate coupled through CC and biased through res_high_po; one NMOS diode at ``in``.
     - ``buffer`` bench; ``load_step`` at ss_cold, 2.3 V
     - Met, undershoot 116.9 mV (2.3 V) and overshoot 101.0 mV (5.0 V) at ss_cold. The buffer bench at the crossings is not run yet, pending
   * - R14
     - An uncascoded NMOS output at the 30 mA current gives g1 near 1 uS and 37.4 dB.
     - moderate
     - Cascoded NMOS output (MNOC) and g1 budgeted below 0.6 uS.
     - ``buffer`` row ``pg_conductance`` at ss_hot; ``psrr`` row ``psrr_10k``
     - Met, g1 0.385 uS at ss_hot
   * - S1
     - With a 5 ns release the feed and sink paths trigger each other, because 0.15 S into 200 pF with a pure delay is stable only below 2.1 ns.
     - serious
     - Confirmed in simulation: comparators switching each path fully on limit-cycled at about 20 MHz. The paths are now proportional, bounded and taper to zero as the output recovers.
     - ``load_step`` rows ``undershoot``, ``overshoot``, which print nothing unless the output settles
     - Met, the output settles at every corner. The plan's 10 ns, 20 ns and 5 ns release rows are pending, since they conflict with this case
   * - S2
     - The load-step bench could pass with a large rebound or a lasting oscillation.
     - serious
     - ``load_step`` takes both extremes from the first edge to the end and prints nothing unless the output stays within 3 % over the last microsecond at 30 mA and at 1 mA.
     - ``load_step``; the load-step measurement's tests
     - Met at every corner; the tests cover a rebound and records not settled at 30 mA and at 1 mA
   * - S3
     - Start-up to 5.0 V never ran with slow devices, nor to 2.3 V with fast ones.
     - moderate
     - Rows at ss_cold and ss_hot at 5.0 V and at ff_cold and ff_hot at 2.3 V for start-up time, bias settling and overshoot.
     - ``startup`` rows ``startup_slow_5v0``, ``bias_startup_slow_5v0``, ``startup_overshoot_slow_5v0``, ``startup_fast_2v3``, ``bias_startup_fast_2v3``, ``startup_overshoot_fast_2v3``
     - Met. Slowest start-up 25.3 us (ss_cold, 5.0 V, 0.1 mA), slowest bias 10.5 us (ff_hot, 2.3 V), overshoot 34.9 mV at worst (ff_hot, 2.3 V)
