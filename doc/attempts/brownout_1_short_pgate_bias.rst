Brownout recovery, attempt 1: shorter pull-up gate bias and a pull-up from the supply slope
===========================================================================================

Change
   RPG1 and RPG2 of ``ldo_buffer`` went from L = 270 to 75 um (about
   500 to 140 kohm in all), so that ``pgate`` follows the supply through
   CC's time constant of about 0.14 us instead of 0.5 us. Alone, this left
   ``pg`` behind the 10 us start-up ramp at 5.0 V. A pull-up from the supply
   slope was added for it: CSR (1 pF, 22.4 um) from ``vin`` into the sense
   diode MNSR (1/1), held just below conduction by MPSRB (1/8 from
   ``ibias``), and MNSRM (2/1) sinks twice the diode current from ``pud``,
   so MPPU lifts ``pg`` by about 7 uA at 0.5 V/us. At rest MNSRM stays
   inside the MPUS dead zone. In the layout the RP chain is six segments of
   25 um, the three devices stand in the right half of the first two rows
   and CSR in the third capacitor row. ``signoff run signoff/core.toml -j 3``
   ended SIGNOFF PASS (DRC, LVS and extraction).

Runs
   Before the change, ``signoff sim signoff/ldo.toml brownout --corner ss_hot
   --at vdd=5.0 --schematic -j 3``, ``signoff sim signoff/ldo.toml psrr
   --corner ss_cold --at vdd=5.0 --schematic -j 3`` and ``signoff sim
   signoff/ldo.toml buffer --corner ff_cold -j 3`` (extracted buffer).

   With RPG1 and RPG2 at 75 um only, on the schematic: ``brownout`` at
   tt, ss_cold, ss_hot, ff_cold and ff_hot, 2.3 and 5.0 V, ``psrr`` at
   ss_cold and 5.0 V, ``load_step`` at the five corners, 2.3 and 5.0 V,
   ``load_step --corner ss_hot --at vdd=5.0 --samples 10``, ``loop --corner
   ff_hot`` and ``startup --corner ff_hot,ss_hot``, each as ``signoff sim
   signoff/ldo.toml BENCH ... --schematic -j 3`` (``-j 2`` for ``loop`` and
   ``startup``).

   With the supply-slope pull-up as well, on the schematic, each with
   ``--schematic -j 3``: ``startup --corner ff_hot,ss_hot --at vdd=5.0``,
   ``brownout --corner ss_hot,ff_hot --at vdd=5.0``, ``psrr --corner ss_cold
   --at vdd=5.0``, ``loop --corner ff_hot``, ``brownout --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.3,5.0``, ``buffer --corner
   ff_cold,ff_hot``, ``startup --corner ff_hot,ss_hot``, ``load_step --corner
   ss_hot --at vdd=5.0 --samples 10`` and ``load_step --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.3,5.0``. On the extracted core
   (``ldo_pass`` and ``ldo_divider`` from their schematics): ``signoff sim
   signoff/ldo.toml brownout --corner ss_hot --at vdd=5.0 -j 3`` and
   ``signoff sim signoff/ldo.toml load_step --corner ss_hot --at vdd=5.0
   --samples 10 -j 3``.

Result

   ================================= ============= ============== ============== ==========
   Figure                            before, sch.  short RC only, with slope     limit
                                                   sch.           pull-up, sch.
   ================================= ============= ============== ============== ==========
   Brownout recovery, worst          7.08 us,      0.77 us,       0.71 us,       1 us max
                                     ss_hot 5.0 V  ss_hot 5.0 V   ss_hot 5.0 V
   Brownout overshoot, worst         61.6 mV at    98.0 mV,       95.0 mV,       180 mV max
                                     ss_hot 5.0 V  ff_hot 2.3 V   ff_hot 2.3 V
   Start-up overshoot, ff_hot,       96.1 mV (1)   669.0 mV       100.1 mV       180 mV max
   0.1 mA, 5.0 V
   Start-up overshoot, ss_hot,       not run       865.8 mV       0.2 mV         180 mV max
   0.1 mA, 5.0 V
   ``psrr_10k``, ss_cold, 5.0 V      45.3 dB       47.8 dB        47.8 dB        40 dB min
   ``psrr_1m``, ss_cold, 5.0 V       7.33 dB       6.57 dB        6.56 dB        20 dB min
   Undershoot, worst                 97.1 mV (1)   97.1 mV,       97.1 mV,       200 mV max
                                                   ss_hot 2.3 V   ss_hot 2.3 V
   Overshoot, worst                  120.2 mV (1)  110.6 mV,      110.2 mV,      200 mV max
                                                   ff_hot 2.3 V   ff_hot 2.3 V
   ``undershoot_light``, worst       192.3 mV (1)  192.3 mV       192.3 mV       200 mV max
   Ten samples, ss_hot, 5.0 V,       72.2 to 84.1  72.2 to 84.1   72.2 to 84.1
   undershoot, mV
   Ten samples, ss_hot, 5.0 V,       63.5 to       66.8 to        62.3 to
   overshoot, mV                     100.4 (1)     100.0          100.4
   Phase margin, ff_hot, worst       54.3 deg (1)  65.7 deg       65.7 deg       45 deg min
   ``buffer`` ``ipu_peak_ua``,       113.4 uA      not run        66.2 uA
   ff_cold                           (extracted)
   ================================= ============= ============== ============== ==========

   (1) from the record of the detector change
   (``detector_1_coupling_weak_diode.rst``), schematic.

   With the supply-slope pull-up the brownout recovery is 0.30 to 0.71 us at
   every corner at 2.3 and 5.0 V on the schematic, and 0.83 us at ss_hot and
   5.0 V on the extracted core, so the row is met. Every start-up row at
   ff_hot and ss_hot is met (20.6 us at worst, ss_hot, 0.1 mA, 2.3 V). The
   class-AB peak of ``buffer`` fell because the faster RC gives the input
   swing on ``pgate`` less time; the sustained ``ipu_max_ua`` is 6.9 uA at
   ff_cold (7.0 before). On the extracted core the ten samples at ss_hot
   and 5.0 V give 81.5 to 88.3 mV of undershoot and 85.4 to 114.4 mV of
   overshoot (82.1 to 100.7 and 89.5 to 123.5 mV in the record of the
   detector change), and every sample is flat before the release edge and
   settled within 2 us after it, with no ringing. Not run on the extracted
   core: ``load_step`` at the five corners, ``loop``, ``psrr``,
   ``startup`` and ``brownout`` at the corners other than ss_hot. Kept.
