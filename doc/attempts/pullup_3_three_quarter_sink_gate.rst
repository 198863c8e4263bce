pg pull-up bound, attempt 3: pull-up from three quarters of the sink gate current
=================================================================================

Change
   As attempt 2 with MNUY at W = 3 um, so that the pull-up takes three
   quarters of the sink gate current.

Runs
   ``load_step`` on the extracted core at ff_hot and tt, 5.0 V.

Result
   The overshoot at ff_hot and 5.0 V was 149.0 mV, and the extracted
   regulator limit-cycled at tt, 5.0 V and 30 mA, between 1.47 and 2.00 V.
   The pull-up bound of this run was not recorded. Not kept.

Analysis
   The pull-up is bounded near 125 to 140 uA because a stronger pull-up,
   whether by width or by drive, closes the feed-sink loop through the
   detectors at 5.0 V with the extracted wiring, as the first cut's switched
   paths did. The 160 uA budget and the stability bound cannot both be met
   with the present detectors.
