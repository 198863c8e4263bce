pg pull-down ramp and light-load undershoot, attempt 1: drive at three quarters of the feed gate current
=========================================================================================================

Change
   MPPY and its cascode MPPYC of ``ldo_buffer`` at W = 3 um instead of
   2 um, on the schematic only, so that the pull-down drive is three
   quarters of the feed gate current instead of half. The 2 uA dead zone
   (MNPDS) and MNPD (W = 8 um) are unchanged, so the pull-down starts at
   2.7 uA of feed gate current instead of 4 uA and its bound rises by half.
   The attempt aims at ``pulldown_ramp_tenth``, ``pulldown_ramp_half`` and
   ``undershoot_light``.

Runs
   On the schematic at ss_hot and 2.3 V, before and after the change:

   - ``signoff sim signoff/ldo.toml paths --corner ss_hot --schematic -j 3``
   - ``signoff sim signoff/ldo.toml load_step --corner ss_hot --at ilow=1e-4 --at ihigh=0.05 --at vdd=2.3 --schematic -j 3``

   On the extracted core before the change, the same two commands without
   ``--schematic``. The change was not laid out. For an estimate of the
   extracted figure, the ``load_step`` deck of that run was run with
   ngspice on the extracted buffer netlist with the two widths edited.

Result

   ============================== ============== ============== ==============
   Figure, ss_hot, 2.3 V          before, sch.   after, sch.    before, extr.
   ============================== ============== ============== ==============
   ``pd_tenth_mv``                98.55          97.2           118.8
   ``pd_half_mv``                 101.25         99.45          121.95
   ``ipd_bound_ua``               211.3          305.0          214.8
   ``ipd_idle_ua``                2.6e-6         3.3e-6         2.6e-6
   ``feed_tenth_mv``              90.9           90.9           105.3
   Undershoot, 0.1 to 50 mA, mV   192.3          179.7          246.8
   Overshoot, 50 to 0.1 mA, mV    97.6           97.7           113.6
   ============================== ============== ============== ==============

   The ramp rows moved by about 1.5 mV, because the pull-down still waits
   for the feed gate, which carries only four times its rest current when
   ``sense`` has moved by 40 mV. The light-load undershoot fell by 12.6 mV
   on the schematic. The edited extracted netlist gave 231 mV against
   245 mV for the unedited one in the same ngspice run, so the extracted
   core would still miss the 200 mV row. The bound of 305 uA at 2.3 V is
   in the range that rang at 5.0 V (``pullup_1_wide_pullup.rst``), and the
   mismatch check was not run because the rows are not met. Not kept.
