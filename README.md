# empico

empico is a current-to-frequency converter IP for the light channel of an ambient-light sensor
on SKY130. It turns a photocurrent of 0.1 to 10 uA into a square wave of 1.00 MHz per uA and
runs from 1.71 to 1.89 V and -40 to 85 C. A search at start-up trims the gain to within 2% at
27 C and 1.8 V at every process corner. With that code held, the gain moves by about -0.43% per
10 mV of supply and -0.029% per kelvin at tt, and by at most 6.2% over the whole range (drift
bench on the extracted blocks, CI run of commit 13d77be). A search run at the operating condition
trims to within 2% there at tt, ss and ff with their own passives. At fs with passives high, hot
and at high supply, and at sf with passives low, cold and at low supply, the target lies outside
the trim range and a search there cannot reach it. A pin en powers the channel down: with en
low the photodiode is held at zero bias, the mirror carries no current, both ramps are held
discharged with fout high, and the channel draws 6 nA at tt with 10 uA of light; the first good
fout edge comes about 1 us after en rises.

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
                      en (pin)
                      |
            vdd       +-----------------------------+     trim0..trim5 (pins)
             |        |                             |           |
 photodiode  |   +----v----------+   iramp   +------v-----------v-----------+
 (bench) ipd +---| empico_mirror |---------->| empico_core                  |  q   +---------------+  fout
             |   | cascoded 1:1, |           | ramp banks with Rz, trim     |----->| empico_buffer |-----> D of the
             |   | input clamp,  |           | arrays, steering and reset   |      +---------------+       synchroniser
             |   | output steer  |           | switches, NOR2 latch,        |                              flip-flop
             |   +---------------+           | dead-state detector, sleep   |
             |                               | timer                        |
             |   +---------------+   kick    |                              |
             +---| empico_kick   |---------->|                              |
                 +---------------+           +------------------------------+
