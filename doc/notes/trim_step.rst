Trim step above the limit at code 1
===================================

With a 1.56 um unit MIM the core's gain step from code 1 to code 2 measured 1.20% at tt,
on the limit of 1.2%, and the steps at the lowest codes scattered by 0.1% around 1.1%
because of the 2 ns transient step.

Fix: the unit side was cut to 1.50 um (scripts/trim_array.py), and the trim_step bench runs
with a 1 ns maximum step. The largest step is then 1.05% at code 0 and falls smoothly to
0.8% at code 63. The trim range keeps its margin at both ends on the CI corners.
