Amplifier gm at 30 mA, attempt 1: PTAT share in the adaptive tail
=================================================================

Change
   MNTA became three times MNTD (W = 144 um, six fingers) with RTD (about
   1.3 kohm, two segments of 3 um) in its source, so the adaptive tail is a
   Widlar copy of the tail diode whose ratio rises with temperature. The
   source degeneration RS1 and RS2 went from 22.56 to 19 um (about 5 to
   4.2 kohm), since the hot gm at 30 mA is set mostly by the degeneration
   and not by the tail current. DRC and LVS were clean
   (``signoff run signoff/core.toml``).

Run
   ``signoff sim signoff/ldo.toml ea --corner C --out build/signoff/eagm_1_C``
   for C in tt, ss_cold, ss_hot, ff_cold and ff_hot,
   ``signoff sim signoff/ldo.toml loop --corner C --out
   build/signoff/eagm_1_loop_C`` at ss_cold and ff_cold, and
   ``signoff sim signoff/ldo.toml psrr --corner ss_cold --out
   build/signoff/eagm_1_psrr_ss_cold``, all on the extracted core.

Result, ``gm30_us`` in uS (at least 66)

   ======= ====== ======
   Corner  2.3 V  5.0 V
   ======= ====== ======
   tt      78.3   80.2
   ss_cold 76.7   78.8
   ss_hot  64.5   65.7
   ff_cold 94.1   97.2
   ff_hot  77.1   78.8
   ======= ====== ======

   Before the change the hot corners gave 55.1 and 56.3 uS (ss_hot) and
   62.8 and 64.5 uS (ff_hot).

   ================================ =========================================
   Figure                           Value
   ================================ =========================================
   Phase margin, ff_cold            54.2 deg at 50 mA and 5.0 V (57.6 before)
   Phase margin, ss_cold            no value at 0.1 and 1 mA, 5.0 V; 60.4 deg
                                    at 50 mA and 5.0 V among the others
   ``psrr_10k_db``, ss_cold         42.6 dB at 5.0 V (41.5 before)
   ================================ =========================================

   At ss_cold and 5.0 V the loop found no regulating operating point at
   0.1 mA (the output sat at 0.05 V after the transient fallback) and a
   false one at 1 mA, with a loop gain of -600 at 10 Hz. The drawn RTD and
   RS chains read higher than the schematic because each of their two
   segments has its own end resistance, which cost about 5 % of the hot gm
   against the schematic's 67.8 uS. Not kept, because the row is still
   missed at ss_hot and the loop lost its operating point at ss_cold.
