Transient paths, attempt 3: clamp on a0, pg paths behind dead zones
===================================================================

Change
   The overshoot node ``a0`` got the same clamp as ``y0`` (MPCL with the
   replica stack MPCR and MPAR), the pg pull-down and pull-up took their
   drive from the feed and sink gates through dead zones (MNPDS, 2 uA;
   MPUS, 0.25 uA), and the ``y0`` clamp margin was widened (MNCR from 80 to
   200 um) after a false loop operating point at ff_cold and 5.0 V.

Run
   ``signoff sim signoff/ldo.toml paths --corner ss_hot`` on the schematic,
   then the whole regulator on the extracted core in CI.

Result, mV of ``sense`` movement on the 4.5 V/us ramp

   ========== ====== ====== ====== ======
   Row        first  this   limit  met
   ========== ====== ====== ====== ======
   feed tenth 184    94     40     no
   feed half  197    112    60     no
   sink tenth 228    146    40     no
   sink half  251    182    60     no
   ========== ====== ====== ====== ======

   This is the present design. On the extracted core the figures are 106.7,
   121.5, 168.3 and 196.7 mV at ss_hot. Bringing ``a0`` 20 mV closer to
   conduction, or driving the pull-up from the whole sink gate current, made
   the extracted regulator limit-cycle at 5.0 V (design notes, "Overshoot
   margin against limit cycles at 5.0 V"). What is left is the exponential
   swing of the clamped node: its idle sets the feed and sink idle through
   the ratio of 200, and the 1 uA idle rows leave about 0.3 V of swing at
   125 C before a path conducts.
