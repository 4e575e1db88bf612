Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
specification and the plan alone. A second reading of the plan raised two further cases
(S1 and S2). Each finding below held for the plan as it stood, and the fix is in the design.
The last column names the bench, row or test of this project that exercises the case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold a dead time of 1.5 ns compresses f/I by 3% at 10 uA, which leaves 2.4 to 2.6%
       linearity error at 0.1 uA against a least-squares line through the origin. The
       linearity figure was not defined.
     - high
     - An Rz in series with each ramp bank cancels the dead time (residual within 0.3 ns);
       it is res_high_po in series with an nfet and an lvt pfet in triode. The figure is the largest relative error against a least-squares line through
       the origin at 0.1, 0.2, 0.5, 1, 2, 3, 5 and 10 uA. The mirror ratio change is budgeted
       at 0.3%.
     - linearity row at every corner; core_deadtime bench; unit tests of the fit
       (f = I/(1 + aI), a = 0.003 per uA, gives 2.463% by this definition, where the review's
       hand figure was 2.51%), in both orders and with garbled input
   * - R2
     - A NOR pull-up of pfet_01v8 trips near its own threshold, so Vt moves 11 to 20% over
       supply and temperature.
     - high
     - The NOR pull-up is pfet_01v8_lvt. The trip point was measured over three supplies,
       three temperatures and the corners before C0 was sized.
     - trip_point bench; drift row
   * - R3
     - A reset driven from the ramp's own NOR output sinks the input current before the latch
       flips, so at 0.1 uA the ramp parks below Vt.
     - high
     - Each reset is driven from the far output, gated by the near output low, so it acts only
       on a settled flip. A slow long-channel NOR of q and qb resets both ramps from the dead
       state, and the kick decides the first ramp.
     - core_handoff bench (hand-off count at 0.1 uA) and core_recovery bench (start from both
       ramps at vdd); reset_at_flip and dead_state_recovery rows
   * - R4
     - An RC high-pass kick reaches only RC dV/dt on a 10 us ramp, and an RC long enough to act
       releases past the start-up limit at ff, 85 C, passives high.
     - high
     - The kick powers up as a skewed latch that asserts kick at any ramp rate, and a
       res_high_po and MIM timer releases it once the supply has settled.
     - startup and startup_mismatch rows; kick_ramps bench (ramps of 1 us to 1 ms and the kick's
       passive crossings)
   * - R5
     - At ff, 85 C, 1.71 V, passives low the unit MIM shrinks far more than the main plate, so
       code 63 cannot pull the gain below the target.
     - high
     - The arrays are repeated 1.5 um unit MIMs, so each bit scales with the kit's formula
       at both cap corners like the unit itself. The typical corner is centred near code 23.
     - trim_top and trim_bottom rows; trim_step row at tt; trim_range at every crossing
       (doc/crossings.rst), where the tightest ends read 5.71% and 6.08% against 3%
   * - R6
     - A search at 5 uA with the rows read at 1 uA adds the dead-time offset to the gain error.
     - medium
     - The reference current is 1 uA. The calibration logic counts 32 periods of 50 MHz clocks.
     - conversion and calibration benches; calibration logic not built yet
   * - R7
     - The rounding window's code k+1 wraps to 0 when the search ends at 63.
     - medium
     - The code saturates at 63 and the rounding run is skipped there. The search in the
       benches does the same.
     - benches' search (search.ctl); logic bench cases not built yet
   * - R8
     - A 2 pF pw2nd photodiode junction leaks 0.6 to 2 nA at 85 C, which is charged to the
       converter at 0.1 uA.
     - medium
     - A zero-volt probe inside the photodiode model measures the current that enters ipd, and
       that current is the I of every figure. The dark current is printed.
     - linearity bench (dark_current_na); mirror_ratio bench
   * - R9
     - At ss_cold the supply ramp ends exactly at 1.71 V, so a measure on the pin never crosses
       it, and at tt the first edge can precede 1.71 V.
     - medium
     - The instant is taken from the source (10 us times 1.71/vdd), and the figure is the first
       edge after it whose next two half periods are within 10% of steady state.
     - startup rows; unit tests of the delay measure
   * - R10
     - Signed figures printed against lone limits fail where the value is negative.
     - medium
     - Magnitudes are printed for drift and linearity, top_pct and bottom_pct are written so
       that a good design prints positive values, and signed values carry other names.
     - drift, linearity and trim_range benches; unit tests of both signs
   * - R11
     - The steering pfet holds iout at 1.1 to 1.3 V, not 0.1 to 1.0 V, which leaves 0.4 V for
       the cascoded output at 1.71 V.
     - low
     - The mirror ratio is qualified for iout from 0.8 to 1.3 V.
     - mirror_ratio bench at ss_cold
   * - R12
     - About 100 CPU minutes of runs take 45 to 60 minutes on two cores.
     - low
     - Each search is at most eight transients, and four at most corners, run with the
       calibration clock held, and every whole-circuit read starts powered and reads whole
       periods. The whole CI run took 611 s of wall time and 45.9 CPU minutes on eight cores
       (CI run of 2026-12-25, commit 75610e7), against 342 CPU minutes at commit 39c5e8f
       (E3, doc/notes/ci_time.rst).
     - CI log of the whole run's time
   * - S1
     - Mirror mismatch: gm/I differs between 0.1 and 10 uA, so a threshold offset between the
       mirror pfets changes the ratio across the range, which the 1 uA trim cannot remove.
     - high
     - The mirror pair is 8 repeated 20/3 devices a side (480 um2), in weak to moderate
       inversion across the range. The kit's model gives 20 /V at 0.1 uA and 14 to 20 /V at
       10 uA, a smaller spread than the case assumed. In the CI run of 2026-12-24, over 8
       fixed-seed samples at tt, the ratio changes by at most 0.126% (rms 0.082%, so about 0.25% at three sigma), against
       0.3%.
     - mirror_ratio bench with 8 fixed-seed samples; mirror_ratio and mirror_ratio_mismatch rows
   * - S2
     - The CI corners move Rz C and the dead time together. At ff, 85 C with passives high they
       part, and the 0.1 uA core bench cannot see a 0.65 ns residual.
     - high
     - The core is run at 1 and 10 uA and the residual is held to 0.3 ns at the three corners;
       at both crossings of passives against transistors the whole circuit's linearity is held
       as a row (signoff/empico_passives.toml). On the schematic it was 0.025, 0.053
       and 0.003 ns at tt, ss_cold and ff_hot. On the extracted core, once each reset let go
       ahead of its steering switch, it read 0.26, 0.45 and 0.51 ns (CI run of 2026-12-24,
       commit 4159d0f), because the latch delay differed more between the corners than the
       poly Rz C. Part of Rz is an nfet and an lvt pfet in triode, which follow the transistor
       corners as the latch delay does (doc/notes/residual_dead_time.rst). Since E2, Rz is set
       by the whole circuit's linearity; the row reads 0.166, 0.261 and 0.042 ns at tt, ss_cold
       and ff_hot (CI run of commit 75610e7) and misses at four crossings, where linearity is
       met (signoff/pending, doc/crossings.rst).
     - core_deadtime bench and residual_dead_time row; crossings in doc/crossings.rst

