Dead-state recovery at ff, 85 C with passives high
==================================================

The core_handoff bench forces the core into the dead state (both ramps at the rail, q and qb
low) and counts hand-offs after the detector has acted. At tt, ss_cold, ff_hot and every
crossing but one the core recovers within 0.1 us. At ff, 85 C and 1.89 V with passives high
it does not: the detector resets both ramps only until q and qb start to rise, then the
input current, the detector's pull-down and the latch settle in a balanced state with q, qb
and det near 0.6 V and both ramps just above the trip point. The detector is a negative
feedback loop around the dead state, so it can rest where it just balances the input
current.

Three changes were tried and taken out again, because each broke recovery at a corner that
passed before:

1. The detector reset ramp 2 alone, as the kick does. ramp 1 then stayed above the trip
   point, because its reset waits for q to pass the reset buffer's threshold, and q rested
   near 0.85 V. Recovery failed at ff_hot.
2. det drove a skewed inverter (trip near 0.4 V) that lifted q through a small pfet. The loop
   then oscillated around the same balanced state at tt, ff_hot and sf.
3. The inverter's buffered output drove stronger ramp resets (1/0.3), and a weak pfet held
   det up while the inverter was tripped. The reset pulse still ended within 5 ns, as soon as
   q and qb began to rise, with the ramp banks behind Rz still charged above the trip point.

The case stays open. A fix needs the detector's action to last until both banks are
discharged, for example a one-shot of fixed length, and is left for the next change to the
core. It is listed in signoff/pending and in doc/crossings.rst.
