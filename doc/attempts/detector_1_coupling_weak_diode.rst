Detector ramp ratio and feed transconductance, attempt 1: larger coupling, smaller detector gates, weaker y0 diode
==================================================================================================================

Change
   For the ramp ratio, MNU1 went from 64/2 to 32/1 and MNO1 from 96/2 to
   48/1, with their reference diodes MNUB and MNOB from 4/2 to 2/1, so each
   detector keeps its mirror ratio at a quarter of the gate area. Their
   cascodes MNU1C and MNO1C went from W = 8 to 24 um, which lifts the drain
   of each detector device out of the edge of saturation. CDU and CDO went
   from 1.5 pF (27 um) to 3.2 pF (40 um) and were turned over, so ``gu``
   and ``go`` sit on the top plates. For the feed transconductance, the
   ``y0`` diode MNYD went from 1/0.5 to 1/2.5 while its clamp replica MNYR
   kept 1/0.5, so the feed is 1000 times the comparator excess instead of
   200 at the same rest point of ``y0``. The schematic and the layout were
   changed, and ``signoff run signoff/core.toml -j 2`` ended SIGNOFF PASS
   (DRC, LVS and extraction).

Runs
   On the schematic, before and after the change:
   ``signoff sim signoff/ldo.toml paths --corner ss_hot,ss_cold --schematic -j 2``,
   ``signoff sim signoff/ldo.toml load_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.3,5.0 --schematic -j 2``,
   ``signoff sim signoff/ldo.toml loop --corner ff_hot --schematic -j 2``,
   ``signoff sim signoff/ldo.toml load_step --corner ss_hot --at vdd=5.0 --samples 10 --schematic -j 2``,
   ``signoff sim signoff/ldo.toml startup --corner ss_hot,ff_hot --schematic -j 2`` and
   ``signoff sim signoff/ldo.toml brownout --corner ss_hot,ff_hot --schematic -j 2``.
   After the change only:
   ``signoff sim signoff/ldo.toml paths --corner ss_hot --at vdd=5.0 --schematic -j 2`` and
   ``signoff sim signoff/ldo.toml ground_current --corner tt --schematic -j 2``.
   On the extracted core (``ldo_pass`` and ``ldo_divider`` from their
   schematics), after the change:
   ``signoff sim signoff/ldo.toml paths --corner ss_hot,ss_cold -j 2``,
   ``signoff sim signoff/ldo.toml load_step --corner ss_hot --at vdd=5.0 --samples 10 -j 2``,
   ``signoff sim signoff/ldo.toml loop --corner ff_hot -j 2`` and
   ``signoff sim signoff/ldo.toml load_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.3,5.0 -j 2``.

Result, ``paths`` at 2.3 V

   ============================= ============= ============= ============= =========
   Figure, ss_hot / ss_cold      before, sch.  after, sch.   after, extr.  limit
   ============================= ============= ============= ============= =========
   ``under_hp_ratio``            0.762 / 0.751 0.939 / 0.936 0.922 / 0.920 0.9 min
   ``feed_gm_s``, S              0.023 / 0.029 0.187 / 0.250 0.170 / 0.243 0.15 min
   ``over_hp_ratio``             0.746 / 0.716 0.935 / 0.927 0.919 / 0.910
   ``under_tau_us``              2.56 / 2.53   4.73 / 4.43   4.63 / 4.50   1.5 min
   ``over_tau_us``               2.79 / 2.58   5.05 / 4.51   4.98 / 4.53   1.5 min
   ``ifeed_idle_ua``             0.61 / 0.20   0.42 / 0.10   0.42 / 0.10   1 max
   ``isink_idle_ua``             0.37 / 0.00   0.45 / 0.00   0.44 / 0.00   1 max
   ``ifeed_bound_ma``            1.26 / 1.24   2.04 / 2.36   2.07 / 2.40
   ``ipd_bound_ua``              170.8 / 148.2 211.3 / 191.3 214.8 / 195.3 160 min
   ``ipu_bound_ua``              124.3 / 142.2 130.5 / 155.3 130.7 / 155.0 160 min
   ``feed_tenth_mv``             92.7 / 60.3   90.9 / 57.6   105.3 / 67.1  40 max
   ``sink_tenth_mv``             145.8 / 103.5 110.7 / 73.4  130.1 / 89.6  40 max
   ``pu_tenth_mv``               158.4 / 116.1 120.6 / 83.3  149.4 / 108.0 40 max
   ============================= ============= ============= ============= =========

   Both rows are met at both corners, on the schematic and on the extracted
   buffer, with the ramp ratio at 0.920 at ss_cold and the transconductance
   at 0.170 S at ss_hot at their worst (extracted). The pg pull-down, which
   mirrors the feed gate, now reaches 214.8 and 195.3 uA, and the pg
   pull-down idle stays below 10 pA. At ss_hot and 5.0 V the feed bound is
   5.7 mA and the pull-down bound 426 uA (schematic).

