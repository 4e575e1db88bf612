Bank reset through Rz
=====================

Failure
-------

The reset switch of each ramp sat on the ramp node, so the bank behind Rz (main plates,
switched-in trim units and the Rz transistors' junctions, about 0.5 pF) drained through Rz.
With code 23 on the extracted core at ss_cold the bank still held 0.42% of its peak at 1 uA,
1.27% at 10 uA and 13.6% at 20 uA when reset1 fell through vdd/2. The charge left behind
shortened the next ramp, so the gain rose with current (1.215 MHz/uA at 20 uA at ss_cold), and
Rz had been tuned on a residual that contained it.

Cause
-----

The bank's time constant through the poly of Rz is about 9 ns at tt and 11 to 12 ns at
ss_cold, against a reset that lasts about half a period less the drivers' delay, 25 ns at
20 uA.

Fix
---

Each bank node has its own nfet_01v8 switch to vss, driven by the ramp's reset, so both let go
together. It is drawn in the nfet row and reaches the bank on a metal4 column from the end of
the top strap of its trim array. A 0.42/0.15 switch left 0.29, 0.71 and 0.92% at 1, 10 and
20 uA at ss_cold (code 0, core_bank bench, extracted core before the relayout of the latch);
the 0.84/0.15 switch that was kept left 0.13, 0.42 and 0.60%. At ff_hot the bank ends a few
millivolts below zero from the switches' feedthrough, so the bench prints the share as a
magnitude beside the signed value.

The core_bank bench reads the bank voltage when reset1 falls through vdd/2 at 1, 10 and 20 uA,
at code 0, where the bank is smallest and its reset shortest, and the own row bank_residue
holds the 20 uA share to 1% at every corner. On the final core (CI run of commit 75610e7) the
bank keeps 0.20, 0.02 and 0.12% at tt, 0.02, 0.33 and 0.41% at ss_cold and 0.23, 0.25 and
0.22% at ff_hot, at 1, 10 and 20 uA; at the crossings it keeps at most 0.57% at 20 uA
(doc/crossings.rst).
