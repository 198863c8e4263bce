Output spread, attempt 2: larger mirror with the coupling restored
==================================================================

Change
   Attempt 1 with MPO in two 10 um fingers (the model bin of MPAB), the
   coupling capacitor CC at 2.5 pF (35.4 um side) and the pull-up gate
   resistors RPG1 and RPG2 at 108 um to keep the time constant, in the
   schematic and the layout. DRC and LVS clean.

Runs
   As for attempt 1.

Result

   ============================== ============= ============= =========
   Figure                         present       attempt       limit
   ============================== ============= ============= =========
   high 3-sigma, ss_hot / ff_hot  1.861 / 1.861 1.826 / 1.825 1.854 V
   sigma, ss_hot / ff_hot         12.6 / 12.0   5.8 / 6.0     14 mV
   overshoot, ff_hot, 5.0 V       149.3         137           150 mV
   phase margin                   57.6          no value      45 deg
   ============================== ============= ============= =========

   The overshoot came back, but with MPO and MPAB in one bin the amplifier
   sourced current at most operating points, which closes a positive loop
   through ``pg``, the replica and the adaptive bias. ``loop`` gave no value
   at 25 of its 40 points. Not kept.
