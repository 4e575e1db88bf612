# empico

empico is a current-to-frequency converter IP for the light channel of an ambient-light sensor
on SKY130. It turns a photocurrent of 0.1 to 10 uA into a square wave of 1.00 MHz per uA. The
specification holds the gain within 2% after trim at every process corner, from 1.71 to 1.89 V
and -40 to 85 C.

The input current charges two equal MIM ramp capacitors in turn. Each ramp ends when it
crosses the input threshold of a cross-coupled NOR2 latch, which flips, resets that ramp and
steers the current to the other one, so the core needs no comparator and no reference. A
res_high_po resistor Rz in series with each ramp bank makes the latch see the ramp early by
Rz·C, which cancels the latch's dead time. A 6-bit binary array of unit MIMs on each ramp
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

The table below is from the schematic of the first circuit, before the repairs F1 to F3 and
before the core was drawn, from one run of `signoff run signoff/empico.toml` on 2026-12-24.
Mismatch rows use 8 fixed-seed samples at tt. The limits are the specification's. It is kept
until a complete run on the drawn core replaces it.

The CI run of 2026-12-24 on a clean clone, with the core extracted from its layout (area
18314 um2), read: gain 0.9975 to 1.0039 MHz/uA, function 0.9946 to 1.0024, drift at most
6.08%, trim_top at least 17.9% and trim_bottom at least 14.1%, startup at most 1.04 us,
supply 35.7 uA at 10 uA (tt), residual dead time at most 0.129 ns, dead-state recovery at
every corner and in all 8 mismatch samples, dark supply at most 52.9 uA. It missed
reset_at_flip at ff_hot (43.3 nA against 10 nA), and linearity and trim_step did not finish
within signoff's time-out. A run of the same layout, stopped before its end, put linearity at
2.78, 3.21 and 2.01% at tt, ss_cold and ff_hot against 2%. signoff/pending lists all three.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (MHz/uA, code from the transistor search at 27 C, 1.8 V) | 0.98 to 1.02 | 0.9975 | 0.9965 | 1.0015 |
| function, function_typical (MHz/uA, whole circuit, clock running) | 0.98 to 1.02 | 0.9976 | 1.0028 | 0.9992 |
| function_mismatch (MHz/uA, 8 samples) | 0.98 to 1.02 | 0.9978 to 1.0032 | | |
| linearity (%), 0.1 to 10 uA | at most 2 | 0.104 | 0.113 | 0.104 |
| linearity_20ua (%, stretch) | at most 3 | 0.353 | 0.236 | 0.387 |
| drift (%, worst of 6 supply and temperature points) | at most 10 | 3.52 | 3.04 | 4.29 |
| trim_top (%) | at least 3 | 23.9 | 9.8 | 43.9 |
| trim_bottom (%) | at least 3 | 25.5 | 36.9 | 9.5 |
| trim_step (%) | at most 1.2 | 1.047 | | |
| startup (us after 1.71 V) | at most 5 | 0.76 | 0.41 | 1.23 |
| startup_mismatch (us, worst of 8) | at most 5 | 0.92 | | |
| supply_current (uA at 10 uA input) | at most 80 | 36.6 | | |
| agreement (%) | at most 1 | not built | not built | not built |
| mirror_ratio (%, own row) | at most 0.3 | 0.021 | 0.074 | 0.026 |
| mirror_ratio_mismatch (%, own row, worst of 8) | at most 0.3 | 0.126 | | |
| residual_dead_time (ns, own row) | at most 0.3 | 0.025 | 0.053 | 0.003 |
| reset_at_flip (nA, own row) | at most 10 | 0.00001 | 0.0000 | 0.0041 |
| dead_state_recovery (own row) | 1 | 1 | 1 | 1 |

The logic and flow rows wait for empico_cal, and agreement waits for the model, as
signoff/pending lists. At tt the search picks code 23, and the untrimmed gain at the centre
code 32 is 0.93 MHz/uA (0.78 at ss_cold, 1.13 at ff_hot). The crossings outside CI are in
doc/crossings.rst.

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| empico | ip/empico.spice | vdd vss ipd trim0..trim5 fout | top level with estimated wire loads |
| empico_mirror | ip/empico_mirror.spice | vdd vss iin iout | pfet_01v8 low-voltage cascode mirror, 1:1, cascode gate from a 1/10 replica |
| empico_core | ip/empico_core.spice, layout/empico_core.tcl | vdd vss iin kick trim0..trim5 q qb | ramp banks, Rz, trim arrays, steering and reset switches, NOR2 latch, dead-state detector; drawn, and simulated from its extraction |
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
metal3 tracks in which the ramps and the latch outputs each keep a track of their own. Wells
and substrate are tied inside the cell and every port is labelled on metal.
signoff/empico_core.toml checks the drawn core alone (DRC in the KLayout deck and Magic's
rules, LVS, capacitance extraction, and the core's dead-time row), and signoff/empico.toml
runs every row with the core extracted. `make layout_png` redraws doc/plots/empico_core_layout.png.

![empico_core layout](doc/plots/empico_core_layout.png)

## Running it

The project needs ngspice (45 was used), Magic (8.3 was used), the SKY130A PDK at `$PDK_ROOT`, Python 3 with pytest,
and `signoff`, the sign-off tool that judges every figure against the specification's limits.
The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at the typical corner, searches the trim code at 1 uA and prints the gain (gain_mhz_per_ua) |
| `make test` | builds, runs the unit tests, runs `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make blocks` | block benches at tt, ss_cold and ff_hot, logged to build/blocks.log |
| `make -j8 crossings` | block benches at the crossings of the specification's ranges, one folder a run, logged to build/crossings.log |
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
