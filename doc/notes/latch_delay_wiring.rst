Latch delay on the extracted core
=================================

The first extraction of the drawn core read 47 to 68 fF of wiring on q and qb, and the residual
dead time at 10 uA rose from within 0.1 ns on the schematic to 3.3 to 5.3 ns. The ramp-side
nfet of each NOR is small (F2), so qb leaves the supply slowly while the ramp passes the trip
point, and that slope-limited part of the delay grows with the load. On the schematic at tt,
40 fF more on each output added 3.4 ns.

The fix has three parts:

1. The reset drivers and the detector hang on buffered copies of q and qb (qd, qbd), whose
   first stages are 0.42/0.5 devices, so their crossover current stays small while an output
   rests at mid-supply in the dark.
2. The ramp-side devices are 1.5 times wider (pfet 1.26/0.6, nfet 0.63/0.5) and the
   cross-coupled pfets are 1.5/0.35 instead of 4/0.35. The ramp-side pfet in series sets the
   pull-up, so the wide cross-coupled pfet only loaded the other output.
3. In the layout, the latch, the steering switches and the buffers sit together, and q, qb,
   ramp1 and ramp2 each keep a channel track of their own.

The extracted outputs now carry 35 and 39 fF. Rz was lengthened to 52.4 um for the remaining
delay, and the residual reads -0.04, 0.09 and 0.02 ns at tt, ss_cold and ff_hot on the
extracted core. At the passives crossings Rz C and the latch delay part, and the residual
reads -1.64 ns (ff, 85 C, passives high) and +2.01 ns (ss, -40 C, passives low). These
crossings are listed in signoff/pending.

Later the trim buses left the channel for a metal2 line under the arrays, and the channel went
from 27 tracks to 21. The lighter wiring moved the residual to -0.54 to -0.85 ns (the run of
signoff/empico_core.toml at tt, ss_cold and ff_hot), and Rz was shortened to 47.2 um. The same
configuration then read -0.18, -0.04 and -0.05 ns at tt, ss_cold and ff_hot on the extracted
core.