Review of the first circuit
---------------------------

The landed netlists and their waveforms were reviewed after the first circuit. F4 to F6 come
from a review of the planned F1 and F2 change, which ruled out a series current limiter. The
figures in the last column are from the runs named there, on the extracted core unless the
row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ff, 85 C, 1.89 V with passives high the dead-state detector, a linear loop, rests
       where its pull-down matches the input current (q, qb and det near 0.6 V).
     - high
     - det acts through an inverter with a holding pfet, and a stretched pulse resets both
       banks and holds qb low until the banks are discharged (doc/notes/dead_state_recovery.rst).
     - core_recovery from the upset and from eight start states; dead_state_recovery at every
       corner, dead_state_recovery_mismatch over 8 samples, and the crossings in
       doc/crossings.rst.
   * - F2
     - The ramp-side input of each NOR conducts class-A current between the nfet threshold and
       the trip point: 9.8 uA of supply at 0.1 uA and 86 uA with a ramp parked at 0.73 V at
       ff_hot.
     - high
     - Both ramp-side devices are scaled down together (pfet 1.26/0.6, nfet 0.63/0.5), and the
       loads on the outputs have long first stages (doc/notes/dark_supply.rst).
     - dark_supply bench and row at every corner; supply bench at 0.1, 1 and 10 uA
   * - F3
     - The core bench's upset pfet leaks 35 to 40 nA into iin at ff and 85 C, so the hand-off
       count runs 24 to 29% high.
     - medium
     - The upset pfet's source and gate sit at 0 V and vdd outside the upset. The core
       benches include one fixture, benches/core_fixture.spice.
     - core_handoff prints handoffs and expected_handoffs at every corner and crossing
   * - F4
     - A current limiter in the NOR's nfet leg makes Vt a pfet threshold, about 1 V/V of
       supply and 1.7 mV/K, which breaks drift and the trim range.
     - high
     - No series limiter. The trip-point bench prints dVt/dvdd and dVt/dT beside Vt.
     - trip_point bench at every corner; drift row
   * - F5
     - A limiter in the pull-up stack slows the cross-coupled pull-up, so the residual dead
       time spreads past 0.3 ns.
     - high
     - No series limiter; the delay that the smaller devices add is cancelled by Rz, and the
       wiring on the latch outputs is kept short (doc/notes/latch_delay_wiring.rst).
     - core_deadtime at every corner; the residual_dead_time row in signoff/empico_core.toml,
       on the extracted core. It is met at the three corners and missed at three crossings
       (signoff/pending, doc/crossings.rst).
   * - F6
     - The supply budget counted the mirror's replica as 1 uA, where the replica and its bias
       copy draw about 2 uA at 10 uA.
     - low
     - The budget carries 2 uA for the mirror's branches.
     - supply bench prints mirror_branches_ua beside idd_ua at 10 uA