Result, whole regulator

   ================================ ================== ================== ==================
   Figure                           before, sch.       after, sch.        after, extr.
   ================================ ================== ================== ==================
   Undershoot, 1 to 30 mA, worst    118.4 mV, ff_hot,  97.1 mV, ss_hot,   112.2 mV, ss_hot,
                                    2.3 V              2.3 V              2.3 V
   Overshoot, 30 to 1 mA, worst     144.7 mV, ff_hot,  120.2 mV, ff_hot,  109.4 mV, ff_hot,
                                    5.0 V              2.3 V              5.0 V
   ``undershoot_light``, worst      262.7 mV, ss_hot   192.3 mV, ss_hot   246.8 mV, ss_hot
   Ten samples, ss_hot, 5.0 V       89.6 to 111.7 /    72.2 to 84.1 /     82.1 to 100.7 /
   (undershoot / overshoot)         84.1 to 103.3 mV   63.5 to 100.4 mV   89.5 to 123.5 mV
   Phase margin, ff_hot, worst      54.2 deg           54.3 deg           49.8 deg
   ================================ ================== ================== ==================

   On the extracted core the output settles within a few millivolts after
   each edge at every corner, supply and load step and in every mismatch
   sample, with no ringing, and so do the ten samples on the schematic.
   Start-up and brownout (ss_hot and ff_hot, schematic) moved by little. The
   worst start-up time is 20.4 us (20.5 before, ss_hot, 0.1 mA, 5.0 V), and
   at ff_hot, 0.1 mA and 5.0 V it rose from 13.7 to 15.3 us. The start-up
   overshoot is 96.2 mV (96.1 before, ff_hot, 0.1 mA), and the open brownout
   recovery 7.08 us (7.28 before, ss_hot, 5.0 V). The ground current at tt
   is 70.6 uA on the schematic (not run before the change). The light-load
   undershoot row is still open. ``loop`` at every corner on the schematic
   (``signoff sim signoff/ldo.toml loop --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2``) gave 54.3 deg or
   more at 39 of its 40 points and no regulating operating point at ff_cold,
   0.1 mA and 5.0 V, where the extracted core
   (``signoff sim signoff/ldo.toml loop --corner ff_cold -j 2``) gives
   76.5 deg (design notes, "Loop operating point lost at ff_cold with the
   weaker y0 diode"). ``startup`` at ff_cold, tt and ss_cold on the
   schematic meets every row. On the extracted core at every corner,
   ``signoff sim signoff/ldo.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``
   gave 43.1 dB at 10 kHz at worst (ss_cold, 5.0 V), and
   ``signoff sim signoff/ldo.toml regulation --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``
   met every regulation row, with 1.7962 to 1.8204 V nominal and a
   three-sigma band of 1.7794 to 1.8499 V. These two were not run before
   the change. Kept.
