pg pull-down ramp and light-load undershoot, attempt 2: whole feed gate current behind a 0.5 uA dead zone
==========================================================================================================

Change
   MPPY and MPPYC of ``ldo_buffer`` at W = 4 um, so the pull-down drive is
   the whole feed gate current, and the dead-zone sink MNPDS at W = 2 um
   (0.5 uA instead of 2 uA), on the schematic only. The pull-down starts at
   0.5 uA of feed gate current instead of 4 uA. At rest the drive is 7 to
   190 nA at the eight corner and supply points of an operating-point run
   (ss and ff, hot and cold, 2.3 and 5.0 V, schematic), so the dead zone
   still keeps the pull-down off at rest.

Runs
   On the schematic at ss_hot and 2.3 V:

   - ``signoff sim signoff/ldo.toml paths --corner ss_hot --schematic -j 3``
   - ``signoff sim signoff/ldo.toml load_step --corner ss_hot --at ilow=1e-4 --at ihigh=0.05 --at vdd=2.3 --schematic -j 3``

   The figures before the change are those of attempt 1. The change was
   not laid out, and the extracted figure was estimated as in attempt 1.

Result

   ============================== ============== ==============
   Figure, ss_hot, 2.3 V          before, sch.   after, sch.
   ============================== ============== ==============
   ``pd_tenth_mv``                98.55          94.5
   ``pd_half_mv``                 101.25         97.2
   ``ipd_bound_ua``               211.3          405.5
   ``ipd_idle_ua``                2.6e-6         1.8e-5
   Undershoot, 0.1 to 50 mA, mV   192.3          160.7
   Overshoot, 50 to 0.1 mA, mV    97.6           116.3
   ============================== ============== ==============

   The ramp rows moved by 4 mV, to 94.5 and 97.2 mV against 40 and 60 mV.
   The light-load undershoot fell by 31.6 mV on the schematic, but the
   edited extracted netlist gave 217 mV, still above the 200 mV row. The
   pull-down bound nearly doubled, above the 284 to 333 uA that rang under
   mismatch at 5.0 V, and the overshoot rose by 18.7 mV. Not kept.
