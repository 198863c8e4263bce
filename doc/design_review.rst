Design review
=============

The plan of the regulator had three reviews before any design work, each hunting
one kind of failure (ordinary operation, limits and mode changes, budgets), and
one more review of the revised buffer, compensation and transient paths. A second
reading of the plan later added three cases (S1 to S3). The table keeps each
finding with its failing case, its severity, the fix and the run that covers it.

The later review of the first transistor-level cut added R15 to R23, and
later runs of the load-step benches added R24 and R25. Present
results come from one run of ``.ci/run`` (``make check``, which runs ``signoff
run`` on ``signoff/core.toml`` and ``signoff/ldo.toml``) on commit 1207720 in a
fresh clone with an empty HOME on 2026-12-23. In that run the three core cells
(``ldo_bias``, ``ldo_ea``, ``ldo_buffer``) are drawn and extracted, and the pass
device and the divider are schematics with wire loads. Where a row is listed in
``signoff/pending`` the result says so. Figures of ``paths`` at corners outside
its rows, and of mismatch runs of ``load_step``, come from ``signoff sim`` runs
named in ``doc/design_notes.rst``.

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
     - Met on the extracted core, 61.4 deg at worst (ff_cold, 50 mA, 5.0 V)
   * - R2
     - Detectors without gain gave 15 to 26 uA for a 160 to 200 mV dip.
     - serious
     - AC-coupled current comparators with gain ahead of each output device.
     - ``paths`` rows ``pulldown_20ns``, ``pullup_20ns``, idle rows; ``load_step`` rows ``undershoot``, ``overshoot``
     - Load step met (122.5 mV undershoot at worst). The first plan's 10 ns and 20 ns rows are retired; the idle rows are met (0.42 uA feed at ss_hot). The pull-down bound is met and the pull-up bound is pending, see R20
   * - R3
     - A 29 ns reaction time on the 96.7 mA/us edge leaves a deficit of about 760 pC.
     - serious
     - Budget as a transconductance of at least 0.15 S from ``sense`` to the output current.
     - ``paths`` row ``feed_transconductance``; ``load_step`` rows ``undershoot``, ``undershoot_stretch``
     - Undershoot met (122.5 mV at worst, ss_hot, 2.3 V). The feed slope is met, 0.231 S at ss_hot against 0.15, with the y0 diode at L = 2.5 um (``doc/attempts/detector_1_coupling_weak_diode.rst``). The 100 mV stretch goal is missed
   * - R4
     - A high-pass just above the edge time loses drive during the ramp.
     - moderate
     - Time constant at least 1.5 us.
     - ``paths`` rows ``undershoot_highpass``, ``overshoot_highpass``, ``detector_ramp_ratio``
     - Met. Time constants 4.4 us and more, ratio 0.923 at ss_cold with 3.2 pF coupling and smaller detector gates
   * - R5
     - Weak-inversion gm falls as 1/T while the amplifier's gm rose, so the light-load phase margin fell to 27 to 44 deg at the fast corners.
     - serious
     - Light-load unity-gain frequency held to 0.25 MHz at ff_hot, 5.0 V; no mirror ratio.
     - ``loop`` at 0.1 mA, ff_hot and ff_cold, 5.0 V; ``ea`` row ``ea_gm_light``
     - Met. Amplifier gm 8.9 uS at ff_hot; phase margin at 0.1 mA met at every corner
   * - R6
     - A 1/1000 replica gave only 0.45 MHz at 30 mA and 30.5 dB at 10 kHz.
     - serious
     - 1/200 replica raising tail, folding sources and buffer bias together.
     - ``psrr`` row ``psrr_10k``; ``ea`` row ``ea_gm_30ma``; ``loop`` prints ``ugf_hz``
     - Rejection met, 43.7 dB at worst (ss_hot, 3.0 V). Amplifier gm at 30 mA met, 68.7 uS at worst (ss_hot, 2.3 V), with the adaptive tail share that rises with temperature
   * - R7
     - Cm into a supply-referenced node coupled the start-up ramp into the output, up to 4.1 V.
     - serious
     - Cm from ``pg`` to ``out``; the buffer lifts ``pg`` on the ramp.
     - ``startup`` row ``startup_overshoot``; ``buffer`` row ``buffer_pullup``
     - Start-up rows met. The 40 uA sustained pull-up budget is pending (7.0 uA at ff_cold); three attempts are recorded (``doc/attempts/buffer_pullup_*``), and the first met it on the schematic but is not drawn
   * - R8
     - The planned model had no slew limits, so the transistors lag it by 17 to 23 ns.
     - serious
     - Model with current clamps, node capacitances and detector delays.
     - ``model`` bench, row ``model_undershoot``
     - Met at tt, 13.5 %, with each path's lag as four poles (design notes, "Model paths led the transistors after the detector change"). The stretch row at every corner misses at ss_cold (210.1 %), ff_cold (16.9 %) and ff_hot (19.3 %), not looked into
   * - R9
     - Rows with both supplies already run fast and hot at 2.3 V, which the plan had listed as a make target.
     - moderate
     - Budgets include that point; the target keeps only the passives crossings and the leaf extremes.
     - rows ``regulates``, ``undershoot``, ``overshoot``, ``phase_margin``
     - Met at every corner at 2.3 and 5.0 V on the extracted core
   * - R10
     - With no response the sag reaches 40 pC at 29 ns and 210 to 225 mV before a 20 ns path acts.
     - serious
     - Feed device on ``out`` with 3 mA within 10 ns, ``pg`` pull-down of 400 uA within 20 ns, release within 5 ns.
     - ``paths`` rows ``feed_10ns``, ``pulldown_20ns``, the release rows; ``load_step`` row ``undershoot``
     - Undershoot met (122.5 mV at worst). The 10 ns, 20 ns and release rows are retired by R19 and R20
   * - R11
     - An AC-coupled overshoot detector reads the start-up ramp as an overshoot and holds the output back.
     - serious
     - Paths held off with coupling nodes tied until ``ready``, set at 0.95 vref after the bias has settled.
     - ``startup`` rows ``startup``, ``bias_startup``; ``ea`` rows ``ready_threshold``, ``ready_holds``
     - Met. Start-up 22.9 us at worst (ss_cold, 0.1 mA); ready at 0.941 to 0.963 vref and held
   * - R12
     - At ff_hot a 0.38 MHz light-load unity-gain frequency left 42.8 deg.
     - serious
     - 0.25 MHz at ff_hot, other poles at 10 times the unity-gain frequency, adaptive span of about 6.
     - ``loop`` at 0.1 mA, ff_hot, 5.0 V
     - Met on the extracted core at every corner
   * - R13
     - A class-AB input steering a PMOS and an NMOS mirror needs two gate-source voltages in series at 2.3 V.
     - serious
     - Pull-up gate coupled through CC and biased through res_high_po; one NMOS diode at ``in``.
     - ``buffer`` bench; ``load_step`` at ss_cold, 2.3 V
     - Met. Undershoot 71.2 mV and overshoot 63.7 mV at ss_cold, 2.3 V (extracted); the buffer bench at the crossings gives K = 1.85 to 1.91 (``make crossings``)
   * - R14
     - An uncascoded NMOS output at the 30 mA current gives g1 near 1 uS and 37.4 dB.
     - moderate
     - Cascoded NMOS output (MNOC) and g1 budgeted below 0.6 uS.
     - ``buffer`` row ``pg_conductance`` at ss_hot; ``psrr`` row ``psrr_10k``
     - Met, g1 0.395 uS at ss_hot on the extracted buffer
   * - S1
     - With a 5 ns release the feed and sink paths trigger each other, because 0.15 S into 200 pF with a pure delay is stable only below 2.1 ns.
     - serious
     - Confirmed in simulation: comparators switching each path fully on limit-cycled at about 20 MHz. The paths are now proportional, bounded and taper to zero as the output recovers.
     - ``load_step`` rows ``undershoot``, ``overshoot``, which print nothing unless the output settles
     - Met, the output settles at every corner on the extracted core. Faster paths brought the hazard back: stronger pg paths rang at 5.0 V in a mismatch sample, so their bounds were held near 150 uA (design notes)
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
     - Met. Slowest start-up 19.0 us (ss_cold, 5.0 V, 0.1 mA), slowest bias 11.1 us (ff_hot, 2.3 V), overshoot 8.0 mV at worst (ff_cold, 2.3 V)
   * - R15
     - The paths acted late: on ``load_step`` at tt the feed and pull-down started after about 90 mV, the sink and pull-up after about 130 mV, and the overshoot paths changed the overshoot by less than 1 mV.
     - serious
     - Comparator nodes ``y0`` and ``a0`` clamped just below conduction, mirrors of ratio 8 and 25 at L = 0.5 um, pg paths behind dead zones on the feed and sink gates. ``load_step_off`` builds the same top level with the buffer's enables at ground.
     - ``load_step`` and ``load_step_off`` (stretch rows ``undershoot_paths_off``, ``overshoot_paths_off``) at every corner and both supplies
     - Met. The undershoot paths take 108 to 176 mV off the undershoot at every corner (ss_hot, 2.3 V: 298.8 to 122.5 mV), and the overshoot paths 56 to 135 mV off the overshoot (ss_hot, 2.3 V: 235.7 to 100.7 mV)
   * - R16
     - The worst undershoot kept 10 % of margin on the schematic before extraction.
     - serious
     - Project rows at 150 mV on both figures; the core drawn and the rows run on the extracted core.
     - ``load_step`` rows ``undershoot_margin``, ``overshoot_margin``, ``undershoot``, ``overshoot`` on the extracted core
     - Met on the extracted core: 122.5 mV (ss_hot, 2.3 V) and 124.6 mV (ff_hot, 5.0 V), against 150
   * - R17
     - Steps from the 0.1 mA minimum load reached 228 to 305 mV.
     - serious
     - Project rows for 0.1 to 30 mA and 0.1 to 50 mA at every corner.
     - ``load_step`` rows ``undershoot_light``, ``overshoot_light``
     - 0.1 to 50 mA undershoot 246.9 mV (ss_hot, 2.3 V), out of reach after three recorded attempts (``doc/attempts/pulldown_*``); the overshoot from the minimum load is met, 138.8 mV at worst
   * - R18
     - Every leaf schematic is a grid of unwired devices joined by net labels.
     - moderate
     - Each leaf redrawn with wires, supply at the top and ground at the bottom, its groups titled left to right.
     - ``tests/same_circuit.test``; LVS of the three drawn cells
     - All five drawings give the circuit of their earlier netlists, instance by instance, and LVS of the three drawn cells still matches
   * - R19
     - A static trip row misses the detectors' lag of about 4.5 mV a nanosecond.
     - serious
     - Clamped comparator nodes; trip measured on a 4.5 V/us ramp of ``sense`` from rest.
     - ``paths`` rows ``feed_ramp_tenth``, ``feed_ramp_half`` and the same for pull-down, sink and pull-up, at ss_hot and ss_cold
     - Out of reach after three recorded attempts each: a tenth of the feed's bound after 106.7 mV and half after 116.1 mV at ss_hot (184 and 197 mV in the first cut), the sink after 128.3 and 151.7 mV, the pull-down after 119.7 and 122.9 mV. The pull-up (146.3 and 156.6 mV) has no recorded attempt and is pending
   * - R20
     - A 54 uA pull-down lets the pass current rise at only 45 mA/us at 1 mA.
     - serious
     - pg pull-down and pull-up bounded near 150 uA, as far as the ringing of the paths at 5.0 V allows.
     - ``paths`` rows ``pulldown_bound``, ``pullup_bound``; ``load_step``
     - Pull-down met, 195.3 uA at ss_cold, after the detector change. Pull-up 131.3 uA at ss_hot against 160, out of reach after three recorded attempts (``doc/attempts/pullup_*``). The load step is met
   * - R21
     - From 0.1 mA about 0.8 to 1.3 mA of pull-down would be needed.
     - serious
     - Budgets stated; the 0.1 mA rows stay pending with their best figure.
     - ``load_step`` at ``ilow`` = 0.1 mA, every corner, with its settling check
     - Pending as planned, see R17; the output settles at 0.1 mA at every corner
   * - R22
     - The output sigma of 16 to 21 mV did not fit the window.
     - serious
     - Folding sources at four times the area, degenerated adaptive folding sources and output mirror.
     - ``regulation`` rows ``output_low_3sigma``, ``output_high_3sigma``, ``output_sigma`` over 30 samples; ``ea`` row ``ea_offset_spread``
     - Met: sigma 9.5 mV at worst (ff_hot, against 14); mean minus three sigma 1.762 V (ss_hot); mean plus three sigma 1.851 V (ff_hot, against 1.854) on the extracted core
   * - R23
     - After ``ready`` the overshoot detector reads the end of start-up and the return from a brownout as an overshoot.
     - moderate
     - Slow window comparator (``over_enable`` above 0.98 vref, ``under_enable`` below 1.02 vref, 0.5 to 1.1 us response).
     - ``ea`` rows ``window_low``, ``window_high``, ``window_response``, ``enables_wait``; ``brownout`` rows; ``startup`` rows
     - Window edges 0.973 to 0.986 and 1.014 to 1.027 vref, response 0.52 to 1.13 us, met. ``enables_wait`` met on the extracted cell with CEO and CEU on the enables. Brownout overshoot met. Recovery met at nine of ten points after the pull-up gate change (RPG1 and RPG2 at 75 um and a supply-slope pull-up) and pending at ss_cold and 5.0 V (5.03 us)
   * - R24
     - Load-step transients at a 10 ns maximum step read the undershoot 10 to 15 % low.
     - moderate
     - Every load-step transient at 1 ns.
     - ``load_step``, ``load_step_off``, ``load_train``, ``model``
     - Met; halving it again moved ``undershoot_mv`` under 1 % (``signoff sim``, tt)
   * - R25
     - With mismatch a release can disable the undershoot paths about 1 us later: 0.7 us at 1 mA gave 306.8 mV at ff_hot.
     - moderate
     - Datasheet: 0.5 us at 30 mA, 1.5 us at 1 mA.
     - ``make train-sweep``, ``load_train``
     - Met; shorter pending
