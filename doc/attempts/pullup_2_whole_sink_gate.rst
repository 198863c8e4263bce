pg pull-up bound, attempt 2: pull-up from the whole sink gate current
=====================================================================

Change
   With the a0 clamp reference at half its width (MPCR at W = 24 um), the
   pull-up driven by the whole sink gate current instead of half of it
   (MNUY at W = 4 um), on the extracted buffer.

Runs
   ``load_step`` on the schematic and on the extracted core at ff_hot,
   ss_hot and tt, 5.0 V.

Result
   The overshoot at ff_hot and 5.0 V fell to 110 mV on the schematic, but
   the extracted regulator limit-cycled at ss_hot, 5.0 V and 30 mA, between
   1.38 and 1.97 V. The pull-up bound of this run was not recorded. The feed
   and sink then trigger each other through the detectors (design notes,
   "Overshoot margin against limit cycles at 5.0 V"). Not kept.
