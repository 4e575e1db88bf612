Linearity at ss_cold and at the passives crossing
=================================================

Failure
-------

With the core extracted at commit 7cc9a24, the whole-circuit linearity error from 0.1 to 10 uA
read 1.81% at ss_cold and 3.02% at ss, -40 C, 1.71 V with passives low (limit 2%). The gain
fell from 0.1 to 5 uA by 2 to 4% and rose again above 5 uA, a shape that no constant dead time
can give.

Cause
-----

The latch's delay depends on the ramp's slope: a slow ramp passes the trip point slowly, so the
NOR output leaves the supply slowly before the latch regenerates, and the charge of one half
period grows with the current. Rz C cancels only the part of the delay that does not depend
on the slope. The extraction put 34 and 38 fF of wiring on q and qb, and 32 to 43 fF on each
buffered copy, because every load of the latch outputs reached them through a stub across the
whole 23-track channel. On a copy of the extracted netlist with that wiring taken off, the gain
from 0.1 to 1 uA was flat within 0.3%.

Attempts
--------

Each attempt was drawn, extracted and simulated with ``signoff sim`` of the linearity bench on
a copy of the configuration that points at the attempt's layout and schematic. The first three
used the linearity bench of commit 7cc9a24, whose reading of a latch flip moved by up to 3 ns
with the simulator's default truncation tolerance, so its figures scatter by about 0.2%. The
kept design was read again with the bench that followed (truncation tolerance 1, each point
started powered).

.. list-table:: Linearity error (%), extracted core
   :header-rows: 1

   * - Attempt
     - Rz poly (um)
     - ss_cold
     - ss_cold_passives_low
     - Notes
   * - 1: bank switches (bank_reset.rst), layout unchanged
     - 49
     - 1.50
     - 3.39
     - 40 um: 2.90 and 4.53
   * - 2: q and qb split in the channel, latch loads and reset drivers beside the latch
     - 40
     - 1.65
     - 1.50
     - 34 um: 1.00 and 1.93; 37 um: 1.37, 1.54, and 1.33 at ff_hot_passives_high
   * - 3: as 2, with each buffered copy taken from the far-output inverter (qf, qbf) in place
       of its own first stage
     - 40
     - 1.95
     - 1.14
     - 34 um: 1.22 and 1.75; dark supply 81 uA at ff_hot (limit 80), 77 uA once the copies'
       inverters were long-channel

Attempt 2 took the wiring on q and qb from 34 and 38 fF to 15 and 20 fF, on qf and qbf from
33 to 18 fF and on the resets from 30 to 15 fF, and halved the droop from 0.1 to 5 uA.
Attempt 3 took 3.6 fF of gates off each output but loaded qf and qbf, and it gave no better
balance between the two corners while it raised the dark supply, so it was not kept.

Fix
---

Attempt 2 is kept with 36 um of poly in Rz. With the later bench it reads 1.27% at ss_cold and
1.72% at the passives crossing; 37 um read 1.41% and 1.49% but left the core's residual dead
time at ss_cold at 0.30 to 0.40 ns, against its 0.3 ns row. The two corners pull Rz apart
because the poly and the MIM plates move together with the passives while the latch delay
follows the transistors. Linearity at both crossings of passives against transistors is held
as a row in signoff/empico_passives.toml.

An all-poly Rz was weighed again with the smaller delay. The transistor part of Rz is what
follows the transistor corner, and the crossings above part because the passives move without
the transistors, so an all-poly Rz would widen that spread, and it was not drawn.
