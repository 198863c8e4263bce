weatherproof-ldo datasheet
==========================

weatherproof-ldo is a 1.8 V low-dropout regulator for SKY130 that needs no
external capacitor. It feeds a sensor front end with up to 50 mA from a 2.3 to
5.0 V rail, and its only output capacitance is 200 pF of on-chip MIM. A
folded-cascode error amplifier drives a class-AB current buffer, which slews
the gate of a PMOS pass device with far more current than it draws at rest.
During a load step four transient paths, driven by AC-coupled detectors on the
sense line, discharge or charge the pass gate and feed or sink the output, so
the output moves little on a 300 ns step without an external capacitor. Every
device is a 5 V g5v0d10v5 transistor, a res_high_po resistor or a
cap_mim_m3_1 capacitor.

Block diagram
-------------

.. code-block:: text

    VIN ───┬────────────┬──────────────────┬─────────────────────┬───────────
           │            │                  │                     │
      ┌────┴─────┐ ┌────┴─────┐  iea  ┌────┴───────┐   pg   ┌───┴──────┐
      │ ldo_bias ├►│ ldo_ea   ├──────►│ ldo_buffer ├───┬───►│ ldo_pass ├─┬─ VOUT
      └──────────┘ │ + -      │◄──────┤ class-AB   │   Cm   └──────────┘ │
                   └─┬─┬──────┘ iadapt│ 4 paths    ├───┴─ out ───────────┤
     VREF ───────────┘ │   ready      └─────┬──────┘                     │
                       fb                   │ sense        200 pF, load
                       │                    │
                       └── ldo_divider ◄────┴────────────── VSENSE ◄── tied to VOUT

The amplifier compares the divided sense voltage with ``vref`` and drives its
output current into the buffer input. The buffer amplifies it about twice
into the pass gate ``pg``, and the Miller capacitor Cm from ``pg`` to the
output sets the dominant pole. A replica of the pass device at 1/200 of its
width raises the amplifier and buffer bias with the load. A slow window
comparator lets the overshoot paths act only while the feedback is above 0.98
``vref`` and the undershoot paths only while it is below 1.02 ``vref``, and a
``ready`` latch holds all four off until the output first reaches 0.95 of its
value.

Pins
----

=========== ========= ===========================================================
Pin         Direction Function
=========== ========= ===========================================================
``vin``     supply    input rail, 2.3 to 5.0 V
``vout``    output    regulated output, drain of the pass device, Cm and the feed
                      and sink devices
``vsense``  input     Kelvin sense of the output at the load, divider top and
                      transient detectors
``vref``    input     1.2 V reference, from a source of up to 10 kohm
``gnd``     supply    ground
=========== ========= ===========================================================

Operating conditions
--------------------

============================ ==================================================
Input voltage                2.3 to 5.0 V
Load current                 0.1 to 50 mA
Load capacitance             200 pF on chip (the loop is designed for it)
Reference                    1.2 V through 10 kohm
Temperature                  -40 to 125 C
Supply ramp at power-up      10 us or slower
Time at 30 mA in a train     0.5 us or longer, between load edges of 300 ns
Time at 1 mA after a release 1.5 us or longer, between load edges of 300 ns
============================ ==================================================

The load-step figures in the tables below are for a step from a settled load.
The 200 mV limits on undershoot and overshoot also hold for a train of 1 to 30
to 1 mA steps that stays at least 0.5 us at 30 mA and at least 1.5 us at 1 mA
after each release. Six pulses with those times, followed by a held step, give
at most 122.5 mV of undershoot and 131.5 mV of overshoot over every corner at
2.3 and 5.0 V, and at most 97.6 mV and 153.6 mV over eight fixed-seed mismatch
samples at ff_hot and 5.0 V (the points of rows ``undershoot_train``,
``overshoot_train``, ``undershoot_train_mismatch`` and
``overshoot_train_mismatch``, bench ``load_train``, extracted core, run by
``make train-sweep`` on commit 61cf8fe). That run sweeps the time at 1 mA from
0.7 to 2 us with 0.5 us at 30 mA, and the time at 30 mA from 0.25 to 1 us with
1.5 us at 1 mA. At 0.9 us at 1 mA the worst sample gives 151.3 mV, and from
1.1 us on every sample gives the same undershoot as at 2 us; 1.5 us leaves a
margin, because the undershoot climbs steeply below 1.1 us. With 1.5 us at 1
mA, every time at 30 mA from 0.25 to 1 us meets both limits at every corner
and over the mismatch samples (at most 122.5 mV and 131.5 mV over the corners,
97.6 mV and 153.9 mV with mismatch), so 0.5 us is twice the least time tried.

A shorter time at 1 mA fails. After each release the feedback stays above 1.02
``vref`` for more than a microsecond. In mismatch sample 2 the slow window
comparator trips on it and pulls ``under_enable`` low from about 0.9 to 1.2 us
after the release begins, and a rise in that time finds the undershoot paths
disabled; without mismatch ``under_enable`` stays high at ff_hot and 5.0 V
(one run of the deck of commit 61cf8fe with the enables also saved, extracted
core, samples 1 and 2). So 0.5 us at 30 mA with 0.7 us at 1 mA fails the
200 mV limit at ff_hot and 5.0 V with mismatch, in three of the eight samples
of the same sweep (259.7 to 306.8 mV), although the nominal circuit meets it
there with 90.7 mV (row ``undershoot_train_short``). A train with 0.25 us at
each level fails at ff_hot and 5.0 V without mismatch (row
``undershoot_train_fast``). Both are kept as failing cases in the open items.

Electrical characteristics
--------------------------

