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

``make signoff`` runs the configurations one after the other again. In the CI run at commit
39c5e8f (2026-12-25) the whole run took 3072 s of wall time and 342 CPU minutes, and ended
green; the three linearity runs ended 27.7 to 28.5 minutes after they started, so the margin
to signoff's time-out is under two and a half minutes. The run stays over the specification's
30 minute aim, and stands in signoff/pending as ci_time. The specification puts full
linearity records on the model, which is not built yet.