```

## Results

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, every row with its
figure at each corner, the calibration at each corner and the main curves.

The table is from the CI run of 2026-12-25 (`.ci/run` on a clean clone with an empty HOME,
commit 13d77be), in which `signoff run` of signoff/empico.toml simulated every row with
empico_core, empico_mirror, empico_kick and empico_buffer each extracted from its own layout
(capacitance only), the standard cells from their schematics and the estimated wire loads of
ip/empico.spice between the blocks. residual_dead_time, mirror_ratio, kick_release and
buffer_transition come from the configuration of that block alone (signoff/empico_core.toml,
empico_mirror.toml, empico_kick.toml, empico_buffer.toml), and linearity_passives from
signoff/empico_passives.toml, in the same CI run. trim_step is stated on the schematic, and its
figure comes from signoff/empico_schematic.toml in the CI run of 2026-12-26 (commit de3187d),
with the core's schematic carrying the estimated wire loads of its drawing and every code
simulated. Every other figure of that run equals the table's. The locked row in
signoff/empico.toml reads 0.929% on the extracted core, at the codes around its largest
predicted steps. Mismatch rows use 8 fixed-seed samples at tt.
The limits are the specification's, and those of the rows marked own are the project's.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (MHz/uA at 27 C and 1.8 V, transistors at the code empico_cal picks around the model) | 0.98 to 1.02 | 1.0021 | 1.0082 | 0.9998 |
| function, function_typical (MHz/uA, whole circuit, clock running) | 0.98 to 1.02 | 1.0018 | 1.0009 | 1.0002 |
| function_mismatch (MHz/uA, 8 samples) | 0.98 to 1.02 | 0.9961 to 1.0040 | | |
| linearity (%), 0.1 to 10 uA | at most 2 | 0.79 | 1.24 | 0.82 |
| linearity_typical (%, stretch) | at most 1 | 0.79 | | |
| linearity_20ua (%, stretch) | at most 3 | 3.07 (missed) | 4.61 (missed) | 1.67 |
| drift (%, worst of 6 supply and temperature points) | at most 10 | 5.95 | 6.20 | 5.80 |
| trim_top (%) | at least 3 | 19.0 | 16.2 | 22.4 |
| trim_bottom (%) | at least 3 | 24.2 | 29.9 | 17.5 |
| trim_step (%, core's schematic, every code) | at most 1.2 | 0.908 | | |
| startup (us after 1.71 V) | at most 5 | 0.73 | 0.18 | 1.18 |
| startup_mismatch (us, worst of 8) | at most 5 | 1.08 | | |
| supply_current (uA at 10 uA input) | at most 80 | 32.8 | | |
| agreement (%, model against transistors at 1 uA and the picked code) | at most 1 | 0.202 | 0.343 | 0.163 |
| agreement_code0 (%, own row, 1 uA, code 0) | at most 1 | 0.309 | 0.474 | 0.235 |
| agreement_code63 (%, own row, 1 uA, code 63) | at most 1 | 0.076 | 0.110 | 0.091 |
| agreement_3ua (%, own row, 3 uA, the picked code) | at most 1 | 0.389 | 0.377 | 0.170 |
| model_closed_form (%, own row, model alone at its seven reads) | at most 0.05 | 0.0008 | 0.0020 | 0.0017 |
| logic_bench (failed cases of 11, empico_cal around the model) | 0 | 0 | | |
| logic_reset (unknown outputs after reset, Icarus) | 0 | 0 | | |
| flow_setup_slack (ns, worst of slow and fast, 5% derate) | at least 0 | 9.74 | | |
| flow_hold_slack (ns, worst of slow and fast, 5% derate) | at least 0 | 0.167 | | |
| flow_violations (routing, slew, capacitance, fanout, antenna) | 0 | 0 | | |
| mirror_ratio (%, own row, extracted mirror alone) | at most 0.3 | 0.023 | 0.071 | 0.071 |
| mirror_ratio_mismatch (%, own row, extracted mirror alone, worst of 8) | at most 0.3 | 0.117 | | |
| residual_dead_time (ns, own row, extracted core alone, magnitude) | at most 0.3 | 0.162 | 0.252 | 0.043 |
| kick_release (us against the source's 1.71 V on a 10 us ramp, own row) | -5 to 3 | -2.13 | -1.34 | -2.68 |
| buffer_transition (ns, own row, worst edge at the flip-flop's D pin, extracted buffer alone) | at most 1.5 | 0.200 | 0.238 | 0.231 |
| reset_at_flip (nA, own row) | at most 10 | 0.051 | 0.049 | 0.085 |
| dead_state_recovery (own row) | 1 | 1 | 1 | 1 |
| dead_state_recovery_mismatch (own row, states 5, 0 and 6, 8 samples) | 1 | 1 in every sample | | |
| dark_supply (uA, own row, a ramp held anywhere) | at most 80 | 26.4 | 14.4 | 68.4 |
| bank_residue (%, own row, 20 uA, code 0) | at most 1 | 0.13 | 0.42 | 0.21 |
| off_supply (uA, own row, en low, 10 uA of light) | at most 1 | 0.0061 | 0.0002 | 0.59 |
| off_supply_typical (uA, own row) | at most 0.1 | 0.0061 | | |
| off_photodiode_bias (mV, own row, en low, 10 uA of light, magnitude) | at most 50 | 9.5 | 7.5 | 11.2 |
| wake_up (us from en rising, own row, 1 uA) | at most 5 | 1.04 | 1.36 | 0.81 |
| wake_first_period (%, own row, first whole period against the settled one, magnitude) | at most 10 | 0.88 | 0.16 | 2.2 |
| sleep_glitches (own row, pulses under 20 ns and runts, four phases at 1 uA) | 0 | 0 | 0 | 0 |
| sleep_static (us from en falling to fout's last move, own row, worst of four phases) | at most 1 | 0.16 | 0.25 | 0.11 |

| Row | Limit | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|
| linearity_passives (%, own row, signoff/empico_passives.toml) | at most 2 | 1.17 | 1.56 |

At the other crossings of the specification's ranges the linearity error reads 0.77% at sf,
0.90% at fs, 0.83% at ss, 85 C, 1.71 V, 0.78% at ff, 85 C, 1.71 V with passives low and
0.66% at ss, -40 C, 1.89 V with passives high (`make -j8 crossings` on the tree of commit
0d9a952, extracted core, doc/crossings.rst).

The supply bench at tt reads 3.1 uA at 1 nA input with en high (over its first whole period),
3.5 uA at 0.1 uA, 6.6 uA at 1 uA and 32.8 uA at 10 uA. The bank keeps 0.19, 0.02 and 0.13% of its
peak at 1, 10 and 20 uA at tt, and 0.02, 0.34 and 0.42% at ss_cold, when its reset lets go
(core_bank, code 0). Above full scale the gain rises, so the
20 uA stretch row is missed at tt and ss_cold.

Calibration, from the calibration bench in the same CI run: empico_cal around the model with
1 uA applied, the gain on the transistors at its code, and the model's agreement with the
transistors at 1 uA at the picked code and at codes 0, 32 and 63, and at 3 uA. Each process is
shown at 27 C and 1.8 V (the gain row) and at its full corner (the agreement rows).

| Condition | Untrimmed gain at code 32 (MHz/uA) | Code | Trimmed gain (MHz/uA) | Agreement at 1 uA, picked code / 0 / 32 / 63 (%) | Agreement at 3 uA (%) |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.916 | 20 | 1.0021 | -0.20 / -0.31 / -0.16 / -0.08 | -0.39 |
| ss, 27 C, 1.8 V | 0.814 | 8 | 1.0082 | -0.32 / -0.39 / -0.16 / -0.05 | -0.65 |
| ff, 27 C, 1.8 V | 1.035 | 38 | 0.9998 | -0.15 / -0.28 / -0.18 / -0.11 | -0.23 |
| ss_cold | 0.865 | 15 | 1.0008 | -0.34 / -0.47 / -0.23 / -0.11 | -0.38 |
| ff_hot | 0.975 | 28 | 1.0001 | -0.16 / -0.24 / -0.13 / -0.09 | -0.17 |

The half period splits into the charge C Vt, the charge that C Vt leaves out, the latch delay
and the lead of the ramp node over its bank (section Calibration below). At code 32:

| Condition | Effective dead time at 0.1 / 1 / 10 uA (ns) | Latch delay at 0.1 / 1 / 10 uA (ns) | Lead Rz (C - Cr) (ns) | Residual at 0.1 / 1 / 10 uA (ns) | Charge beyond C Vt at 0.1 / 1 / 10 uA (fC) |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 60.8 / 9.10 / 0.43 | 21.0 / 11.4 / 4.76 | 4.90 | 16.1 / 6.46 / -0.14 | 4.5 / 2.6 / 5.4 |
| ss, 27 C, 1.8 V | 75.9 / 10.9 / 0.03 | 26.1 / 13.6 / 5.68 | 6.41 | 19.7 / 7.16 / -0.73 | 5.6 / 3.7 / 7.2 |
| ff, 27 C, 1.8 V | 32.4 / 6.38 / 0.65 | 11.8 / 9.36 / 4.02 | 3.63 | 8.13 / 5.73 / 0.39 | 2.4 / 0.7 / 2.5 |
| ss_cold | 78.5 / 12.7 / 0.29 | 22.0 / 13.5 / 5.51 | 6.38 | 15.6 / 7.14 / -0.87 | 6.2 / 5.5 / 10.9 |
| ff_hot | 16.6 / 5.21 / 0.49 | -0.21 / 7.87 / 4.00 | 3.73 | -3.94 / 4.15 / 0.27 | 2.1 / 1.1 / 2.1 |

The effective dead time is the core's half period less C(32) Vt / I. The residual is the latch
delay less the lead, and it is large at low current, where its charge is small. The latch delay
at 0.1 uA is close to zero because Vt is read on the 0.1 uA ramp. With the model's code-0
capacitance moved so that the target lies at codes 0.4 and 62.6 for the current that the search
applied, the search ends at code 0 (trimmed gain 1.0018 to 1.0040 MHz/uA) and at code 63 (0.9963
to 0.9977) at every condition, the codes that the rounding must give. The calibration bench also
ran at the seven crossings of the specification's ranges, with trimmed gains of 0.9957 to 1.0079
MHz/uA and agreement within 0.56% (doc/crossings.rst, on the tree of commit 32141ab, before the
power-down).

signoff/pending lists what is open: the core's own residual dead time at four crossings, where
whole-circuit linearity is met (doc/crossings.rst). The whole CI run of commit de3187d took 1230 s
of wall time and 96.6 CPU minutes (user and system) on eight cores, as .ci/run prints them, and
that of 51df05b 1326 s and 108.0 minutes, within the budget of 110 (doc/notes/ci_time.rst). Its longest bench run, the calibration bench at one
corner, took about 3.4 minutes.

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| empico | ip/empico.spice | vdd vss ipd trim0..trim5 en fout | top level with estimated wire loads |
| empico_mirror | ip/empico_mirror.spice, layout/empico_mirror.tcl | vdd vss iin en iout | pfet_01v8 low-voltage cascode mirror, 1:1, cascode gate from a 1/10 replica; for en low, the input clamp, the cascode gate's pull-up, the replica's switch, and the output switch and dump with their wake-up timer; drawn |
| empico_core | ip/empico_core.spice, layout/empico_core.tcl | vdd vss iin kick trim0..trim5 en q qb | ramp banks, Rz, trim arrays, steering switches, ramp and bank reset switches, NOR2 latch, dead-state detector, and the sleep timer that sets the detector's recovery action while en is low; drawn, and simulated from its extraction |
| empico_kick | ip/empico_kick.spice, layout/empico_kick.tcl | vdd vss kick | skewed power-up latch released by a res_high_po and MIM timer, no static current; drawn |
| empico_buffer | ip/empico_buffer.spice, layout/empico_buffer.tcl | vdd vss in out | two inverters from q to the flip-flop's D pin; drawn |
| empico_cal | rtl/empico_cal.sv | clk rst_n start fout trim[5:0] busy done stalled | calibration logic: fout synchroniser, period timer, successive-approximation search with one rounding window, trim register |
| empico (model) | model/empico.va | vdd vss ipd trim0..trim5 fout | Verilog-A phase integrator for the calibration records, compiled by OpenVAF; it models the running channel and has no en |

The trim arrays inside empico_core are typed out by scripts/trim_array.py, and `make build`
fails when the netlist and the script disagree. The core's estimated wire loads,
ip/empico_core_wires.spice, come from its extraction (scripts/core_wire_loads.py) and are
spliced in only for the schematic's simulation, so LVS compares the bare netlist.

## Power-down

en is active high and asynchronous; empico_cal and the trim pins need no change for it. The
figures of this section come from the CI run of 13d77be unless they name another. With en
low:

- **Photodiode at zero bias.** An nfet clamp (4/1) in the mirror holds ipd at vss, so the
  photocurrent flows from vss through the clamp and never from vdd, and the photodiode has 7.5
  to 11.2 mV across it at 10 uA (off_photodiode_bias), against the 0.48 V of forward bias that
  it reaches with the clamp open.
- **No current in the mirror.** en pulls the cascode gate to vdd, ahead of the clamp, which
  comes one inverter later; the replica leg, whose gate is ipd too, has a switch of its own; and
  the output leg is steered from iout into a dump.
- **Ramps and banks held discharged, latch set.** The mirror's output stops at once, so the
  ramps stop where they are and only a flip already under way completes. A sleep timer in the
  core (a 0.42/6 pfet and a 24 by 6 um MIM) rises 100 to 250 ns later and sets the dead-state
  detector's recovery action through a nor on stretchb: both ramps are pulled to vss, each bank
  follows through its reset switch or through Rz, and qb is held low, so q is high. The wait is
  longer than any pulse that counts as a glitch, so a latch that has just flipped keeps its
  level for at least that long before it is set.
- **fout static high.** fout follows q, and the latch cannot flip with both ramps at vss.

When en rises, sleep clears at once and the input leg charges ipd from vss to its operating
point. The output leg stays on the dump for about 0.5 us (a timer in the mirror: two 0.42/8
pfets in series and a 13 by 13 um MIM) and then turns to iout, so the charge of ipd, some 6 pF by
0.8 V, never reaches the ramps (doc/notes/wake_burst.rst). The kick still sets the latch at
power-up with en high or low: after a 1 us supply ramp with en held low, q is high at every
corner (off_supply bench).

Three benches, each short because a planted fault reruns it at every corner, hold the mode:

| Bench | What it does | Rows (own) |
|---|---|---|
| off_supply | whole circuit powered with en low and 10 uA of light, vdd current averaged from 2 to 3 us after the latch has been set; then a 1 us supply ramp with en low | off_supply, off_supply_typical, off_photodiode_bias |
| wake_up | powered with en low, en rises at 1 us, 1 uA, 11 us of fout after it | wake_up, wake_first_period |
| sleep_glitches | at 1 uA, en falls 2% into and 2% before the end of each half period of one period, and 1.5 us of fout follow each | sleep_glitches, sleep_static |

benches/power_down_post.py takes the figures from the waveforms that the decks write. The
wake-up delay uses the start-up row's definition, from en rising through vdd/2. A glitch is a
fout pulse between two crossings of vdd/2 that ends after en falls and is shorter than 20 ns, or
a runt, fout leaving a rail by a tenth of vdd and coming back without crossing vdd/2; the static
time is fout's last crossing of a tenth, a half or nine tenths of vdd after en falls.
tests/faults/replica_switch_on_vdd.patch draws the replica switch's gate on vdd, and off_supply
reads 74 uA at tt; tests/faults/clamp_on_en.patch draws the clamp's gate on en instead of its
inverse, and off_photodiode_bias reads about 0.48 V of forward bias (both read by hand with
`signoff sim` on a patched copy at tt). Both patch the mirror's layout script.

With en low and 10 uA of light the channel draws 6.1 nA at tt, 0.19 nA at ss_cold and 0.59 uA at
ff_hot (CI run above). At ff_hot most of it is the subthreshold leakage of the latch's lvt
pull-up on qb, 0.43 of 0.56 uA, from a run by hand on the schematic at ff_hot that printed each
pfet's current. With en high at 1 nA of light the channel draws 3.1 uA at tt (supply bench). A search of
empico_cal started with en low sees a static fout and ends stalled after 4096 clocks with the
trim at 32, as in the logic bench's case of a fout that stops; no search was run with en low.
At the seven crossings the three benches meet every row (doc/crossings.rst).

## Layout

Each leaf is drawn by a short Magic script in layout/, which `make layout` runs in batch mode
into build/layout/ (the GDS is never committed). A script places the kit's device generators
and draws every wire itself. Wells and substrate are tied inside each cell, and every port is
labelled on metal, on the cell's edge in the mirror, the kick and the buffer. The blocks are
not yet joined into one macro: the converter's
configurations simulate each leaf from its own extraction (capacitance only), with the
estimated wire loads of ip/empico.spice between them.

In empico_core (layout/empico_core.tcl) each ramp's four main capacitor units sit in one row,
interleaved ABBABAAB between the two Rz. Each 6-bit trim array is a 10 by 10 map of unit MIMs
(1.44 um) whose binary groups are spread about the array's centre inside a ring of dummy units,
with one nfet switch under each unit. The steering and reset switches, the latch, its buffers
and the detector sit in two transistor rows above the arrays, joined through a channel of
metal3 tracks. The latch is in the middle of the rows with the loads of qb on one side and
those of q on the other, and q and qb each take a track next to each row, joined by one
metal2 jumper, so the latch outputs carry about 15 and 20 fF of wiring. Each bank reaches its
reset switch on a metal4 column from its trim array. The sleep timer's devices sit at the left
end of the rows with the detector, and its 24 by 6 um MIM above them, its plates dropping on
metal4 where the long pfets leave room; its nets take tracks after all the others, so every
earlier net keeps its track and the latch its wiring (15.0 and 20.3 fF on q and qb, as before).
The core's ports, en among them, are labelled on their metal3 tracks inside the channel.

In empico_mirror (layout/empico_mirror.tcl) the 16 pair devices stand in two rows of ten facing
a metal3 channel, d i o o i i o o i d above and d o i i o o i i o d below (i input, o output,
d dummy), so both legs share one centroid in x and in y. The four dummies are in the schematic
with every terminal on vdd. The cascodes (in, out, out, in), the replica, the bias and the
power-down pfets continue the upper row, the nfets form a row of their own below the
channel, and the wake timer's 13 by 13 um MIM sits over the short pfets. An n-tap strip stands
in every gap between the tall devices. The output switch ends the upper row with iout on its
outer terminal, so iout leaves on metal4 at the cell's right edge with 1.6 fF of wiring.

empico_kick (layout/empico_kick.tcl) joins its six 90 um res_high_po strips end to end, so vdd
and the timer both leave at the bottom, and stacks the three 22 by 22 um timer MIMs over the
strips on one vss plate. The release gate and the latch stand in transistor rows below the
strips, with the latch's two 5 by 5 um MIMs just above them.
empico_buffer (layout/empico_buffer.tcl) is one row of its four devices, with in and out at
the same height on opposite edges.

Sizes and areas are those that signoff printed in the CI run of 13d77be.

| Cell | Size (um) | Area (um2) | Configuration and row on the extracted cell |
|---|---|---|---|
| empico_core | 154.5 by 120.3 | 18593 | signoff/empico_core.toml, residual_dead_time |
| empico_mirror | 109.6 by 59.7 | 6538 | signoff/empico_mirror.toml, mirror_ratio and mirror_ratio_mismatch |
| empico_kick | 22.7 by 111.3 | 2526 | signoff/empico_kick.toml, kick_release |
| empico_buffer | 3.9 by 6.1 | 24 | signoff/empico_buffer.toml, buffer_transition |

Each configuration checks its cell alone: DRC in the KLayout deck and Magic's rules, LVS,
capacitance extraction and its row. signoff/empico.toml runs every row of the converter with
the four leaves extracted, and signoff/empico_passives.toml holds linearity at the two crossings
of passives against transistors. `make layout_png` redraws doc/plots/empico_core_layout.png.

![empico_core layout](doc/plots/empico_core_layout.png)

## Running it

The project needs ngspice (45 was used, with d_cosim and its Icarus library), Magic (8.3 was
used), OpenVAF, Icarus Verilog (13 was used), the SKY130A PDK at `$PDK_ROOT`, Python 3 with
pytest, and `signoff`, the sign-off tool that judges every figure against the specification's limits.
The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at the typical corner, searches the trim code at 1 uA and prints the gain (gain_mhz_per_ua) |
| `make test` | builds, runs the unit tests and the testbench of empico_cal, runs `signoff run` on every configuration in signoff/, one after the other, then prints signoff/pending |
| `make blocks` | block benches at tt, ss_cold and ff_hot, logged to build/blocks.log |
| `make -j8 crossings` | block benches, the power-down benches, trim_range, linearity, calibration and conversion at the crossings of the specification's ranges (calibration and conversion also at each crossing's process at 27 C and 1.8 V), one folder a run, logged to build/crossings.log |
| `make layout` | draws every block in layout/ into build/layout/ with Magic |
| `make wire_loads` | writes the core's estimated wire loads again from its extraction |
| `make model` | compiles model/empico.va into build/model/empico.osdi with OpenVAF |
| `make datasheet` | redraws the datasheet's plots from the last `make test` (installs matplotlib if missing) |

`.ci/run` installs what CI needs and calls `make test`.

## Calibration

empico_cal sets the trim code at start-up. It synchronises fout with two flops, counts 50 MHz
clocks over 32 fout periods (1600 counts at 1.00 MHz, 0.06% a count) after skipping one period
after each code change, and searches the six bits from the MSB, keeping a bit while the count is
below 1600. One rounding window then keeps the nearer to 1600 of codes k and k+1, a tie keeping
k; there is none at 63, and the code saturates at 0 and 63. The trim register resets to code 32.
busy is high during a search and done stays high after it. rst_n asserts the reset at once and
releases it on the second rising clk edge after it rises, and start passes a two-flop
synchroniser before its edge detect, so a search begins two to three clocks after start rises.
Neither input needs to meet a timing relation with clk. A fout that stops for 4096 clocks
ends the search with stalled and done high and the trim back at 32. A search takes seven windows,
about 237 us at 1.00 MHz.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz calibration clock |
| rst_n | in | asynchronous reset, active low, released through a synchroniser |
| start | in | a rising edge starts a search when not busy; asynchronous |
| fout | in | converter output, asynchronous |
| trim[5:0] | out | trim code to the core |
| busy | out | high during a search |
| done | out | high from the end of a search to the next start |
| stalled | out | high after a search ended on a stopped fout |

The model (model/empico.va, compiled by OpenVAF into build/model/empico.osdi) is a smooth phase
integrator with no events. Its output is a tanh of the sine of the phase, and its frequency is

    f = I / (2 (C(code) Vt + Qx + I (td(I) - Rz (C(code) - Cr))))

where I is the input current times the mirror ratio. Each half period is the time to charge the
ramp capacitance to the latch's trip point, plus the charge that C Vt leaves out, plus the latch
delay, less the time by which the ramp node leads its bank through Rz. The calibration bench
(benches/calibration.py) measures every parameter on the blocks at the same corner.

| Parameter | Meaning | Measured on |
|---|---|---|
| c0, cbit0 to cbit5 | capacitance at code 0 and each bit's weight with bit 5 clear | core, charge per volt of ramp 1 from 0.1 to 0.7 V at 1 uA, at code 0, each bit alone and code 32 |
| cbit0_upper to cbit4_upper | weights of bits 0 to 4 with bit 5 set | core, the same at code 32 with each bit added |
| vt | trip point | core, highest ramp voltage before the flip on a 0.1 uA ramp |
| rz, cramp | Rz, and the ramp node's own capacitance ahead of it | core, time by which the bank lags the ramp node at 0.7 V, at codes 0 and 32 |
| td_0p1, td_1, td_10 | latch delay from the ramp reaching Vt (carried on at its slope over the 0.1 V below Vt - 50 mV) to the rise of q | core at code 32 and 0.1, 1 and 10 uA; linear in log I below 1 uA and a power of I above |
| qx | charge beyond C Vt | core, what remains of the half period at code 32 and 1 uA |
| ratio | mirror ratio | mirror alone at 1 uA |

Qx is the one parameter taken from the core's period, so the model gives the core's period at
code 32 and 1 uA by construction. The lower bits weigh about 7% less once bit 5 is set, so each
has a weight for either state of bit 5 (doc/notes/model_parameters.rst). A net dead time
td - Rz (C - Cr) below zero, as at fs and at ff, 85 C, 1.89 V with passives high at 10 uA, is an
ordinary value.

The calibration bench runs at each corner, and at 27 C and 1.8 V for the gain row. It writes the
model card, runs empico_cal in Icarus through d_cosim around the model with 1 uA applied, and
simulates the whole circuit on transistors at the code that empico_cal picked. It prints the gain
on the transistors and the agreement of the model with them at 1 uA, and the agreement at codes 0
and 63 at 1 uA and at 3 uA at the picked code, where no parameter of the period is taken. Under
names that no row uses it prints the agreement at code 32 and at 0.1 and 10 uA, the effective
dead time (the core's half period at code 32 less C(32) Vt / I), the latch delay, the lead
Rz (C(32) - Cr) and the residual td - Rz (C(32) - Cr) at 0.1, 1 and 10 uA, and the charge beyond
C Vt at each current. It also prints the untrimmed gain at code 32, the model's error against its
closed form, and the code and trimmed gain of two more searches around the model with its code-0
capacitance moved so that the target lies at codes 0.4 and 62.6 for the current that the search
applied, beside the code that the rounding must give there.

## Logic bench and flow

The logic bench (benches/logic.py) runs empico_cal in Icarus through d_cosim around the model
with a synthetic card (latch delay 10 ns, no lead and no charge beyond C Vt, ratio 1, Vt 0.8 V,
12 counts a code) in eleven cases: the target in the middle, just inside and beyond each end of
the trim range, exact ties in the rounding window after a kept and after a cleared last bit, a
reset in the middle of a search, start while busy, start 0.1 ns before a clock edge, and a fout
that stops. It computes each expected code from the closed form
and the counting rule, checks every window's count against it within one, and prints
`failures`. The same run holds reset low with every input unknown, releases it in six ways and
counts unknown or floating outputs over 5000 clocks in Icarus (`unknown_outputs`).
tests/logic/run_logic.sh, run by `make unit`, checks empico_cal in Icarus against a behavioural
converter in 22 cases.

flow/run_flow.py takes empico_cal through the stock OpenROAD flow on sky130hd at a 20 ns clock
with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate, reads
the routed design back with both corners loaded, and prints the worst setup and hold slack and
the count of routing, slew, capacitance, fanout and antenna violations. The paths from rst_n,
start and fout into the first flops of their synchronisers are false, and the reset
synchroniser's release is timed as recovery and removal. Everything it writes goes to build/flow/.

## Searches on the transistors

The benches that need a code on the transistors (conversion, drift, linearity) run the same
search (benches/search.ctl) at 1 uA. The period is linear in
the ramp capacitance, so 1/gain is a straight line in the code: the gains at codes 32 and 0
place the line, the code where it meets 1 MHz/uA is simulated next, and the search then steps
one code at a time until it holds neighbours either side of 1 MHz/uA and keeps the closer. It
takes four trials at most corners and never more than eight. Each trial starts powered, with
the supply, input and code already up, the input node settled and the latch set, and reads the
first whole period of fout. The drift bench stops after the third trial, because a code either
side of the closest does not change the drift. The other whole-circuit reads start powered in
the same way, except start-up, which needs the supply ramp.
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
| rtl/ | the calibration logic |
| model/ | the Verilog-A model |
| flow/ | configuration and script of the stock OpenROAD flow for empico_cal |
| tests/ | unit tests of the measurements, the testbench of empico_cal in tests/logic/, and planted faults in tests/faults/ |
| layout/ | the Magic script that draws empico_core |
| doc/ | design review, crossings, notes on design failures in doc/notes/, and plots in doc/plots/ |
