Sustained pull-up, attempt 3: collapse detector with a mirror between the two
=============================================================================

Change
   As attempt 1 with MNXD at 1/1 and MNXM at 24/1, a quarter of the gate
   area of attempt 1 on ``xc``. Schematic only.

Runs
   ``signoff sim signoff/ldo.toml buffer --corner ff_cold,ff_hot
   --schematic -j 2`` and ``load_step --corner ff_cold,ff_hot --at
   vdd=2.3,5.0 --schematic -j 2``.

Result
   The sustained pull-up was 38.0 uA at ff_cold and 41.1 uA at ff_hot, so
   the row was missed at ff_cold. The dip after the release at ff_cold was
   gone (117.4 mV), the overshoot at ff_hot and 5.0 V was 69.7 mV at 1 to
   30 mA, but at 0.1 to 50 mA it was 161.8 mV with the output between 1.73
   and 1.97 V within 0.2 us of the release edge, and it then sat below
   1.746 V for a microsecond. Not kept.

Analysis
   The input swings by only a few microamperes below its rest current, so a
   40 uA pull-up from the collapsed input has a gain of ten or more and acts
   as a switch behind a threshold. Its speed on ``xc`` decides between two
   failures seen on the schematic: slow, it holds ``pg`` up after the input
   has recovered and the output dips (attempt 1); fast, it trades turns with
   the sink path on ``pud`` at 5.0 V and the release edge rings (attempts 2
   and 3). Attempt 1 met the row with every met row held on the schematic,
   so the row is not shown out of reach. What is left is to draw attempt 1
   (or a detector that turns on slowly and off quickly) and to run it on the
   extracted core at 5.0 V with ten samples.
