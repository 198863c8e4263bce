Output spread, attempt 1: buffer bias mirror at four times the area
===================================================================

Change
   MPAB, MPIN and MPO of ``ldo_buffer`` at four times their area with the
   same W/L (L = 4 um), drawn in the layout as well. DRC and LVS clean
   (``signoff run signoff/core.toml``).

Runs
   ``signoff sim signoff/ldo.toml regulation --corner ss_hot --samples 30``
   and the same at ff_hot; ``load_step`` at ss_hot and 2.3 V and at ff_hot
   and 5.0 V; ``loop`` at every corner; all on the extracted core.

Result

   ============================== ============= ============= =========
   Figure                         present       attempt       limit
   ============================== ============= ============= =========
   high 3-sigma, ss_hot / ff_hot  1.861 / 1.861 1.825 / 1.824 1.854 V
   sigma, ss_hot / ff_hot         12.6 / 12.0   5.9 / 5.8     14 mV
   overshoot, ff_hot, 5.0 V       149.3         156           150 mV
   phase margin                   57.6          loop fails    45 deg
   ============================== ============= ============= =========

   The light-load offset nearly vanished, but MPO's gate grew from 30 to
   125 fF, which divides the 1 pF coupling capacitor, so the class-AB pull-up
   peak fell by 10 to 17 % and the overshoot margin row was missed. ``loop``
   at ss_cold found a negative loop gain at 10 Hz at 0.1 and 50 mA and
   2.3 V, and at 0.1 mA and 5.0 V its operating point did not regulate. Not
   kept.