Review of the drawn core
------------------------

The extracted core was read in CI on a clean clone (commit 7cc9a24), with its waveforms at
10 uA at tt and the linearity bench at the crossings. One reviewer with no part in the design
read the specification and the changed core and worked the cases by hand from the kit's
parameters, and each finding was checked by simulation before it was kept. That reading stands
for the review of the changed core. E4 is carried by the model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Each bank drained through Rz, because the reset switch sat on the ramp node. At code 23
       the bank kept 1.27% of its peak at 10 uA and 13.6% at 20 uA at ss_cold when its reset
       let go, and the gain rose with current (1.215 MHz/uA at 20 uA).
     - high
     - Each bank has an nfet 0.84/0.15 switch of its own on the ramp's reset, and Rz was
       retuned afterwards (doc/notes/bank_reset.rst).
     - core_bank bench at 1, 10 and 20 uA and the bank_residue row at every corner;
       linearity_20ua
   * - E2
     - Whole-circuit linearity read 3.02% at ss, -40 C, 1.71 V with passives low and 1.81% at
       ss_cold. The latch delay depends on the ramp's slope through 34 to 43 fF of wiring on
       q, qb and their buffered copies, and Rz C cancels only its constant part.
     - high
     - q and qb take a track next to each transistor row joined by one jumper, and the loads
       of the latch and the reset drivers sit beside it; Rz was shortened and judged on the
       whole circuit's linearity at ss_cold and the passives crossing, in three recorded
       attempts (doc/notes/linearity_crossings.rst).
     - linearity at the three corners; linearity_passives row in
       signoff/empico_passives.toml; linearity at the seven crossings in doc/crossings.rst
   * - E3
     - The whole CI run took 342 CPU minutes at commit 39c5e8f, and each linearity run ended
       within 2.5 minutes of signoff's 30 minute time-out, so a two-core machine would pass
       CI's 120 minute limit.
     - high
     - Each record starts powered, with the input node settled and the latch set, and reads
       fewer whole periods, with a truncation tolerance that places each flip; the mismatch
       samples of core_recovery run its slowest start states (doc/notes/ci_time.rst).
     - .ci/run prints wall and CPU time
   * - E4
     - A model with one dead time from the core gives about 0.2% linearity at ss_cold where
       the transistors give 1.81%, and agreement at 1 uA alone cannot show it.
     - medium
     - The model takes the dead time at 0.1, 1 and 10 uA from the core and interpolates it in
       log I, and its agreement is printed at 0.1 and 10 uA too. G1 later replaced this dead
       time with the latch delay, the Rz lead and the charge beyond C Vt.
     - calibration bench (agreement_0p1ua_signed_pct, agreement_10ua_signed_pct) at every
       corner; agreement row at 1 uA
   * - E5
     - The comments of Rz and of the reset drivers told the history of the attempts.
     - low
     - Each keeps a label and a sentence on the hazard; the history is in doc/notes.
     - reading of ip/empico_core.spice

