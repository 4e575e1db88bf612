Open faults of the extracted core
=================================

Found in the CI run of 2026-12-24 on a clean clone, with the core extracted from its layout.
Neither is mended yet; both stand in signoff/pending.

Reset current at ff_hot
  reset_at_flip read 43.3 nA at ff_hot against 10 nA (0.05 nA at tt). On the schematic it
  was 0.004 nA. The bench now reads the current through a copy of the reset switch whose gate
  and drain follow reset1 and ramp1, because the extracted netlist names its devices
  differently. That copy's source current also carries its junction and gate-drain
  displacement currents, which the old device probe did not, so the first step is to tell a
  measurement effect from a real leak. Cause not found.

Benches that do not finish
  linearity (all three corners) and trim_step (tt) ran past signoff's 30 minute time-out
  with all eight cores loaded; the whole CI run took 82 minutes. At 15 uA the core misfires
  at tt (twice the frequency), and those points are the slowest. Cause not found.
