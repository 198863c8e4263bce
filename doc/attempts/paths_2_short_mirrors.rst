Transient paths, attempt 2: short mirrors and a two-step ratio
==============================================================

Change
   On top of attempt 1, the mirrors on the clamped node moved to
   L = 0.5 um and the ratio to the feed became 1 : 12.5 after the first
   step, so that the node the comparator drives is small.

Run
   ``signoff sim signoff/ldo.toml paths --corner ss_hot`` on the schematic.

Result, mV of ``sense`` movement on the 4.5 V/us ramp

   ========== ====== ====== ====== ======
   Row        first  this   limit  met
   ========== ====== ====== ====== ======
   feed tenth 184    89     40     no
   feed half  197    118    60     no
   sink tenth 228    229    40     no
   sink half  251    252    60     no
   ========== ====== ====== ====== ======

   The feed moved 29 mV earlier. The sink, whose node was still at its
   rail, did not move. Kept, and carried on in attempt 3.
