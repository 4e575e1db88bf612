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

Every column is from ``make -j8 crossings`` on the tree of commit 0d9a952 (2026-12-25), whose
core has a reset switch on each bank, q and qb split in the channel and 36 um of poly in Rz.
Every run has empico_core extracted from its layout, the other blocks from their schematics,
and no mismatch. The code is the one that the core's dead-time bench takes at 1 uA, and the
bank residue is the core_bank bench's share at 20 uA and code 0.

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
     - Bank residue at 20 uA (%)
     - Linearity error (%)
     - Linearity to 20 uA (%)
   * - sf
     - 0.755
     - 0.019
     - -0.06
     - 34
     - 32.3, 16.3
     - 0.43
     - yes
     - 23.8
     - 0.00
     - 0.77
     - 3.45
   * - fs
     - 0.904
     - 0.026
     - **-0.43**
     - 9
     - 8.2, 30.5
     - 0.06
     - yes
     - 35.3
     - 0.27
     - 0.90
     - 3.28
   * - ss_hot
     - 0.810
     - 0.091
     - -0.04
     - 23
     - 21.2, 22.3
     - 0.90
     - yes
     - 20.4
     - 0.31
     - 0.83
     - 3.46
   * - ff_hot_low_supply
     - 0.813
     - 0.064
     - **-0.33**
     - 41
     - 32.8, 10.4
     - 0.18
     - yes
     - 46.0
     - 0.11
     - 0.78
     - 3.06
   * - ss_cold_high_supply
     - 0.844
     - 0.046
     - +0.13
     - 7
     - 7.4, 35.4
     - 0.28
     - yes
     - 25.4
     - 0.30
     - 0.66
     - 3.08
   * - ff_hot_passives_high
     - 0.882
     - 0.026
     - **-0.78**
     - 4
     - 4.0, 37.8
     - 0.51
     - yes
     - 68.4
     - 0.20
     - 1.22
     - 3.96
   * - ss_cold_passives_low
     - 0.778
     - 0.074
     - **+0.70**
     - 47
     - 36.6, 7.1
     - 0.57
     - yes
     - 18.6
     - 0.57
     - 1.72
     - 2.77

Whole-circuit linearity is met at every crossing, at most 1.72% at ss_cold_passives_low and
1.22% at ff_hot_passives_high against 2%, and both are held as a row in
signoff/empico_passives.toml. The core leaves the dead state and every forced start state at
every crossing, the hand-off count at 0.1 uA matches the count that the 1 uA gain predicts to
within one hand-off, the reset current of the charging ramp up to the flip stays below
0.07 nA, the dark supply stays at or below 68.4 uA and the bank keeps at most 0.57% of its
peak. The mirror keeps its ratio within 0.1%, and the trim range keeps at least 3.97% at
both ends (trim_top at ff_hot_passives_high).

The core's own residual dead time is missed at four crossings and stands in signoff/pending:
-0.78 ns at ff_hot_passives_high, +0.70 ns at ss_cold_passives_low, -0.43 ns at fs and
-0.33 ns at ff_hot_low_supply, against 0.3 ns. The poly of Rz and the main plates follow the
passives while the latch delay follows the transistors, and Rz is set by the whole circuit's
linearity, which is the specification's row (doc/notes/linearity_crossings.rst).

Calibration at the crossings
----------------------------

The calibration bench and the conversion bench ran at every crossing and at its process and
passives at 27 C and 1.8 V (``make -j7`` of the calibration and conversion runs of
``make crossings`` on the tree of commit 32141ab, 2026-12-25, extracted core, no mismatch).
The code is the one that empico_cal picks around the model with 1 uA applied, the trimmed
gain is the transistors' at that code, and the transistors' own code is the conversion bench's
search on the whole circuit. The agreement is the model's gain against the transistors', in %,
at 1 uA at the picked code and at codes 0, 32 and 63, and at 3 uA at the picked code.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Trimmed gain (MHz/uA)
     - Untrimmed gain at code 32
     - Transistors' own code
     - Agreement at 1 uA
     - Code 0
     - Code 32
     - Code 63
     - 3 uA
   * - sf, 27 C, 1.8 V
     - 34
     - 0.9998
     - 1.0134
     - 34
     - -0.12
     - -0.34
     - -0.13
     - -0.04
     - -0.18
   * - fs, 27 C, 1.8 V
     - 9
     - 0.9999
     - 0.8370
     - 9
     - -0.13
     - -0.15
     - -0.09
     - -0.06
     - -0.39
   * - ss, 85 C, 1.71 V
     - 23
     - 1.0002
     - 0.9366
     - 23
     - -0.18
     - -0.29
     - -0.14
     - -0.08
     - -0.36
   * - ss, 27 C, 1.8 V, passives typical
     - 20
     - 1.0013
     - 0.9158
     - 20
     - -0.21
     - -0.33
     - -0.14
     - -0.05
     - -0.39
   * - ff, 85 C, 1.71 V, passives low
     - 42
     - 1.0000
     - 1.0583
     - 42
     - -0.09
     - -0.17
     - -0.10
     - -0.08
     - -0.10
   * - ff, 27 C, 1.8 V, passives low
     - 38
     - 0.9995
     - 1.0344
     - 38
     - -0.11
     - -0.23
     - -0.10
     - -0.07
     - -0.17
   * - ss, -40 C, 1.89 V, passives high
     - 7
     - 0.9983
     - 0.7980
     - 7
     - -0.29
     - -0.35
     - -0.13
     - -0.02
     - -0.47
   * - ss, 27 C, 1.8 V, passives high
     - 8
     - 1.0079
     - 0.8139
     - 9 (0.9978)
     - -0.27
     - -0.33
     - -0.12
     - -0.02
     - -0.56
   * - ff, 85 C, 1.89 V, passives high
     - 4
     - 0.9957
     - 0.7691
     - 4
     - -0.10
     - -0.13
     - -0.05
     - -0.02
     - -0.17
   * - ff, 27 C, 1.8 V, passives high
     - 9
     - 1.0044
     - 0.8157
     - 9
     - -0.17
     - -0.22
     - -0.08
     - -0.01
     - -0.35
   * - ss, -40 C, 1.71 V, passives low
     - 48
     - 1.0017
     - 1.0933
     - 48
     - -0.14
     - -0.34
     - -0.19
     - -0.10
     - +0.07
   * - ss, 27 C, 1.8 V, passives low
     - 37
     - 1.0017
     - 1.0303
     - 37
     - -0.15
     - -0.31
     - -0.17
     - -0.09
     - -0.28

