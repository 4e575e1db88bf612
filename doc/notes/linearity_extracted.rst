Linearity on the extracted core
===============================

On the schematic the linearity error from 0.1 to 10 uA was 0.10 to 0.11% at the three CI
corners. On the extracted core it is 2.2 to 3.3%, against a limit of 2%, and the row stands in
signoff/pending with its figure.

Failing case
------------

`signoff sim signoff/empico.toml linearity --corner tt` on the extracted core (Rz 47.2 um)
read, as frequency over current in MHz/uA: 1.0130 at 0.1 uA, 1.0114 at 0.2, 1.0064 at 0.5,
1.0017 at 1, 0.9934 at 2, 0.9868 at 3, 0.9829 at 5 and 0.9872 at 10 uA. The best-fit line
through the origin is 0.9867 MHz/uA and the error is +2.66% at 0.1 uA. The same run put 15 and
20 uA at twice their frequency (30.1 and 41.2 MHz), so the core misfires above full scale.

Cause
-----

The gain falls steadily with current, so the fault is not a fixed dead time, which Rz C
cancels. Runs of the core bench fixture (core_fixture.spice) on the extracted netlist with
chosen groups of its wiring capacitors removed (0.1 and 1 uA, code 22, tt) showed:

- no wiring capacitors: 0.45% lower gain at 0.1 uA than at 1 uA, as on the schematic;
- only the trim arrays' and banks' wiring: 0.37% lower;
- all wiring: 3.0% higher at 0.1 uA;
- the latch outputs' coupling alone moves 0.1 uA by about 1%, the buffered copies qd and qbd
  (34 and 36 fF, 9 fF of it to each other) by about 1.5%, the coupling of iin to qb (3.1 fF)
  by 0.4%.

With every coupling capacitor of the switching nets and the input replaced by capacitors of
the same value to vss, the 0.1 uA gain still stood 2.1% above the 1 uA gain, and steering
switches of 3/0.15 or of lvt 1/0.35 left it at 3.2%. So the load on the latch and logic nets,
not the coupling itself and not a gap between the steering switches, carries most of it. Read
as a dead time, the extra time per half period falls as 1/I from 1 to 10 uA (14.5 ns at 1 uA,
0.8 ns at 10 uA against the 0.1 uA point): a charge of about 15 fC a half period that is lost
at 1 uA and above but not at 0.1 uA. Where that charge goes was not found in this issue.

Attempts
--------

1. Buffered copies of q and qb for the reset drivers and the detector, ramp-side NOR devices
   1.5 times wider, and a compact placement around the latch (doc/notes/latch_delay_wiring.rst):
   the wiring on q and qb fell from 47 to 68 fF to 35 and 39 fF and the residual dead time met
   its row, but linearity read 2.2 to 3.3% in the run of signoff/empico.toml on the extracted
   core at tt, ss_cold and ff_hot.
2. Trim buses taken out of the channel to a metal2 line under the arrays (21 tracks instead of
   27), and Rz shortened from 52.4 to 47.2 um for the lighter latch: linearity 2.66% at tt in
   the run above.
3. Each reset driver made a C-element (pull-downs in series, a weak cross-coupled pair of
   0.42/2 inverters between reset1 and reset2 holding the state), so that the starting ramp's
   reset lets go only once both outputs have settled: tried on a copy of the extracted netlist
   in the core fixture at tt, it left the 0.1 uA gain at +3.1% over 1 uA (1.0327 against
   1.0014). Not kept.

What is left to try: find the lost charge with per-device charge accounting on the extracted
netlist, then either remove its path or make the latch and its buffers fast enough on the
drawn wiring that the 0.1 uA and 1 uA flips look alike.
