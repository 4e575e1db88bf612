Crossings
=========

The sign-off corners pair slow transistors with high passives at 1.71 V and -40 C, and fast
transistors with low passives at 1.89 V and 85 C. The specification's ranges allow other
combinations, so each block bench was also run once at the corners below, outside CI, with
``make crossings`` (configuration crossings/empico_crossings.toml).

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - sf, fs
     - sf, fs
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 85
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.71
     - 85
     - low
   * - ss_cold_high_supply
     - ss
     - 1.89
     - -40
     - high
   * - ff_hot_passives_high
     - ff
     - 1.89
     - 85
     - high
   * - ss_cold_passives_low
     - ss
     - 1.71
     - -40
     - low
   * - ramp_1us, ramp_100us, ramp_1ms
     - tt
     - 1.8, reached by a ramp of 1 us, 100 us or 1 ms
     - 27
     - typical

Results
-------

The figures are from one run of ``make -j8 crossings`` on 2026-12-24 at commit c97bac8, with
empico_core extracted from its layout (Rz 42.2 um, trim units 1.44 um, main plates 6.33 um)
and the other blocks from their schematics, one run a bench and corner with no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point Vt (V)
     - Mirror ratio change (%)
     - Residual dead time (ns)
     - Code at 1 uA (core)
     - trim_top, trim_bottom (%)
     - First edge after 1.71 V (us)
     - Dead-state recovery
     - Dark supply (uA)
   * - sf
     - 0.756
     - 0.019
     - -0.26
     - 39
     - 39.0, 13.7
     - 0.38
     - yes
     - 23.7
   * - fs
     - 0.905
     - 0.026
     - -0.25
     - 15
     - 16.1, 27.4
     - 0.78
     - yes
     - 31.4
   * - ss_hot
     - 0.810
     - 0.091
     - **0.37**
     - 28
     - 28.6, 19.4
     - 0.79
     - yes
     - 17.8
   * - ff_hot_low_supply
     - 0.813
     - 0.064
     - **-0.55**
     - 53
     - 44.9, 5.1
     - 0.79
     - yes
     - 46.3
   * - ss_cold_high_supply
     - 0.845
     - 0.046
     - 0.21
     - 9
     - 11.4, 34.0
     - 0.28
     - yes
     - 22.4
   * - ff_hot_passives_high
     - 0.882
     - 0.026
     - **-1.99**
     - 7
     - 8.3, 36.3
     - 0.46
     - yes
     - 69.0
   * - ss_cold_passives_low
     - 0.779
     - 0.074
     - **2.01**
     - 57
     - 46.8, **2.6**
     - 0.47
     - yes
     - 16.7

The core leaves the dead state and every forced start state at every crossing, the hand-off
count at 0.1 uA matches the count that the 1 uA gain predicts to within one hand-off, the
reset current of the charging ramp up to the flip stays below 0.08 nA, and the dark supply
stays at or below 69 uA. The mirror keeps its ratio within 0.1%.

Two limits are missed, and both stand in signoff/pending. The residual dead time is -1.99 ns
at ff_hot_passives_high and +2.01 ns at ss_cold_passives_low against 0.3 ns, because the latch
delay follows the transistors while Rz C follows the passives; it is also 0.37 ns at ss_hot
and -0.55 ns at ff_hot_low_supply. The trim range keeps only 2.6% at the bottom at
ss_cold_passives_low against 3%, where code 63 is the largest capacitance and the trip point
is low.

The kick holds ramp 2 and sets q high while the supply rises. With the 10 us ramp of the
corners above it releases 1.2 to 3.2 us before the supply reaches 1.71 V. With the supply
ramps at tt it releases 0.56 us after the 1.71 V instant for a 1 us ramp (first edge 1.57 us
after it), and 22 us and 226 us before the instant for 100 us and 1 ms ramps (first edges
0.66 us and 0.90 us after it).

The trip point was also run over 1.71, 1.8 and 1.89 V and -40, 27 and 85 C at tt, ss_cold
and ff_hot (``make blocks``) on the schematic of the first circuit. At tt it moved from 0.804
to 0.853 V with supply and by less than 0.01 V with temperature, and over the three corners it
spanned 0.761 to 0.880 V.
