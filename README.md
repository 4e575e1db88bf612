# empico

empico is a current-to-frequency converter IP for the light channel of an ambient-light sensor
on SKY130. It turns a photocurrent of 0.1 to 10 uA into a square wave of 1.00 MHz per uA. The
specification holds the gain within 2% after trim at every process corner, from 1.71 to 1.89 V
and -40 to 85 C.

The input current charges two equal MIM ramp capacitors in turn. Each ramp ends when it
crosses the input threshold of a cross-coupled NOR2 latch, which flips, resets that ramp and
steers the current to the other one, so the core needs no comparator and no reference. A
resistor Rz in series with each ramp bank makes the latch see the ramp early by Rz·C, which
cancels the latch's dead time; it is res_high_po in series with an nfet and an lvt pfet in
triode, so that it follows the transistor corners as the dead time does. Each bank behind Rz
has a reset switch of its own beside the ramp node's. A 6-bit binary array of unit MIMs on each ramp
node trims the capacitance, and the trim code is a pin. The design follows the twin-capacitor
converter of D. Imbrea, "Linear Current-to-Frequency Converter with Wide Output Range"
(section 2), with the threshold given real overdrive, the dead time cancelled and the gain
trimmed.

```
            vdd                          trim0..trim5 (pins)
             |                                |
 photodiode  |   +---------------+   iramp   +------------------------------+
 (bench) ipd +---| empico_mirror |---------->| empico_core                  |  q   +---------------+  fout
             |   | cascoded 1:1  |           | ramp banks with Rz, trim     |----->| empico_buffer |-----> D of the
             |   +---------------+           | arrays, steering and reset   |      +---------------+       synchroniser
             |                               | switches, NOR2 latch,        |                              flip-flop
             |   +---------------+   kick    | dead-state detector          |
             +---| empico_kick   |---------->|                              |
                 +---------------+           +------------------------------+
```

## Results

The table is from the CI run of 2026-12-25 (`.ci/run` on a clean clone, commit 39c5e8f), in
which `signoff run signoff/empico.toml` simulated every row with empico_core extracted from its
layout (area 18562 um2, capacitance only) and the mirror, kick, buffer and standard cells from
their schematics; the residual_dead_time row comes from `signoff run signoff/empico_core.toml`
in the same CI run, on the core alone, extracted. signoff words a whole-circuit row "on the
schematic" because the other blocks have no layout yet. Mismatch rows use 8 fixed-seed samples
at tt. The limits are the specification's.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (MHz/uA, code from the transistor search at 27 C, 1.8 V) | 0.98 to 1.02 | 1.0019 | 1.0040 | 0.9984 |
| function, function_typical (MHz/uA, whole circuit, clock running) | 0.98 to 1.02 | 1.0012 | 1.0011 | 0.9970 |
| function_mismatch (MHz/uA, 8 samples) | 0.98 to 1.02 | 0.9974 to 1.0024 | | |
| linearity (%), 0.1 to 10 uA | at most 2 | 0.81 | 1.81 | 0.49 |
| linearity_typical (%, stretch) | at most 1 | 0.81 | | |
| linearity_20ua (%, stretch) | at most 3 | 6.93 (missed) | 12.97 (missed) | 3.72 (missed) |
| drift (%, worst of 6 supply and temperature points) | at most 10 | 5.78 | 5.99 | 5.91 |
| trim_top (%) | at least 3 | 21.3 | 17.7 | 25.0 |
| trim_bottom (%) | at least 3 | 23.2 | 29.4 | 16.3 |
| trim_step (%) | at most 1.2 | 0.945 | | |
| startup (us after 1.71 V) | at most 5 | 0.63 | 0.19 | 1.15 |
| startup_mismatch (us, worst of 8) | at most 5 | 1.07 | | |
| supply_current (uA at 10 uA input) | at most 80 | 36.0 | | |
| agreement (%) | at most 1 | not built | not built | not built |
| mirror_ratio (%, own row) | at most 0.3 | 0.021 | 0.074 | 0.026 |
| mirror_ratio_mismatch (%, own row, worst of 8) | at most 0.3 | 0.126 | | |
| residual_dead_time (ns, own row, signoff/empico_core.toml, magnitude) | at most 0.3 | 0.138 | 0.140 | 0.009 |
| reset_at_flip (nA, own row) | at most 10 | 0.051 | 0.050 | 0.086 |
| dead_state_recovery (own row) | 1 | 1 | 1 | 1 |
| dead_state_recovery_mismatch (own row, 8 samples) | 1 | 1 in every sample | | |
| dark_supply (uA, own row, a ramp held anywhere) | at most 80 | 27.1 | 17.3 | 69.1 |

The supply bench at tt reads 3.5 uA at 0.1 uA input, 7.0 uA at 1 uA and 36.0 uA at 10 uA,
of which the mirror's branches draw 2.0 uA. In the dark, with both ramps discharged, the core
draws 1.4 uA at tt (1.3 and 1.6 uA at ss_cold and ff_hot, dark_supply bench). The search picks
code 22 at tt, 16 at ss_cold and 31 at ff_hot, where the untrimmed gain at code 32 is 0.929,
0.873 and 0.991 MHz/uA. Above full scale the gain rises: at 15 uA it reads 1.017 (ff_hot),
1.042 (tt) and 1.080 (ss_cold) MHz/uA, and at 20 uA 1.053, 1.111 and 1.215, so the 20 uA
stretch row is missed at every corner.

