CI runs past signoff's time-out
===============================

Failure
-------

With ``make signoff`` running signoff/empico.toml and signoff/empico_core.toml side by side,
the CI run on a clean clone at commit 144d70c (2026-12-25) ended SIGNOFF FAIL: all three
linearity runs had reached the 15 uA point and were still in the 20 uA point when signoff's
30 minute time-out ended them. The whole run took 53 minutes of wall time and 378 CPU minutes.

Cause
-----

Each configuration starts as many simulations as there are cores, so side by side sixteen ran
on eight cores for the first quarter of an hour, and the linearity runs, the longest of the
run, slowed by half again. In the CI run of 2026-12-24 (commit 4159d0f), with the two
configurations one after the other, they took about 22 minutes each.

Fix
---

``make signoff`` runs the configurations one after the other again. The CI run needs about
380 CPU minutes, so on eight cores it stays near 50 minutes of wall time, over the 30 minute
aim; the largest share is the three linearity runs and the conversion, drift and recovery
runs (signoff/pending has no row for CI time; the aim is reported in the README).
