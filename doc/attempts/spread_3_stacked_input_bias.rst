Output spread, attempt 3: stacked input bias device
===================================================

Change
   MPIN of ``ldo_buffer`` as MPIN1 and MPIN2 in series, each two fingers of
   5.2/2 um (four units of MPAB's finger at the W/L of MPIN), MPO and MPAB
   unchanged, in the schematic and the layout. DRC and LVS clean.

Runs
   As for attempt 1.

Result

   ============================== ============= ============= =========
   Figure                         present       attempt       limit
   ============================== ============= ============= =========
   high 3-sigma, ss_hot / ff_hot  1.861 / 1.861 1.840 / 1.841 1.854 V
   sigma, ss_hot / ff_hot         12.6 / 12.0   9.5 / 9.5     14 mV
   low 3-sigma, ss_hot / ff_hot   met           1.774 / 1.779 1.746 V
   overshoot, ff_hot, 5.0 V       149.3         152.0         150 mV
   phase margin                   57.6          57.7          45 deg
   ============================== ============= ============= =========

   The stack halved the input offset at 125 C (7.0 against 13.9 mV at
   ss_hot, 0.1 mA and 5.0 V) and ``loop`` kept every point. The overshoot
   at ff_hot and 5.0 V is read from the 1 mA level, which this offset lifts:
   the level fell from 1.8117 to 1.8049 V while the peak fell by only
   4.1 mV, so the overshoot margin row was missed by 2 mV. Not kept.

Analysis
   The amplifier sinks the error of the buffer's bias mirror at a light-load
   gm of 8 to 10 uS, which sets both the 21 mV systematic offset at 0.1 mA
   and most of the spread. The same sink holds the positive loop through the
   adaptive bias below unity, and the overshoot margin row is measured from
   the level that the offset lifts, so each change that removes the offset
   breaks one of the two (design notes, "Light-load offset from the
   buffer's bias mirror").