The bench runs at every crossing, the trimmed gain lies within 0.9957 to 1.0079 MHz/uA, and
every agreement figure is within 0.56%. At fs and at ff, 85 C and 27 C with passives high,
the effective dead time at 10 uA is below zero (-0.27, -1.68 and -1.44 ns), which the model
now carries as a latch delay less a larger Rz lead. The model's search and the transistors'
own search pick the same code everywhere except at ss, 27 C, 1.8 V with passives high, the
process of ss_cold at the gain row's condition, where the model picks 8 (1.0079 MHz/uA) and
the transistors 9 (0.9978). The model reads 0.27% low there, which moves the boundary between
codes 8 and 9 by about a quarter of a step, and both codes keep the gain within 2%. At ss, -40 C, 1.71 V with passives low, where the model with
bit weights from code 0 picked 47 against the transistors' 48, both now pick 48. With the
code-0 capacitance moved so that the target lies at codes 0.4 and 62.6, the search ends at
code 0 and code 63 at every condition, which is the code the rounding must give.

The kick holds ramp 2 and sets q high while the supply rises. With the 10 us ramp of the
corners above it releases 1.2 to 3.2 us before the supply reaches 1.71 V. With the supply
ramps at tt it releases 0.56 us after the 1.71 V instant for a 1 us ramp (first edge 1.61 us
after it), and 22 us and 226 us before the instant for 100 us and 1 ms ramps (first edges
0.39 us and 0.90 us after it).

The trip point was also run over 1.71, 1.8 and 1.89 V and -40, 27 and 85 C at tt, ss_cold
and ff_hot (``make blocks``) on the schematic of the first circuit. At tt it moved from 0.804
to 0.853 V with supply and by less than 0.01 V with temperature, and over the three corners it
spanned 0.761 to 0.880 V.

Power-down at the crossings
---------------------------

The three power-down benches ran at every crossing (``make -j8`` of their runs of
``make crossings`` on the tree of commit 82138b0, 2026-12-25, extracted core, no mismatch). The
supply and the photodiode's voltage are with en low and 10 uA of light; the wake-up and the
first period are at 1 uA from en rising; the glitches and the static time are the worst of
the four phases at 1 uA at which en falls. After a 1 us supply ramp with en low, q was high at
every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply with en low (uA)
     - Photodiode (mV)
     - Wake-up (us)
     - First period (%)
     - Glitches
     - Static after (us)
   * - sf
     - 0.0005
     - -9.2
     - 0.90
     - -1.0
     - 0
     - 0.16
   * - fs
     - 0.18
     - -9.9
     - 1.00
     - -1.2
     - 0
     - 0.16
   * - ss_hot
     - 0.012
     - -13.2
     - 1.12
     - -1.3
     - 0
     - 0.23
   * - ff_hot_low_supply
     - 0.51
     - -12.2
     - 0.83
     - -2.1
     - 0
     - 0.15
   * - ss_cold_high_supply
     - 0.0003
     - -6.8
     - 1.06
     - -0.29
     - 0
     - 0.16
   * - ff_hot_passives_high
     - 0.59
     - -11.2
     - 0.98
     - -0.82
     - 0
     - 0.14
   * - ss_cold_passives_low
     - 0.0002
     - -7.5
     - 0.97
     - -0.72
     - 0
     - 0.20

Every figure meets its row's limit (off_supply 1 uA, off_photodiode_bias 50 mV, wake_up 5 us,
wake_first_period 10%, sleep_glitches 0, sleep_static 1 us).
