Amplifier gm at 30 mA, attempt 2: PTAT tail with the light-load tail held
=========================================================================

Change
   On top of attempt 1, MNT went from W = 4 to 3.5 um (0.875 uA), so that
   the light-load tail stays near its former 1.07 uA with the three times
   larger share of MNTA. RTD became two segments of 2 um (about 1 kohm) and
   RS1 and RS2 two segments of 9 um (about 4 kohm), chosen with the end
   resistance of every drawn segment counted. DRC and LVS were clean
   (``signoff run signoff/core.toml``).

Run
   ``signoff sim signoff/ldo.toml ea --corner C --out build/signoff/eagm_2_C``
   for C in tt, ss_cold, ss_hot, ff_cold and ff_hot,
   ``signoff sim signoff/ldo.toml loop --corner C --out
   build/signoff/eagm_2_loop_C`` at ss_cold, ff_cold, tt, ss_hot and ff_hot,
   ``signoff sim signoff/ldo.toml psrr --corner ss_cold --out
   build/signoff/eagm_2_psrr_ss_cold``, ``signoff sim signoff/ldo.toml
   load_step --corner ss_hot --at vdd=2.3`` and ``--corner ff_hot --at
   vdd=5.0``, and ``signoff sim signoff/ldo.toml ground_current --corner
   tt``, all on the extracted core.

Result, ``gm30_us`` in uS (at least 66)

   ======= ====== ======
   Corner  2.3 V  5.0 V
   ======= ====== ======
   tt      83.3   85.3
   ss_cold 81.7   83.9
   ss_hot  68.7   69.9
   ff_cold 100.2  103.4
   ff_hot  82.0   83.6
   ======= ====== ======

   ================================ =========================================
   Figure                           Value
   ================================ =========================================
   Phase margin, ff_cold            52.2 deg at 50 mA and 5.0 V (57.6 before)
   Phase margin, ss_cold            58.3 deg at 10 mA and 5.0 V
   Phase margin, tt                 54.3 deg at 10 mA and 5.0 V
   Phase margin, ss_hot             55.5 deg at 10 mA and 5.0 V
   Phase margin, ff_hot             49.8 deg at 10 mA and 5.0 V
   ``psrr_10k_db``, ss_cold         43.1 dB at 5.0 V (41.5 before)
   Undershoot, 1 to 30 mA           133.5 mV at ss_hot, 2.3 V; 101.8 mV at
                                    ff_hot, 5.0 V
   Overshoot, 30 to 1 mA            108.1 mV at ss_hot, 2.3 V; 114.0 mV at
                                    ff_hot, 5.0 V
   Ground current, tt               69.3 uA (71.5 before)
   Offset spread, ss_hot            3.2 mV sigma (4.9 before)
   ================================ =========================================

   Every loop point at ss_cold found its regulating operating point. The
   open ``undershoot_light`` row read 294.7 mV at ss_hot and 2.3 V, against
   290.6 mV before. Kept, because the row is met at every corner and supply
   and every row met before is still met. The worst phase margin moved from
   50 mA at ff_cold to 10 mA at ff_hot, where the tripled share lifts gm
   most.