The table below comes from the sign-off run named in its first line. Every
figure simulates the extracted layout of ``ldo_bias``, ``ldo_ea`` and
``ldo_buffer`` (capacitance only) with the schematics of ``ldo_pass`` and
``ldo_divider`` and their wire loads. Min and max are taken over the five
corners (tt; ss and ff at -40 and 125 C) and every supply and load that the
row names, typ at tt, with one value for each supply or load that the row
runs there. The mismatch rows take fixed-seed samples at every corner.

.. include:: characteristics.rst

The second table compares the behavioural model with the transistors on the
same load step (1 to 30 mA and back, 300 ns edges) at each corner's own
supply. The model's parameters are fitted at that corner by the model bench,
and its phase margins and unity-gain frequencies are the model's own. The
model reads the loop less stable than the transistors do. At tt its phase
margin at 50 mA is 45.2 degrees, while the transistors' worst over every
corner, supply and load is 61.4 degrees, both in the CI run on commit
1207720. The model's class-AB coupling adds to the buffer's gain at high
frequencies, and its adaptive bias is interpolated between the 1 and 30 mA fits
(design notes, "Model error grew with the temperature-dependent tail"). The
CI run's model undershoot is 210.1 % off the transistors' at ss_cold, 16.9 %
at ff_cold and 19.3 % at ff_hot, misses of the stretch row that have not
been looked into. Use the model for load-step and large-signal work, and the
transistors for stability.

Typical curves
--------------

The curves are from ``make curves`` on the tree of commit 23a814f, which runs
each bench at tt (27 C) on the extracted core, at 3.3 V unless the caption
names another supply, and plots it with ``scripts/curves.tcl``. Every figure
in a caption is printed in the logs of that run.

.. image:: curve_load_step.png

Load step, 1 to 30 mA and back in 300 ns (benches ``load_step`` and
``load_step_off``). With the transient paths the undershoot is 79.7 mV against
213.7 mV with them held off, and the overshoot is 80.8 mV against 160.6 mV.
While the load rises the paths act in bursts, so the output rings about its
level until the edge has passed. After the release edge the output dips below
its level before it settles, with and without the paths.

.. image:: curve_loop.png

Loop gain with the loop broken between ``vout`` and ``vsense`` (bench
``loop``). At 0.1 mA the unity-gain frequency is 213 kHz with 77.0 degrees of
phase margin and 18.8 dB of gain margin. At 50 mA it is 1.79 MHz with 65.6
degrees and 15.1 dB.

.. image:: curve_psrr.png

Supply rejection at 30 mA, 3.0 and 5.0 V (bench ``psrr``, swept from 100 Hz).
It is 46.6 and 47.3 dB at 10 kHz and 5.7 and 6.2 dB at 1 MHz. Above 1 MHz the
rejection falls through 0 dB and stays near it, slightly negative over part
of the band, so supply ripple there reaches the output unattenuated or
amplified.

.. image:: curve_dropout.png

Output against input at 50 mA (bench ``dropout``). The dropout voltage is
176.7 mV.

.. image:: curve_startup.png

Start-up from a 10 us supply ramp (bench ``startup``). The output settles in
13.2 us at 0.1 mA and 9.5 us at 50 mA, with 0.06 and 17.4 mV of overshoot.

Layout
------

The three core cells are drawn by one Magic script each, placing the kit's
device generators. The pass device and the divider are not drawn yet.

.. image:: layout_ldo_bias.png

.. image:: layout_ldo_ea.png

.. image:: layout_ldo_buffer.png

Model records
-------------

The records below are too long for CI and come from the Verilog-A model alone
(``model/ldo.va``, fitted at tt and 3.3 V). Loads below 1 mA and above 30 mA
lie outside the two points the model's adaptive bias is fitted at, so they
extrapolate it. They were made with ``make model-records`` on commit f3ba241,
before the 3.2 pF detectors, the pull-up gate change, the four-pole path lags
and the 1 ns time step of the load steps, and have not been remade since, so
they describe that earlier circuit at a 10 ns step.
There the model's undershoot on the 1 to 30 mA step was within 13.2 % of the
transistors' and its overshoot 80 % high (119.5 against 66.2 mV). On the
present circuit the model bench at tt gives 13.5 % on the undershoot and
21.1 % on the overshoot (CI run on commit 1207720).

.. include:: model_records.rst

Integration
-----------

Route ``vsense`` as its own wire to the point of the load where the voltage
matters, and tie it to ``vout`` there. The divider and the four detectors read
this line, and ``vout`` carries the load current, so a shared wire adds its
drop to the output error and delays the detectors.

The loop and the transient paths are designed for the 200 pF of on-chip
output capacitance. Much more capacitance slows the detectors' view of a step
and lowers the output pole, and much less moves the output faster than the
paths can follow. Neither is characterised.

Below 2.3 V of input the pass device leaves saturation, the amplifier
saturates and the output follows the input less the dropout voltage. A dip of
the input to 2.0 V at 50 mA recovers once the input returns. The output is
back within 1.746 to 1.854 V 0.34 to 0.83 us after the return starts at nine
of the ten corners and supplies, and 5.03 us at ss_cold and 5.0 V (row
``brownout_recovery``, extracted core, CI run on commit 1207720), which is
listed in the open items. Loads above 50 mA are not limited: the regulator has no current
limit, and the output falls out of regulation once the pass device reaches
triode. The ``ready`` latch stays set once the output is up, and each side of
the transient paths is enabled by the window comparator.

Open items
----------

The following rows of the specification or of the project are not met on the
extracted core, and are listed with their worst figure in ``signoff/pending``.
They are not signed off.

.. include:: ../signoff/pending
   :literal:
