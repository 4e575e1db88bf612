Burst of short periods at wake-up
=================================

Failure
-------

The first power-down held the photodiode pin ipd at vss through the clamp, cut the cascode gate
and the replica leg, and let the whole mirror go at once when en rose. At 1 uA and tt (wake_up
bench on the schematic, before the output switch) fout made 24 edges in the first 60 ns after
en rose, half periods of 1 to 3 ns, and settled only 0.68 us later. The wake-up row, which
looks for the first edge followed by two settled half periods, read 0.68 us and was met; the
first whole period read 99.6% short of the settled one.

Cause
-----

ipd is also the gate of the mirror pair. It starts at vss and must rise to its operating
point, about 0.85 V at 1 uA and tt, across the photodiode's 2 pF and some 5 pF of mirror gate.
All of that charge, some 6 pC, passes through the input leg, and the output leg copies it into
ramps that take 0.5 pC a half period at 1 uA: twelve short half periods. No sizing of the clamp or the cascode gate changes
that charge: it is the price of holding the photodiode at zero bias on the mirror's input node.

Fix
---

The output leg's current is steered to vss while en is low and for about 0.5 us after en rises
(a long pfet and a MIM in the mirror time it), and then to iout, so the charge of ipd goes to
vss and the output devices already sit at their operating point when they turn to the ramps.
en falling steers the output away again within a few gate delays.

A first try blocked the output leg instead: the output cascode had a gate of its own, held at
vdd and joined to the shared gate by a transmission gate at the end of the wait. Joining a
node at vdd to the cascode bias shared the charge of the two cascode gates and lifted the bias
from 0.63 to 1.33 V, which shut both legs for 0.5 us; the first period read 38% off. A series
switch at the output with the leg blocked behind it did better, 9.7% off, but the output leg's
drain nodes and the channel of the output devices, in triode while blocked, released their
charge into ramp 2 at the join and took it to 85% of the trip point at once. Steering the
current into a dump keeps the leg in saturation throughout, and the first whole period after
en rises is now within 2.2% of the settled one on the extracted core at tt, ss_cold and ff_hot
(wake_up bench, own row wake_first_period, limit 10%).
