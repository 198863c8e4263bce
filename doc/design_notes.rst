Design notes
============

These notes keep each failure met while the first cut of the regulator was
designed, with its cause and its fix. Figures are from the schematic with
junction areas and wire loads, run by ``signoff sim signoff/ldo.toml BENCH``
at the corner named.

Bias cell
---------

Plain beta multiplier spread too far
   The first beta multiplier gave 2.2 to 6.6 uA over corners, because the
   res_high_po value and the threshold voltage move it together. A Vgs/R
   branch (R3) now cancels most of the spread, so the output holds 1.78 to
   2.32 uA over every corner and supply (``bias``).

Output moved with the supply
   Drain-induced barrier lowering of the 5 V devices shifted the output by
   37 to 40 % between 2.3 and 5.0 V. The mirror devices are self-cascoded and
   the NMOS side has a cascode (MNC).

Start-up device never turned off
   The first start-up device stayed on at every corner. It is now an
   eight-device pull-up stack that stops once the multiplier conducts
   (``istartup_na`` in ``bias``).

False operating state
   Injecting the start-up current into ``ngate`` allowed a second operating
   point. The start-up now pulls ``pgate`` instead.

The ngate loop oscillated
   The local loop around ``ngate`` rang after start-up. A 3.2 pF MIM (CC)
   compensates it.

Slow settling at ss_cold
   The reference took too long to settle at ss_cold. A pull-down on
   ``pgate`` during start-up brings it within 11.7 us at every corner.

Headroom at ss_cold and 2.3 V
   The cascoded stack ran out of headroom. The devices were resized for
   lower overdrive.

Both outputs selected at once
   An early bench reported the largest current twice because both output
   loads were selected together. The bench now selects one at a time.

Operating points in the wrong state
   ``.op`` found false states of the self-biased loop. Every bias figure is
   now taken from a transient.

Error amplifier and ready latch
-------------------------------

Ready latch set at power-up
   The comparator floated while the bias came up and set the latch before the
   output had moved. The set device is now gated by ``bgood``, which follows
   the bias with a delay of about 3 us (MPBG into CBG), the weak reset no
   longer depends on the bias (MPW1, MPW2 with grounded gates) and CRST lifts
   ``nready`` with the supply so that ``ready`` starts low.

Comparator idle currents grew at 5.0 V
   With L = 1 um and no cascode, drain-induced barrier lowering raised the
   comparator's idle currents and moved its trip level with the supply. Its
   devices are now at L = 2 um with cascodes (MPRC), as are the references.

Light-load unity-gain frequency too low at 30 mA
   At ss_cold the supply rejection at 10 kHz was 38.6 dB (``psrr``), because
   the unity-gain frequency at 30 mA stayed near 0.8 MHz. The adaptive tail
   (MNTA) and folding current (MNFA) now take twice the replica current, with
   their limiters (MNTL, MNFL) doubled too. The rejection is now 42.2 dB at
   ss_cold, and the light-load unity-gain frequency is unchanged.

Output offset under mismatch
   With 20 fixed-seed samples at tt the output reached 1.877 V
   (``regulation``, sample 11) and its sigma was 22 mV. The current sources
   of the folded cascode, not the pair, set most of the offset, because the
   amplifier runs at only about 12 uS. The pair, the folding sources and the
   output mirror now have four times the area at the same W/L, which brought
   the highest sample to 1.853 V and the sigma to 16 mV. The hot corners still
   miss (see ``signoff/pending``).

Buffer and transient paths
--------------------------

Adaptive bias latched up during start-up
   With the pass device saturated during start-up, the replica current raised
   the buffer bias, which pulled ``pg`` lower and raised the replica current
   further. The buffer now has a fixed bias of its own, and each adaptive
   current has a limiter.

Cascode bias deadlock
   ``vcp`` was derived from ``nbb`` and ``nbb`` depended on ``vcp``, so both
   could rest at zero. ``vcp`` is now derived from ``vcn``.

Ready edge kicked the cascode bias
   The rising ``ready`` coupled into ``vcn`` and disturbed the output. MIM
   decoupling (CDVN, CDVP, CDNB, CDPB) holds the bias nodes.

Start-up pull-down overshot
   An early pull-down on ``pg`` during start-up drove the output to 3.2 V.
   It was removed.

PMOS-referenced undershoot detector tripped on the supply ramp
   A detector referred to ``vin`` lagged the ramp by the time constant times
   the slope, about 0.5 V, and fed the output. The detectors are referred to
   ground.

High-pass held the start-up offset for milliseconds
   A pseudo-resistor as the high-pass resistance left the coupling nodes
   offset long after start-up. Each detector uses 1 Mohm of res_high_po.

Rail-to-rail paths limit-cycled
   With comparators that switched each path fully on or off, the feed and sink
   paths triggered each other and the output swung between 1 and 2.8 V at
   about 20 MHz at 5.0 V, also with lower trip levels. The paths are now
   proportional current-mode paths whose current is bounded and tapers to zero
   as the output recovers.

Detectors slow at the hot corners
   At ss_hot the undershoot was 249 mV and the overshoot 221 mV
   (``load_step``, 2.3 V). The comparator's trip level is the idle ratio times
   n kT/q, 2 to 1 then, so it doubled from cold to hot, and its 3 uA threshold
   slewed ``y0`` slowly. The ratio is now 4 to 3 and the currents are four
   times larger (12 uA threshold on the undershoot side, 16 uA on the
   overshoot side). The worst load step is now 179 mV (ff_hot, 2.3 V) and the
   idle current rose by 16 uA.

Pass device and load
--------------------

Pass device over the model's width range
   One instance of 4.5 mm fell outside the model's bins. It is nine instances
   of W = 500 um in 50 fingers.

Load capacitance ten times too small
   The kit's cap_mim_m3_1 ignores MF, so the first bench load was 20 pF. It is
   now ten copies through ``m``.

Benches
-------

DC sweeps found false points
   A DC sweep of the whole regulator stepped gmin at nearly every point and
   returned isolated false solutions (-0.81 V at 3.215 V input, ss_cold), so
   dropout read 1458 mV. ``regulation`` and ``dropout`` are now slow transient
   ramps of the supply after a normal start-up.

Line ramp kink read as a regulation error
   The first regulation ramp (0.1 V/us) dipped the light-load output by 22 mV
   at each corner of the ramp. The ramp is now 25 mV/us, which keeps the
   dynamic error near 1 mV.
