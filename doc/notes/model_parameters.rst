Model parameters that held only at code 32
==========================================

The first model took a dead time at 0.1, 1 and 10 uA as the core's half period at code 32
less C(32) Vt / I and interpolated it in log I. At code 32 it equalled the core by
construction, and most of that dead time was charge that C Vt leaves out, so between the
measured currents it was off by up to 1.8% (4 uA, tt). Its bit weights were each taken from
code 0 and summed.

Fix, in three steps, each run with the calibration bench on the extracted core:

1. The period was split into the parts that can be measured on their own. The bank lags the
   ramp node by Rz (C - Cr) (3.48, 4.90 and 6.17 ns at codes 0, 32 and 63 at tt, on one
   line), the latch delay is read from the ramp reaching Vt to q's rise, and what remains is
   a charge of 0.7 to 2.8 fC at 0.1 to 3 uA and codes 0, 32 and 63, and 4.6 to 5.9 fC at
   10 uA, against about 540 fC of C Vt. The
   latch delay from 1 to 10 uA follows a power of I (7.85 ns predicted at 3 uA against 7.92
   ns read), where a line in log I gave 8.7 ns.
2. The bit weights were taken about code 32, as planned. The search then picked code 22 at
   tt, where the transistors read 0.9862 MHz/uA and the agreement was 1.08%. With bit 5 set
   the lower bits weigh about 7% less (4.43 against 4.77 fF a unit at tt), so weights about
   code 32 understate every code below it. Each lower bit now has a weight with bit 5 clear
   and one with it set, and the search picks code 20 at tt with the agreement at 0.16%.
3. Vt is the highest ramp voltage before the flip on a 0.1 uA ramp, so the latch delay at
   0.1 uA is close to zero and read -0.13 ns at ff_hot, where a power of I cannot pass
   through it. The delay is linear in log I below 1 uA and a power of I above, and only the
   delays at 1 and 10 uA must be positive. Extending the ramp from 0.6 and 0.7 V had put the
   delay at 0.1 uA at 39.3 ns, against 21.0 ns when it is extended from the 0.1 V below the
   last 50 mV (tt), so the slope is now taken just below Vt.

The end-of-range searches were also placed at 1 uA where the photodiode's junction at 85 C
adds about 1 nA, which moved the counts by 1.5 and let the bottom search end at code 1 where
the rounding must give 0 at ff_hot. They are now placed at the current that the main search
applied.
