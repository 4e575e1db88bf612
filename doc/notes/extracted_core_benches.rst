Benches on the extracted core
=============================

Both faults below came from the first CI run with the core extracted from its layout, on
2026-12-24. Neither was in the circuit.

Reset current at ff_hot
  reset_at_flip read 43.3 nA at ff_hot against 10 nA (0.05 nA at tt). The bench reads the
  current through a copy of the reset switch whose gate and drain follow reset1 and ramp1,
  because the extracted netlist names its devices differently. With trapezoidal integration
  that current alternated between +46 and -46 nA from one time step to the next, while its
  mean over the window was 0.6 nA. The core fixture now integrates with Gear, as the
  whole-circuit fixture already did, and the same run reads 0.06 nA at ff_hot.

Benches that did not finish
  linearity (all three corners) and trim_step (tt) ran past signoff's 30 minute time-out
  with all eight cores loaded, and the whole CI run took 82 minutes and 560 CPU minutes. A
  transient of the whole circuit costs about 1.4 times as much on the extracted core as on
  the schematic (35 against 25 s for 16 us at 1 uA, one thread), and most runs repeat the trim
  search. The search now fits a line to 1/gain against the code and needs four trials where
  the bit-by-bit search needed eight, each trial reads three periods after 3 us in place of
  eight after 4 us, and the drift bench stops after the third trial. trim_step simulates the
  bit weights and the codes either side of the largest predicted steps (about 12 codes)
  instead of all 64. The linearity points above 1 uA settle for less time, and read 8
  periods where they read 16. Dead-state recovery moved from core_handoff to a bench of its
  own, core_recovery, so the eight mismatch samples no longer repeat the hand-off count and
  the reset current, and its start states run 4.5 us in place of 8. The CI run of commit
  4159d0f then took 47 minutes and 294 CPU minutes, and every bench finished. That is still
  over the 30 minute aim: each linearity run takes about 22 minutes with the cores loaded,
  most of it at 10 to 20 uA, where the maximum step is 0.1 to 0.2 ns.

Maximum step of the linearity points
  The points above 1 uA keep a maximum step of 2 ns times 1 uA over the current. At 10 uA a
  step of 0.5 ns read the gain 0.24% higher than 0.2 ns, and 1 ns read it 0.5% higher, so a
  coarser step was not taken.
