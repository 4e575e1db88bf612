Mirror sizing
=============

Three failures were met while sizing empico_mirror on its block bench (mirror_ratio).

Replica current over budget
  A 1/8 replica with its bias diode drew more than the 25% of the input current that the
  supply budget allows. The replica is now 1/10 (16/3 against 8 times 20/3), about 20% of the
  input at every corner and crossing.

Mirror pair out of saturation at ss_cold
  The first bias diode put the cascode gate so high that the mirror pair lost saturation at
  10 uA at -40 C and 1.71 V. The bias diode is now 0.6/6, which runs at fifty times the
  cascode's current density and keeps 80 to 120 mV across the pair at 0.1 uA and 0.3 to 0.4 V
  at 10 uA.

Slow input node
  An input pair of 800 um2 a side made the 0.1 uA input node too slow for the first
  low-current points and for start-up. The pair is 480 um2 a side, with a time constant of
  about 2.1 us at 0.1 uA.
