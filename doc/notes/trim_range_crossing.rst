Trim range short at ff, 85 C, 1.71 V with passives low
======================================================

With 14.9 um main plates the trim_range bench at the crossing ff, 85 C, 1.71 V, passives low
gave a gain of 0.974 MHz/uA at code 63, so the bottom of the range had only 2.6% to spare
against the 3% that the specification asks. The CI corners hid it (8.4% at ff_hot). The
other end was tightest at ss, -40 C, 1.89 V, passives high, with 5.6% to spare at code 0.
The unit MIM could not grow, because the step at code 0 already sits at 1.08% of the 1.2%
allowed, so the range was moved instead.

Fix: the main plates grew to 15.05 um, which moves both ends down by about 1%. The two
crossings then keep 3.7% (code 63) and 3.6% (code 0) to spare, and the trim_range bench runs
at every crossing in ``make crossings``.
