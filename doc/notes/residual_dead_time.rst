Residual dead time across the transistor corners
================================================

Failure
-------

Once each reset let go ahead of its steering switch (doc/notes/linearity_extracted.rst), the
residual dead time at 10 uA on the extracted core read -0.26, +0.46 and -0.51 ns at tt, ss_cold
and ff_hot with Rz all poly (res_high_po 1.41/42.2), against 0.3 ns.

Cause
-----

Rz C has to cancel the latch delay td. At the three CI corners (extracted core, fixed codes
26, 17 and 38) td is 4.41, 5.90 and 3.42 ns, while the poly Rz (10.0, 10.98 and 8.87 kohm) with
the ramp capacitance (main unit 84, 96 and 73 fF) gives Rz C of 4.67, 5.41 and 3.92 ns. The
delay spreads by 2.5 ns between the transistor corners, Rz C by 1.5 ns, because the ss_cold
corner pairs slow transistors with high passives and ff_hot fast transistors with low passives
only partly in step. A poly-only Rz can only sit between the two ends.

Attempts
--------

All on a copy of the extracted netlist of the core, in the core fixture, at the fixed codes
above; residual at tt / ss_cold / ff_hot.

1. Part of Rz as a low-threshold nfet in triode (nfet_01v8_lvt 1.2/0.5, gate at vdd) in series
   with 19.4 um of poly: -0.38 / +0.11 / -0.64 ns. The lvt device tracks the corner too weakly.
2. A standard nfet_01v8 1.6/0.5 with 19.4 um of poly: -1.33 / -2.61 / -1.11 ns. The narrow
   device is far too resistive near the trip point, and its resistance swings the wrong way
   for ss_cold.
3. Standard nfet widths against poly length, at the same codes: w 3.2 with 28 um,
   -0.53 / -1.29 / -0.52; w 3.9 with 26.5 um, +0.01 / -0.39 / -0.09; w 5 with 30 um,
   -0.002 / -0.12 / -0.11; w 5 with 30.6 um, -0.07 / -0.14 / -0.17; w 6 with 31.2 um,
   +0.09 / +0.15 / -0.04 ns. A longer poly moves every corner negative, a wider nfet moves
   ss_cold positive.

4. The result of attempt 3 drawn as four nfet_01v8 1.25/0.5 with res_high_po 1.41/29.4: on
   the extracted core (signoff/empico_core.toml, codes from the old bit search) +0.68 /
   +0.10 / +0.42 ns. The nfets' junctions and the new rzmid wiring add about 30 fF to each
   ramp, which lowered the gain about 7% before trim, moved the codes down by about 9 and
   left trim_top at 1 uA at ff, 85 C, 1.89 V with passives high at -0.4% against 3%.
5. Retuned on copies of the extracted netlist with the nfet width, poly length and main plate
   side edited (per um of nfet width +0.91, +1.63 and +0.72 ns at tt, ss_cold and ff_hot; per
   um of poly -0.091, -0.112 and -0.082 ns), then drawn: nfets 2.07/0.5, poly 43 um, plates
   5.85 um. Extracted, +0.164 / -0.048 / -0.066 ns, but at the crossings (doc/crossings.rst)
   +0.55 ns at sf, -0.90 ns at fs, +0.75 ns at ss_cold_high_supply and -0.46 ns at
   ff_hot_low_supply. The nfet follows the nfet corner alone, while the latch delay follows
   both, and with its gate at vdd, its source near the trip point and its body at vss it has
   little overdrive, so it also follows the trip point and the supply.
6. A standard pfet_01v8 in parallel with each nfet (gate at vss, 3.0/0.5, nfets 1.5/0.5, poly
   43 um), on netlist copies: +0.35 ns at sf and -1.31 ns at fs. At the trip point, with its
   body at vdd, the standard pfet is nearly off.
7. A pfet_01v8_lvt in parallel with each nfet, on netlist copies: 1/0.5 with nfets 2.07/0.5
   and poly 47 um gave +0.14 / -0.29 / -0.01 ns and +0.19 / -0.10 ns at sf / fs; 2/0.5 with
   poly 52 um gave -0.04 / -0.65 / -0.04 and -0.28 / +0.07 ns.

8. Drawn with nfets 2.22/0.5, lvt pfets 1/0.5, poly 48.5 um and plates 5.8 um: +0.159 /
   -0.072 / +0.002 ns, but trim_top at ff, 85 C, 1.89 V with passives high read 2.52%
   against 3%, since the pfets and the longer poly add to the ramp. With plates 5.65 um and
   poly 50 um: trim_top 5.69% there, and the residual -0.28 ns at ss_cold. After trim the ramp
   capacitance is the same whatever the plates, so only the poly moved the residual; poly 49
   um sits between the two.

Fix
---

Rz is four nfet_01v8 2.22/0.5 (gate at vdd) and four pfet_01v8_lvt 1/0.5 (gate at vss) in
parallel, in series with res_high_po 1.41/49, and the main plates shrink from 6.33 to 5.65 um
a side, which pays back the capacitance that the transistors add to each ramp and centres the
trim range between its two tightest ends. Near the trip point the pair's triode resistance
follows both transistor corners as the latch delay does, so the sum follows transistors and
passives in part each.

Drawn and extracted (signoff run signoff/empico_core.toml at commit
144d70c, which ended SIGNOFF PASS, and again in the CI run at 39c5e8f), the residual
reads +0.138, -0.140 and -0.009 ns at tt, ss_cold and ff_hot, at codes 22, 16 and 30, against
0.3 ns, and the planted layout fault (both Rz 20 um short) fails the row. At the crossings
(signoff sim of crossings/empico_crossings.toml, same tree) it reads +0.17 ns at sf, -0.10 ns
at fs, +0.29 ns at ss_hot, -0.297 ns at ff_hot_low_supply, +0.50 ns at
ss_cold_high_supply, -1.19 ns at ff_hot_passives_high and +1.21 ns at ss_cold_passives_low.
The last three miss 0.3 ns and stand in signoff/pending: the passives still move the poly
part of Rz and the main plates apart from the latch delay, and the nfet's gate at vdd still
follows the supply. On the whole circuit with this core, trim_top is 5.71% at ff, 85 C,
1.89 V with passives high and trim_bottom 6.08% at ss, -40 C, 1.71 V with passives low,
against 3%.
