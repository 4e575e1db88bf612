Trim array parasitics
=====================

The first layout kept one switch a bit, as the schematic had it. Every group's bottom plates
then reached their switch through lines below the rows, a metal3 bus beside the array and a
track in the core's channel. Those nets carried 25 to 107 fF to vss and to each other. An off
group is its units in series with that parasitic, so the lower bits lost most of their weight
while the upper bits kept theirs. On the extracted core the step from code 15 to 16 was 3.3%
(limit 1.2%), the step from 31 to 32 only 1.2%, and the trim range shrank by a third.

Each unit now has its own 0.42/0.15 nfet below it, with its drain on the unit's bottom plate.
The bottom-plate node is local to the unit, so every unit and switch is alike and the bits
stay binary. The long lines, buses and tracks carry the trim bits to the switch gates, where
their capacitance does not matter. The extracted step is at most 0.90% at tt.
