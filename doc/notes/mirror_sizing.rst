Mirror sizing
=============

Three failures were met while sizing empico_mirror on its block bench (mirror_ratio).

Replica current over budget
  A 1/8 replica drew 25% extra current with its bias diode. The replica is now 1/10
  (16/3 against 8 times 20/3), about 20% of the input.

Mirror pair out of saturation at ss_cold
  With a shorter bias diode the cascode gate sat too low at -40 C and 1.71 V, and the
  mirror pair lost saturation at 10 uA. The bias diode is 0.6/6, which runs at fifty times
  the cascode's current density and keeps 80 to 120 mV across the pair at 0.1 uA and 0.3 to
  0.4 V at 10 uA.

Slow input node
  An input pair of 800 um2 a side put the input pole at 0.1 uA near 3.5 us, which delayed
  start-up and the first low-current points. The pair is 480 um2 a side, with a time
  constant of about 2.1 us at 0.1 uA.
