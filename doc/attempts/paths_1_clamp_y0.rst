Transient paths, attempt 1: clamp on y0
=======================================

Change
   The undershoot comparator node ``y0`` was clamped just below conduction
   by a source follower whose gate comes from a replica stack, and the
   mirrors that hang on it moved to L = 1 um. The overshoot node ``a0`` was
   left at its rail.

Run
   ``signoff sim signoff/ldo.toml paths --corner ss_hot`` on the schematic.

Result, mV of ``sense`` movement on the 4.5 V/us ramp

   ========== ====== ====== ====== ======
   Row        first  this   limit  met
   ========== ====== ====== ====== ======
   feed tenth 184    118    40     no
   feed half  197    142    60     no
   sink tenth 228    228    40     no
   sink half  251    252    60     no
   ========== ====== ====== ====== ======

   The clamp removed most of the 0.7 V slew of ``y0``, but the remaining
   swing of the clamped node through mirrors of ratio 400 still delayed the
   feed. Kept, and carried on in attempt 2.
