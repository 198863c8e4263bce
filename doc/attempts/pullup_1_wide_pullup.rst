pg pull-up bound, attempt 1: pull-up and pull-down at W = 16 um
===============================================================

Change
   The pg pull-up MPPU and pull-down MNPD of ``ldo_buffer`` at W = 16 um,
   each one finger straight on ``pg`` without a cascode, in the schematic
   and the layout.

Runs
   ``paths`` at ss_hot and ss_cold, and ``signoff sim signoff/ldo.toml
   load_step --corner ss_hot --at vdd=5.0 --samples 10`` on the extracted
   core.

Result
   The pull-down reached 284 to 333 uA, above the 160 uA rows; the pull-up
   figure of this run was not recorded. One of the ten mismatch samples at
   ss_hot and 5.0 V rang at about 45 MHz between 1.72 and 1.98 V for more
   than a microsecond after the release edge, with 215.5 mV of overshoot
   against the 200 mV limit. Both devices went back to W = 8 um, which gives
   122.6 uA of pull-up at ss_hot and 140.4 uA at ss_cold and takes the worst
   sample to 153.0 mV (design notes, "Paths rang under mismatch at 5.0 V").
   Not kept.
