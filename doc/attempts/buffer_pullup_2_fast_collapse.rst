Sustained pull-up, attempt 2: collapse detector with a short mirror
===================================================================

Change
   As attempt 1 with MNXD at 0.5/0.5 and MNXM at 24/0.5, so that ``xc``
   carries a twelfth of the gate area and the pull-up lets go as soon as
   the input recovers. Schematic only.

Runs
   ``signoff sim signoff/ldo.toml buffer --corner ff_cold,ff_hot
   --schematic -j 2`` and ``load_step --corner ff_cold,ff_hot --at
   vdd=2.3,5.0 --schematic -j 2``.

Result
   The sustained pull-up was 47.2 uA at ff_cold and 58.9 uA at ff_hot, and
   the dip after the release at ff_cold was gone (undershoot 117.4 mV at
   0.1 to 30 mA and 2.3 V, as at present). The overshoot at ff_hot and
   2.3 V fell from 146.6 to 90.2 mV, but at ff_hot and 5.0 V it rose to
   146.9 mV at 1 to 30 mA and 157.1 mV at 0.1 to 30 mA. On the release
   edge the output swung between 1.75 and 1.95 V at about 5 MHz while
   ``xc`` switched on and off twice, the detector and the sink path
   taking turns on ``pud``. Not kept.
