Sustained pull-up, attempt 1: pull-up switched on by a collapsed input
=======================================================================

Change
   On the detectors before the 3.2 pF coupling, with RPG1 and RPG2 at
   75 um and a supply ramp pull-up like the present ones
   (``brownout_1_short_pgate_bias.rst``), a collapse detector at a new node ``xc``. MPXR (1/4 from
   ``pab``) sources a twentieth of the class-AB bias into ``xc`` and MNXS
   (4/4 from ``in``, half of MNI) sinks half of the input current, so
   ``xc`` rests low and a diode MNXD (1/2) conducts only when the input
   current falls below a tenth of the bias, a fifth of its rest value. MNXM
   (48/2, two fingers) mirrors the diode into ``pud`` through MNXL (32/2
   from ``nbb``, 8 uA at most), so MPPU lifts ``pg`` by up to about 60 uA.
   MNXH (1/0.5 from ``nover``) holds ``xc`` low while the overshoot side is
   disabled, so the detector stays off before ``ready``. Schematic only.

Runs
   ``signoff sim signoff/ldo.toml buffer --corner ff_cold,ff_hot
   --schematic -j 2``, then ``brownout`` at the five corners and 2.3 and
   5.0 V, ``load_step`` at the five corners and 2.3 and 5.0 V, ``load_step
   --corner ss_hot --at vdd=5.0 --samples 10``, ``loop --corner ff_hot``,
   ``psrr --corner ss_cold --at vdd=5.0``, ``startup --corner
   ff_hot,ss_hot`` and ``paths --corner ss_hot,ss_cold``, all with
   ``--schematic -j 2``. A first cut with MNXM at 24/2 and MNXL at 24/2 gave
   32.7 uA at ff_cold.

Result

   ====================================== ========== ========== =========
   Figure (schematic)                     present    attempt    limit
   ====================================== ========== ========== =========
   sustained pull-up, ff_cold / ff_hot    6.9 / 7.0  48.6/54.6  40 uA
   recovery, worst (ss_hot, 5.0 V)        7.28       0.78       1 us
   overshoot, ff_hot, 2.3 V               141.0      146.6      150 mV
   overshoot, 0.1 to 50 mA, ff_hot, 2.3 V 159.6      174.4      200 mV
   undershoot, 0.1 to 30 mA, ff_cold,     117.4      161.5      200 mV
   2.3 V
   worst of 10 samples, overshoot,        103.3      116.8      150 mV
   ss_hot, 5.0 V
   phase margin, ff_hot                   54.2       64.6       45 deg
   supply rejection at 10 kHz, ss_cold    45.3       47.8       40 dB
   start-up overshoot, ff_hot, 0.1 mA     96.1       122.5      180 mV
   pull-up ramp tenth, ss_hot             158.4      166.5      40 mV
   pull-up bound, ss_hot                  124.3      124.2      160 uA
   ====================================== ========== ========== =========

   The row was met, and every row met on the schematic stayed met. Two
   figures moved the wrong way. After the release from 30 to 0.1 mA at
   ff_cold and 2.3 V the detector held ``pg`` up for about 0.3 us after
   ``in`` had recovered, because MNXM's 96 um2 gate on ``xc`` discharges
   only through MNXS, and the output dipped to 1.656 V. The drain of MNXM
   on ``pud`` slowed the pull-up ramp by 8 mV. The layout was not drawn
   and nothing was run on the extracted core, where the paths have limit-
   cycled at 5.0 V before, so it was not kept in this round.