signoff/pending lists what is open: the logic, flow and model rows that wait for empico_cal and
the model, the residual dead time at three crossings, the review of the changed core, and the
CI time. The whole CI run took 3072 s (51 minutes) of wall time and 342 CPU minutes on eight cores, over
the 30 minute aim; its longest runs, the three linearity runs, ended 27.7 to 28.5 minutes after
they started, close to signoff's 30 minute time-out (doc/notes/ci_time.rst). The crossings outside CI are in doc/crossings.rst.

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| empico | ip/empico.spice | vdd vss ipd trim0..trim5 fout | top level with estimated wire loads |
| empico_mirror | ip/empico_mirror.spice | vdd vss iin iout | pfet_01v8 low-voltage cascode mirror, 1:1, cascode gate from a 1/10 replica |
| empico_core | ip/empico_core.spice, layout/empico_core.tcl | vdd vss iin kick trim0..trim5 q qb | ramp banks, Rz, trim arrays, steering switches, ramp and bank reset switches, NOR2 latch, dead-state detector; drawn, and simulated from its extraction |
| empico_kick | ip/empico_kick.spice | vdd vss kick | skewed power-up latch released by a res_high_po and MIM timer, no static current |
| empico_buffer | ip/empico_buffer.spice | vdd vss in out | two inverters from q to the flip-flop's D pin |

The trim arrays inside empico_core are typed out by scripts/trim_array.py, and `make build`
fails when the netlist and the script disagree.

## Layout

empico_core is drawn by a short Magic script, layout/empico_core.tcl, which `make layout` runs
in batch mode into build/layout/ (the GDS is never committed). It places the kit's device
generators and draws every wire itself. Each ramp's four main capacitor units sit in one row,
interleaved ABBABAAB between the two Rz. Each 6-bit trim array is a 10 by 10 map of unit MIMs
(1.44 um) whose binary groups are spread about the array's centre inside a ring of dummy units,
with one nfet switch under each unit. The steering and reset switches, the latch, its buffers
and the detector sit in two transistor rows above the arrays, joined through a channel of
metal3 tracks. The latch is in the middle of the rows with the loads of qb on one side and
those of q on the other, and q and qb each take a track next to each row, joined by one
metal2 jumper, so the latch outputs carry about 15 and 20 fF of wiring. Each bank reaches its
reset switch on a metal4 column from its trim array. Wells and substrate are tied inside the
cell and every port is labelled on metal.
signoff/empico_core.toml checks the drawn core alone (DRC in the KLayout deck and Magic's
rules, LVS, capacitance extraction, and the core's dead-time row), signoff/empico.toml
runs every row with the core extracted, and signoff/empico_passives.toml holds linearity at
the two crossings of passives against transistors. `make layout_png` redraws doc/plots/empico_core_layout.png.

![empico_core layout](doc/plots/empico_core_layout.png)

## Running it

The project needs ngspice (45 was used), Magic (8.3 was used), the SKY130A PDK at `$PDK_ROOT`, Python 3 with pytest,
and `signoff`, the sign-off tool that judges every figure against the specification's limits.
The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at the typical corner, searches the trim code at 1 uA and prints the gain (gain_mhz_per_ua) |
| `make test` | builds, runs the unit tests, runs `signoff run` on every configuration in signoff/, one after the other, then prints signoff/pending |
| `make blocks` | block benches at tt, ss_cold and ff_hot, logged to build/blocks.log |
| `make -j8 crossings` | block benches, trim_range and linearity at the crossings of the specification's ranges, one folder a run, logged to build/crossings.log |
| `make layout` | draws empico_core into build/layout/ with Magic |

`.ci/run` installs what CI needs and calls `make test`.

Until the calibration logic (empico_cal) and the model exist, the calibration bench takes
its trim code from a search on the transistors at 27 C and 1.8 V, and prints so. Every bench
that needs a code runs the same search (benches/search.ctl) at 1 uA. The period is linear in
the ramp capacitance, so 1/gain is a straight line in the code: the gains at codes 32 and 0
place the line, the code where it meets 1 MHz/uA is simulated next, and the search then steps
one code at a time until it holds neighbours either side of 1 MHz/uA and keeps the closer. It
takes four trials at most corners and never more than eight. The drift bench stops after the
third trial, because a code either side of the closest does not change the drift.
The core's dead-time bench (benches/core_deadtime.sp) runs the core alone and takes the code
where the line through codes 32 and 0 meets 1 MHz/uA, after two trials, with no steps after
them.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench, the whole-circuit fixture and search, and the measurement scripts |
| signoff/ | the specification's limits (copy of the lock), the configuration, and pending |
| crossings/ | configuration of the corners outside CI |
| scripts/ | generators of the netlists' regular parts |
| tests/ | unit tests of the measurements, and planted faults in tests/faults/ |
| layout/ | the Magic script that draws empico_core |
| doc/ | design review, crossings, notes on design failures in doc/notes/, and plots in doc/plots/ |
