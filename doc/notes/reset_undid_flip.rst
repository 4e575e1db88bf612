Reset undid a slow flip
=======================

In fixed-seed mismatch samples of the conversion bench at tt, the gain read 10 to 20% high
at some codes and the successive approximation wandered. The output had an extra edge. At
1 uA the latch flips slowly, and the rising output lingers at a few hundred millivolts for
tens of nanoseconds. With the reset of each ramp driven straight from the far output, the
reset switch began to conduct during that time, pulled the ramp node back under the trip
point, and the latch fell back. A later attempt then completed the flip, so one half period
produced two edges or stretched by up to 100 ns.

A first fix drove each reset through two inverters from the far output. It cured the tt
samples, but at ss_cold the converter stopped after a few periods with q and qb both at
0.94 V, both resets on and both ramps at ground. The inverter tripped below the latch's
metastable voltage, so both resets fired during a flip and removed the input that drives the
latch through. With no input left, the latch rested at its metastable point. A real latch
leaves that point within nanoseconds, but it shows that the reset must not fire until the
flip has settled.

Fix: each reset is now the AND of the far output high and the near output low (an inverter
and a NOR2 a side), so the resets are both off at the metastable point and the charging ramp
keeps driving the latch until the flip has settled. The cross-coupled pull-downs of the latch
were widened from 0.42 to 1 um so that a flip, once started, completes quickly. The failing
tt sample and the ss_cold case then ran with periods steady to 0.2%.
