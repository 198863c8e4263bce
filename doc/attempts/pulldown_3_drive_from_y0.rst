pg pull-down ramp and light-load undershoot, attempt 3: pull-down drive mirrored from y0
========================================================================================

Change
   The pull-down drive taken from the comparator node ``y0`` instead of the
   feed gate, on the schematic only. MNPY (2/0.5, a quarter of MNFY) with
   its cascode MNPYC (2/0.5, gate ``vcn``) feeds a diode MPYD (1/0.5), and
   MPPY (2/0.5) mirrors that diode instead of ``fd``, so the drive keeps
   half the feed gate current but no longer waits for ``fd``, which carries
   the gate of the 100 um feed device and 26 fF of extracted wiring.
   MPPYC, MNPDS, MNPDD and MNPD are unchanged.

Runs
   On the schematic at ss_hot and 2.3 V:

   - ``signoff sim signoff/ldo.toml paths --corner ss_hot --schematic -j 3``
   - ``signoff sim signoff/ldo.toml load_step --corner ss_hot --at ilow=1e-4 --at ihigh=0.05 --at vdd=2.3 --schematic -j 3``

   The figures before the change are those of attempt 1. The change was
   not laid out, and the extracted figure was estimated as in attempt 1,
   with the three devices added to the extracted netlist without wiring.

Result

   ============================== ============== ==============
   Figure, ss_hot, 2.3 V          before, sch.   after, sch.
   ============================== ============== ==============
   ``pd_tenth_mv``                98.55          96.3
   ``pd_half_mv``                 101.25         99.0
   ``ipd_bound_ua``               211.3          206.9
   ``ipd_idle_ua``                2.6e-6         1.3e-6
   ``feed_tenth_mv``              90.9           91.8
   ``feed_gm_s``, S               0.187          0.184
   Undershoot, 0.1 to 50 mA, mV   192.3          193.7
   ============================== ============== ==============

   The ramp rows moved by about 2 mV and the light-load undershoot by
   1.4 mV the wrong way, because the extra gate on ``y0`` slows the node
   that sets the timing of every undershoot path, and the feed tenth moved
   0.9 mV later. The edited extracted netlist gave 244 mV, as before. Not
   kept.

Analysis
   ``pulldown_ramp_tenth`` and ``pulldown_ramp_half`` are out of reach with
   this detector. On the 4.5 V/us ramp at ss_hot (schematic), the detector
   device MNU1 rests at 19.7 uA against 11.4 uA from MPU1, and the ``y0``
   clamp carries the 8.3 uA between them. MNU1 falls below MPU1 only after
   about 50 mV of ``sense``. Until then ``y0`` rises only as the clamp lets
   go, by 0.1 V at 40 mV of ``sense``, where the feed mirror MNFY carries
   four times its rest current (90 nA against 22 nA). Every drive that
   hangs on ``y0`` or ``fd`` is as late. A pull-down at a tenth of its
   bound at that point needs about 20 uA on ``pg`` out of a few tens of
   nanoamperes, with a threshold that tracks a rest current that spreads
   25 times over the corners (8 nA at ss_cold and 2.3 V, 198 nA at ff_hot
   and 5.0 V). A fixed dead zone small enough for that turns the pull-down
   on at rest at ff_hot and 5.0 V. A standing current in the pull-down diode
   instead (30 nA, on the extracted buffer in the ``load_step`` deck)
   moved the output from 1.812 to 1.835 V, as the clamped pull-down did
   before (design notes, "A clamped pull-down pulled the regulator off its
   set point"). A current limit by a cascode gated from ``ibias``, which
   would let a larger gain reach its bound early, added enough capacitance
   on ``pdd`` to delay the tenth by 9 mV (a shortened ``paths`` ramp on the
   schematic). The pull-down tenth therefore
   trails the feed tenth, which is itself out of reach
   (``paths_3_clamp_a0.rst``).

   ``undershoot_light`` is met on the schematic (192.3 mV at ss_hot, 0.1 to
   50 mA, 2.3 V) and missed on the extracted core (246.8 mV). Removing the
   wiring capacitance of single nets from the extracted buffer netlist, in
   the same ``load_step`` deck, gives the share of each: ``y0`` 40 mV,
   ``fd`` 11 mV, ``pdd`` and ``pyc`` 10 mV, the ``sense`` and coupling nets
   4 mV, and ``pg``, ``out`` and ``in`` 3 mV. The undershoot is set in the
   first 20 to 30 ns of the edge, before the paths act, and the output
   falls by 0.42 mV/ns² times the square of the delay. Without the
   pull-down it is 564 mV. A pull-down drive four times as strong
   (MPPY at W = 8 um, about 850 uA) still gives 205 mV extracted, and the
   stronger pull-downs are in the range that rang at 5.0 V. The delay that
   remains belongs to ``y0``: the three-quarter drive of attempt 1 with the
   wiring on ``y0`` removed gives 193 mV. The row needs ``y0`` with less
   wiring or a faster detector, not a stronger pull-down.