Review of the calibration, the model and the logic
--------------------------------------------------

A clean clone of commit b24c50c ran green in CI with every row met. One reviewer with no part in
the model, the calibration bench, the logic or the datasheet read the specification and those
files, and cases of the review's own were run on the same extraction outside the project. Each
finding was checked against the files and the logs of that CI run before it was kept, and G2
and G6 come from this project's calibration and conversion benches run at the seven crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The model's dead time was the core's half period at code 32 less C(32) Vt / I, so at
       code 32 the model gave the core's period at 0.1, 1 and 10 uA by construction. The
       61.9 / 9.3 / 0.44 ns reported as dead time at tt were mostly charge that C Vt leaves
       out, and interpolated in log I that time put the model 1.8% low at 4 uA.
     - medium
     - The model is f = I / (2 (C Vt + Qx + I (td(I) - Rz (C - Cr)))). The latch delay td is
       measured from the ramp reaching Vt to q's rise, Rz and Cr from the time the bank lags
       the ramp node at codes 0 and 32, and Qx, the charge beyond C Vt, is the one parameter
       taken from the core's period (code 32, 1 uA). The bench prints the effective dead time,
       the latch delay, the lead and their residual at each corner.
     - calibration bench; agreement rows at codes 0 and 63 and at 3 uA; unit tests of the
       parameters and the closed form
   * - G2
     - The bit weights were measured each alone from code 0 and summed, but with bit 5 set the
       lower bits weigh about 7% less, so the sum overstated code 63 by 1.2% of its
       capacitance. At ss, -40 C, 1.71 V with passives low the model's search picked 47 where
       the transistors' picked 48 (gain 1.0071, agreement -0.95%). Weights taken about code 32
       alone, as first planned, put code 22 at tt, where the transistors read 0.9862 MHz/uA
       and the agreement 1.08%.
     - medium
     - Each lower bit has two weights, one from code 0 and one about code 32, and the model
       takes the one that matches bit 5. The model's agreement with the transistors is a row
       at 1 uA at codes 0 and 63 and at 3 uA at the searched code.
     - agreement_code0, agreement_code63 and agreement_3ua rows at every corner; calibration
       at the seven crossings (doc/crossings.rst)
   * - G3
     - The datasheet and the README gave the trimmed gain as within 2% from 1.71 to 1.89 V and
       -40 to 85 C, where the gain row holds it at 27 C and 1.8 V and the held code lets the
       gain move by up to 6.2% over supply and temperature. The jitter estimate left out Rz's
       thermal noise and the kT C that each reset leaves on its bank.
     - medium
     - The conditions are stated as the rows hold them, with the supply and temperature
       coefficients of the held gain. The jitter bench adds Rz's noise, read through the NOR,
       and the reset's kT C, after a check that the kit's devices make noise in .noise.
     - datasheet; drift row; jitter bench
   * - G4
     - The end-of-range searches took the charge as 0.5 pC / ratio where ratio times it
       holds, so the target did not sit at codes 0.4 and 62.6 as stated.
     - low
     - The target is placed from the model's half period at the current that the search
       applied, and each end search prints the code that the rounding must give beside the
       code it gave.
     - calibration bench (bottom_end_expected_code, top_end_expected_code); unit tests with a
       mirror ratio of 0.9 and 1.1
   * - G5
     - start and rst_n reached empico_cal's flip-flops with no synchroniser, and the flow
       assumed both arrive 4 ns after the clock.
     - low
     - A reset synchroniser (asynchronous assert, release on the second clock) and a two-flop
       synchroniser on start; the paths from rst_n, start and fout into their synchronisers
       are false in the flow.
     - logic bench case start_at_clock_edge; reset test; flow rows with recovery and removal
       timed
   * - G6
     - At fs, and at ff, 85 C, 1.89 V with passives high, the effective dead time at 10 uA was
       -0.27 ns and -1.7 ns, the model declared it from zero up, OSDI refused the card and the
       calibration bench never ran.
     - high
     - The model carries the latch delay and the lead as separate terms, so a net dead time
       below zero is a value, and the calibration and conversion benches join
       ``make crossings``.
     - calibration bench at the seven crossings, recorded in doc/crossings.rst

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The core's schematic had no wire loads, so its trim step at tt read 1.26%.
     - medium
     - Loads estimated from the drawn core's extraction, spliced in for simulation alone.
     - trim_step_schematic row
