Crossings
=========

The sign-off corners pair slow transistors with high passives at 1.71 V and -40 C, and fast
transistors with low passives at 1.89 V and 85 C. The specification's ranges allow other
combinations, so each block bench was also run once at the corners below, outside CI, with
``make crossings`` (configuration crossings/empico_crossings.toml). The figures are from the
schematic of the first circuit, before the repairs F1 to F3, one run a bench and
corner with no mismatch.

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

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point Vt (V)
     - Mirror ratio change (%)
     - Residual dead time (ns)
     - Code at 1 uA (core)
     - trim_top, trim_bottom (%)
     - Start-up after 1.71 V (us)
     - Dead-state recovery
   * - sf
     - 0.746
     - 0.019
     - 0.030
     - 35
     - 38.4, 17.2
     - 0.46
     - yes
   * - fs
     - 0.906
     - 0.026
     - 0.062
     - 12
     - 12.7, 31.9
     - 0.21
     - yes
   * - ss_hot
     - 0.831
     - 0.091
     - 0.187
     - 21
     - 22.9, 25.8
     - 0.26
     - yes
   * - ff_hot_low_supply
     - 0.761
     - 0.064
     - 0.024
     - 56
     - 53.0, 3.7
     - 0.71
     - yes
   * - ss_cold_high_supply
     - 0.880
     - 0.046
     - 0.012
     - 3
     - 3.6, 40.5
     - 0.46
     - yes
   * - ff_hot_passives_high
     - 0.811
     - 0.026
     - 0.218
     - 10
     - 13.2, 35.3
     - 0.49
     - **no**
   * - ss_cold_passives_low
     - 0.830
     - 0.074
     - 0.264
     - 42
     - 39.4, 11.7
     - 0.67
     - yes

The residual dead time stays within 0.3 ns at both crossings of passives against
transistors (0.218 ns at ff_hot_passives_high, 0.264 ns at ss_cold_passives_low), which are
the cases where Rz·C and the latch delay move apart. The trim range keeps at least 3% to
spare at every crossing. Its tightest ends are code 63 at ff_hot_low_supply (3.7%) and code 0
at ss_cold_high_supply (3.6%), and the core's code at 1 uA runs from 3 to 56. The mirror keeps
its input at 0.52 V or more at 10 uA (ss_cold_passives_low) and its replica near 20%. The
reset current of the charging ramp up to the flip stays below 5 pA everywhere.

The kick holds ramp 2 and sets q high while the supply rises. With a 10 us ramp it releases
1.2 to 3.2 us before the supply reaches 1.71 V. With the supply ramps at tt it releases
0.56 us after the 1.71 V instant for a 1 us ramp (first edge 1.60 us after it), and 22 us
and 226 us before the instant for 100 us and 1 ms ramps (first edges 0.20 us and 0.15 us
after it).

The trip point was also run over 1.71, 1.8 and 1.89 V and -40, 27 and 85 C at tt, ss_cold
and ff_hot (``make blocks``). At tt it moves from 0.804 to 0.853 V with supply and by less
than 0.01 V with temperature, and over the three corners it spans 0.761 to 0.880 V.

Open cases of the first circuit
-------------------------------

The results above come from the first circuit's schematic. Its two open cases were mended
afterwards: the dead state at ff_hot_passives_high by a regenerative recovery (F1 in
doc/design_review.rst, doc/notes/dead_state_recovery.rst), and the core bench's extra
hand-offs at ff and 85 C, which came from the bench's upset pfet leaking into iin, by giving
that pfet its own source (F3).

On the extracted core
---------------------

With the core drawn, ``make -j8 crossings`` was run once on the extracted core, with Rz at
52.4 um and trim units of 1.35 um. At the two crossings of passives against transistors the
residual dead time read -1.64 ns (ff_hot_passives_high) and +2.01 ns (ss_cold_passives_low)
against 0.3 ns, because the drawn wiring lengthens the latch delay, which follows the
transistors, while Rz C follows the passives. The trim range kept 0.92% at the top
(ff_hot_passives_high) and 2.54% at the bottom (ss_cold_passives_low) against 3%. Both stand
in signoff/pending.

Since that run Rz is 46.4 um, the trim units are 1.44 um and the main plates 6.33 um, which
widens the trim range by about 14% of its span. The crossings have not been run on the
extracted core since that change, so no figure above is from the core as it now stands.
