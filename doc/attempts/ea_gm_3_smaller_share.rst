Amplifier gm at 30 mA, attempt 3: a smaller PTAT share and less degeneration
============================================================================

Change
   Against attempt 2, MNTA became twice MNTD (W = 96 um, four fingers) over
   RTD of two segments of 1.5 um (about 0.8 kohm), RS1 and RS2 two segments
   of 8 um (about 3.6 kohm), and MNT 3.7 um to hold the light-load tail near
   1.07 uA. The smaller share lifts gm less at 1 and 10 mA, where attempt 2
   lost most phase margin, and the lighter degeneration keeps the hot gm at
   30 mA. DRC and LVS were clean (``signoff run signoff/core.toml``).

Run
   ``signoff sim signoff/ldo.toml ea --corner C --out build/signoff/eagm_3_C``
   for C in tt, ss_cold, ss_hot, ff_cold and ff_hot,
   ``signoff sim signoff/ldo.toml loop --corner C --out
   build/signoff/eagm_3_loop_C`` at ss_cold, ff_cold and ff_hot, and
   ``signoff sim signoff/ldo.toml psrr --corner ss_cold --out
   build/signoff/eagm_3_psrr_ss_cold``, all on the extracted core.

Result, ``gm30_us`` in uS (at least 66)

   ======= ====== ======
   Corner  2.3 V  5.0 V
   ======= ====== ======
   tt      83.4   85.6
   ss_cold 83.4   85.8
   ss_hot  68.5   69.9
   ff_cold 100.4  103.9
   ff_hot  79.9   81.8
   ======= ====== ======

   ================================ =========================================
   Figure                           Value
   ================================ =========================================
   Phase margin, ff_cold            51.1 deg at 50 mA and 5.0 V (52.2 in
                                    attempt 2)
   Phase margin, ss_cold            57.1 deg at 50 mA and 5.0 V
   Phase margin, ff_hot             50.8 deg at 50 mA and 5.0 V; 54.2 deg at
                                    10 mA (49.8 in attempt 2)
   ``psrr_10k_db``, ss_cold         43.3 dB at 5.0 V
   Offset spread, ss_hot            3.8 mV sigma (3.2 in attempt 2)
   ================================ =========================================

   The row is met at every corner and supply, and every loop point at
   ss_cold regulated. Not kept, because it gives the same hot gm as attempt
   2 with a wider offset spread and less margin at 50 mA, and its loop at tt
   and ss_hot, its load step and its ground current were not run. The
   better margin at 10 mA makes it the next step if the phase margin at
   ff_hot must grow.
