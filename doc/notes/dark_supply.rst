Supply current with a ramp at the trip point
============================================

A ramp that rests near the trip point, in the dark or at a nanoampere, leaves its NOR output
at mid-supply. Every gate on that output then conducts crossover current, not only the NOR's
ramp-side pair. With the first buffered copies of q and qb (0.42/0.15 and 0.84/0.15 first
stages) the dark_supply bench read 79.9 uA at ff_hot on the schematic, against 80 uA. First
stages of 0.42/0.5 brought it to 48.9 uA.

The bench averages the supply current over 200 ns windows. A plain maximum over the sweep
caught the latch's switching spikes (99 uA at ff_hot) rather than a current that a resting
ramp draws.
