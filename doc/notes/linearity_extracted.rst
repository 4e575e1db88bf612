Linearity on the extracted core
===============================

On the schematic the linearity error from 0.1 to 10 uA was 0.10 to 0.11% at the three CI
corners. The first extracted core read 2.2 to 3.3%, against a limit of 2%.

Failing case
------------

`signoff sim signoff/empico.toml linearity --corner tt` on the extracted core (Rz 47.2 um)
read, as frequency over current in MHz/uA: 1.0130 at 0.1 uA, 1.0114 at 0.2, 1.0064 at 0.5,
1.0017 at 1, 0.9934 at 2, 0.9868 at 3, 0.9829 at 5 and 0.9872 at 10 uA. The best-fit line
through the origin is 0.9867 MHz/uA and the error is +2.66% at 0.1 uA.

Cause
-----

The charge of one half period was followed through the core in the core fixture
(core_fixture.spice) on a copy of the extracted netlist, tt, code 24, with zero-volt sources in
series with the steering switch, the reset switch and Rz of ramp 1. Over the time ramp 1
charges, from the fall of q to its rise:

.. list-table::
   :header-rows: 1

   * - Input
     - From the mirror
     - Into ramp 1
     - Out through reset 1
     - Into bank 1
   * - 0.1 uA
     - 491.4 fC
     - 492.3 fC
     - 8.4 fC
     - 465.6 fC
   * - 1 uA
     - 497.7 fC
     - 497.7 fC
     - 11.6 fC
     - 467.5 fC
   * - 5 uA
     - 511.3 fC
     - 502.9 fC
     - 21.5 fC
     - 464.4 fC

The bank swing is the same at every current, and the charge that the reset switch takes from
a ramp that is already charging grows with the current. The waveforms at 5 uA show why. When
q falls, the steering switch of ramp 1 (gate on q) conducts within 1.4 ns, while the reset of
ramp 1 lets go only after q has passed through its buffered copy qd, the inverter reset1b and
the reset driver, about 3 ns after q. For that 1.6 ns the input node, which rose to 1.44 V
while neither steering switch conducted, empties into ramp 1 at up to 21 uA and the reset
switch passes all of it to ground. On the schematic the buffers were light and the overlap
short; the drawn wiring on qd and qbd (34 and 36 fF) stretched it.

Fix
---

Each reset driver now takes the far output through an inverter of its own (qf from q, qbf
from qb) in place of the buffered copy and reset1b, which are gone. The reset is still the AND
of the far output high and the near output low, so it asserts only on a settled flip, but it
lets go two stages after q instead of four. The inverter's pfet is short, for the release, and
its nfet long, so that it draws little while a ramp parks an output mid-rail (with a short
nfet the dark supply read 78 uA at ff_hot). In the same accounting, with short nfets, the reset
takes 0.3, 0.4 and 1.0 fC at 0.1, 1 and 5 uA, and the charge from the mirror is 483.2, 485.3
and 490.4 fC. The remaining rise with current is close to a fixed dead time, which Rz cancels.

Without the loss the dead time is shorter, so Rz came down from 46.4 to 42.2 um. Whole-circuit
linearity on the extracted core then read 1.24, 1.79 and 1.03% at tt, ss_cold and ff_hot
(`signoff sim signoff/empico.toml linearity`, short nfets in the inverters). The dead time now
differs more between the corners than Rz C does: the residual is -0.26, +0.49 and -0.50 ns at
tt, ss_cold and ff_hot in `signoff run signoff/empico_core.toml`, against 0.3 ns, and the row
stands in signoff/pending. Rz is set between the two ends, because a longer Rz that helps
ss_cold moves ff_hot further out.

Attempts before the cause was found
-----------------------------------

1. Buffered copies of q and qb for the reset drivers and the detector, ramp-side NOR devices
   1.5 times wider, and a compact placement around the latch (doc/notes/latch_delay_wiring.rst):
   linearity 2.2 to 3.3% at tt, ss_cold and ff_hot.
2. Trim buses taken out of the channel to a metal2 line under the arrays, and Rz shortened
   from 52.4 to 47.2 um: linearity 2.66% at tt.
3. Each reset driver made a C-element, so that the starting ramp's reset lets go only once
   both outputs have settled: +3.1% at 0.1 uA over 1 uA in the core fixture. That made the
   overlap longer, not shorter. Not kept.
