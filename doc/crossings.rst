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

Every column is from commit 144d70c (2026-12-25), which gave Rz its transistors (four nfets
2.22/0.5, four lvt pfets 1/0.5, 49 um of poly, main plates 5.65 um): the residual dead time,
code and trim range columns from ``signoff sim crossings/empico_crossings.toml`` of
core_deadtime and trim_range at each crossing, and the others from ``make -j8`` of the
remaining crossing runs of ``make crossings`` (trip_point, mirror_ratio, core_handoff,
core_recovery, dark_supply and kick_ramps at each crossing, and kick_ramps at the three supply
ramps). Every run has empico_core extracted from its layout, the other blocks from their
schematics, and no mismatch.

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
     - 0.17
     - 35
     - 34.6, 15.3
     - 0.41
     - yes
     - 24.0
   * - fs
     - 0.905
     - 0.026
     - -0.10
     - 11
     - 10.5, 29.5
     - 0.03
     - yes
     - 31.4
   * - ss_hot
     - 0.811
     - 0.091
     - 0.29
     - 25
     - 23.4, 21.4
     - 0.86
     - yes
     - 17.7
   * - ff_hot_low_supply
     - 0.813
     - 0.064
     - -0.297
     - 44
     - 35.7, 9.1
     - 0.13
     - yes
     - 46.4
   * - ss_cold_high_supply
     - 0.845
     - 0.046
     - **0.50**
     - 8
     - 9.3, 34.7
     - 0.28
     - yes
     - 22.2
   * - ff_hot_passives_high
     - 0.883
     - 0.026
     - **-1.19**
     - 5
     - 5.7, 37.2
     - 0.48
     - yes
     - 69.1
   * - ss_cold_passives_low
     - 0.780
     - 0.074
     - **1.21**
     - 48
     - 39.0, 6.1
     - 0.56
     - yes
     - 16.0

The core leaves the dead state and every forced start state at every crossing, the hand-off
count at 0.1 uA matches the count that the 1 uA gain predicts to within one hand-off, the
reset current of the charging ramp up to the flip stays below 0.09 nA, and the dark supply
stays at or below 69.1 uA. The mirror keeps its ratio within 0.1%.

One limit is missed, and it stands in signoff/pending. The residual dead time is -1.19 ns at
ff_hot_passives_high, +1.21 ns at ss_cold_passives_low and +0.50 ns at ss_cold_high_supply
against 0.3 ns: the poly part of Rz and the main plates follow the passives while the latch
delay follows the transistors, and the nfet in Rz, its gate at vdd, follows the supply
(doc/notes/residual_dead_time.rst). It is within 0.3 ns at sf, fs, ss_hot and
ff_hot_low_supply, the last two by less than 0.01 ns. The trim range keeps at least 5.7% at
both ends at every crossing.

The kick holds ramp 2 and sets q high while the supply rises. With the 10 us ramp of the
corners above it releases 1.2 to 3.2 us before the supply reaches 1.71 V. With the supply
ramps at tt it releases 0.56 us after the 1.71 V instant for a 1 us ramp (first edge 1.60 us
after it), and 22 us and 226 us before the instant for 100 us and 1 ms ramps (first edges
0.16 us and 0.78 us after it).

The trip point was also run over 1.71, 1.8 and 1.89 V and -40, 27 and 85 C at tt, ss_cold
and ff_hot (``make blocks``) on the schematic of the first circuit. At tt it moved from 0.804
to 0.853 V with supply and by less than 0.01 V with temperature, and over the three corners it
spanned 0.761 to 0.880 V.
