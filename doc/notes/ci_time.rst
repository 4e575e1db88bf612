CI time
=======

Failure
-------

The CI run on a clean clone at commit 39c5e8f took 3072 s of wall time and 342 CPU minutes on
eight cores, and each of its three linearity runs ended 27.7 to 28.5 minutes after it started,
against signoff's 30 minute time-out. On a two-core machine the run would pass CI's limit of
120 minutes. An earlier run with the configurations side by side (commit 144d70c) passed the
time-out in all three linearity runs, so the configurations run one after the other.

Cause
-----

Every window of the whole-circuit benches started from a supply ramp. A linearity point spent
2.5 us of power-up and then up to 19 us of settling of the 2 pF input node at its own small
time step before it read 3 to 8 periods, each search trial read three periods after 3 us, and
every mismatch sample of core_recovery ran all eight start states. With the simulator's
default truncation tolerance each latch flip also landed up to 3 ns off on a 2 ns step, so
more periods were read than the figures needed.

Fix
---

Each record of the whole-circuit benches starts powered, with the supplies, the input and the
code already up, the input node settled at its operating point and the latch set by .ic, and
the fixtures set trtol=1, which places each flip within 0.02% of a period. A search trial, the
conversion read and the held drift read take the first whole period; linearity reads 1 to 3
periods a point after the ramps have settled; the conversion read starts its 50 MHz clock just
before its period. The mismatch samples of core_recovery run the dead-state upset and the
three start states that were slowest to recover (5 and 0) or that defeated earlier detectors
(6). No row, corner or sample was dropped.

Single-thread CPU of the bench runs of signoff/empico.toml, measured on the core of commit
7cc9a24 before and after the change: 80.9 minutes before, 29.1 minutes after (linearity 1222 to
262 s, core_recovery 927 to 411 s, conversion 905 to 289 s, drift 701 to 229 s). The
figures moved by up to 0.3% in gain, because the old reads carried the truncation error; every
code and recovery flag stayed the same, and each new figure agrees within 0.01% in gain with
the old bench rerun with trtol=1.

With the core of this change (bank switches, q and qb split, Rz 36 um), the bank residue bench
and the configuration for the passives crossings added, the whole CI run on a clean clone with
an empty HOME took 611 s of wall time and 45.9 CPU minutes on eight cores (commit 75610e7), as
.ci/run prints them. Its longest bench runs are the linearity runs, about 1.5 minutes each.

The calibration bench that runs empico_cal around the model (six runs of about 2.5 CPU minutes)
and the planted mirror fault brought the whole run to 697 s of wall time and 58.2 CPU minutes
(commit 4f1d8ae).

The logic bench (about 1.5 CPU minutes), the stock flow of empico_cal (about 4 CPU minutes on
two cores) and the planted logic fault brought it to 777 s of wall time and 69.0 CPU minutes
(commit c127afe).

The power-down benches (off_supply, wake_up and sleep_glitches at three corners), the 1 nA read
of the supply bench and the two planted power-down faults, which rerun off_supply, brought it to
929 s of wall time and 85.9 CPU minutes (commit 82138b0). A first choice of fault, the clamp on
en caught by sleep_glitches, set the latch running at some 260 MHz, so each of its three bench
runs took 4.7 to 8.4 minutes and the whole run 1596 s and 99.0 CPU minutes; caught by the
photodiode's voltage in off_supply, the same fault costs seconds.

Drawing the mirror, the kick and the buffer, with a configuration and row of their own each, the
mirror's three faults moved into its layout (each rebuilds every layout before it reruns its
row) and every converter row on the four extracted leaves brought the whole run to 1197 s of
wall time and 107.0 CPU minutes (commit 13d77be), close to the budget of 110. The kick's own
configuration reruns kick_ramps on the whole circuit at three corners, and the calibration
bench at one corner now takes about 4.4 minutes.

signoff/empico_schematic.toml, which runs the trim step over every code on the core's schematic
at tt (165 s of one core), brought the whole run to 1230 s of wall time and 96.6 CPU minutes
(commit de3187d). That is less than the 107.0 of the run before it, which lacked this
configuration, so the CPU minutes of two whole runs of about the same work differ here by a
tenth or more. The calibration bench at one corner took about 3.4 minutes. A second run, of
commit 51df05b, which changes only documents and the Makefile's wording, took 1326 s and 108.0
CPU minutes, close to the budget of 110.
