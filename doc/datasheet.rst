empico datasheet
================

empico is a current-to-frequency converter for the light channel of an ambient-light sensor on
SKY130. It turns a photocurrent of 0.1 to 10 uA into a square wave of 1.00 MHz per uA and runs
from 1.71 to 1.89 V and -40 to 85 C. Its calibration logic empico_cal trims the gain at start-up
to within 2% at 27 C and 1.8 V at every process corner. With that code held, the gain follows
supply and temperature as the section Gain over supply and temperature gives. A search run at
the operating condition trims to within 2% there at tt, ss and ff with their own passives, but
not at the two crossings of transistors and passives that the same section names. With en low
the channel is powered down: it draws 6 nA at tt with 10 uA of light, holds the photodiode at
zero bias and fout high, and gives its first good edge about 1 us after en rises (section
Power-down).

The input current is mirrored onto two MIM ramp capacitors that charge in turn. Each ramp ends
when it crosses the input threshold of a cross-coupled NOR2 latch, which flips, resets that
ramp and steers the current to the other one. A resistor Rz in series with each ramp bank leads
the latch by Rz C and cancels its dead time. A 6-bit binary MIM array on each ramp trims the
capacitance, and empico_cal sets the code by timing 32 output periods against a 50 MHz clock
while a reference current of 1 uA is applied.

Unless a figure says otherwise it comes from the CI run of 2026-12-25 on a clean clone, commit
13d77be (``signoff run`` of every configuration in signoff/), with empico_core, empico_mirror,
empico_kick and empico_buffer each extracted from its own layout (capacitance only), the
standard cells simulated from their schematics, and the estimated wire loads of the top level
between the blocks, which are not yet joined into one macro.

Pins
----

.. list-table:: empico
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ipd
     - in
     - photodiode cathode; the current drawn from this pin is the input
   * - trim0 .. trim5
     - in
     - trim code, trim5 the MSB; a higher code adds ramp capacitance and lowers the gain
   * - en
     - in
     - enable, active high, asynchronous; low powers the channel down (section Power-down)
   * - fout
     - out
     - square wave at 1.00 MHz per uA, driving one sky130_fd_sc_hd flip-flop input; static high
       while en is low

.. list-table:: empico_cal
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 50 MHz calibration clock
   * - rst_n
     - in
     - asynchronous reset, active low; trim resets to 32, and the release passes a two-flop
       synchroniser
   * - start
     - in
     - a rising edge starts a search when not busy, two to three clocks later; synchronised by
       two flops
   * - fout
     - in
     - converter output, synchronised by two flops
   * - trim[5:0]
     - out
     - trim code to empico
   * - busy
     - out
     - high during a search (seven windows, about 237 us at 1.00 MHz)
   * - done
     - out
     - high from the end of a search to the next start
   * - stalled
     - out
     - high after a search ended on a fout that stopped for 4096 clocks; trim is then 32

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Input current
     - 0.1 to 10 uA (specified), up to 20 uA (stretch)
   * - Photodiode
     - 2 pF of junction capacitance at ipd
   * - Calibration
     - 1 uA reference current and a 50 MHz clock during the search

Characteristics
---------------

Rows of the specification and of the project (own), with the limit and the figure at each
corner. tt is 1.8 V, 27 C; ss_cold is ss, 1.71 V, -40 C with passives high; ff_hot is ff,
1.89 V, 85 C with passives low. Mismatch rows use 8 fixed-seed samples at tt. trim_step is
stated on the schematic, and its figure comes from signoff/empico_schematic.toml in the CI run
of commit de3187d, which simulates the core's schematic with the wire loads estimated from its
extraction (ip/empico_core_wires.spice) at all 64 codes. On the extracted core the trim_step bench of
signoff/empico.toml reads 0.929% at the codes around its largest predicted steps.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - gain at 27 C, 1.8 V, code from empico_cal (MHz/uA)
     - 0.98 to 1.02
     - 1.0021
     - 1.0082
     - 0.9998
     - extracted leaves
   * - function (MHz/uA at 1 uA, searched code, clock running)
     - 0.98 to 1.02
     - 1.0018
     - 1.0009
     - 1.0002
     - extracted leaves
   * - function_mismatch (MHz/uA)
     - 0.98 to 1.02
     - 0.9961 to 1.0040
     -
     -
     - extracted leaves
   * - linearity, 0.1 to 10 uA (%)
     - at most 2
     - 0.79
     - 1.24
     - 0.82
     - extracted leaves
   * - linearity_typical (%, stretch)
     - at most 1
     - 0.79
     -
     -
     - extracted leaves
   * - linearity_20ua (%, stretch)
     - at most 3
     - 3.07 (missed)
     - 4.61 (missed)
     - 1.67
     - extracted leaves
   * - drift, worst of six supply and temperature points (%)
     - at most 10
     - 5.95
     - 6.20
     - 5.80
     - extracted leaves
   * - trim_top (%)
     - at least 3
     - 19.0
     - 16.2
     - 22.4
     - extracted leaves
   * - trim_bottom (%)
     - at least 3
     - 24.2
     - 29.9
     - 17.5
     - extracted leaves
   * - trim_step, every code at 1 uA (%)
     - at most 1.2
     - 0.908
     -
     -
     - core schematic with estimated wire loads
   * - startup after 1.71 V on a 10 us ramp (us)
     - at most 5
     - 0.73
     - 0.18
     - 1.18
     - extracted leaves
   * - startup_mismatch (us)
     - at most 5
     - 1.08
     -
     -
     - extracted leaves
   * - supply_current at 10 uA (uA)
     - at most 80
     - 32.8
     -
     -
     - extracted leaves
   * - agreement, model against transistors at 1 uA and the picked code (%)
     - at most 1
     - 0.202
     - 0.343
     - 0.163
     - model and extracted leaves
   * - agreement_code0, at 1 uA and code 0 (%, own)
     - at most 1
     - 0.309
     - 0.474
     - 0.235
     - model and extracted leaves
   * - agreement_code63, at 1 uA and code 63 (%, own)
     - at most 1
     - 0.076
     - 0.110
     - 0.091
     - model and extracted leaves
   * - agreement_3ua, at 3 uA and the picked code (%, own)
     - at most 1
     - 0.389
     - 0.377
     - 0.170
     - model and extracted leaves
   * - model_closed_form (%, own)
     - at most 0.05
     - 0.0008
     - 0.0020
     - 0.0017
     - model
   * - linearity_passives (%, own, ff_hot_passives_high and ss_cold_passives_low)
     - at most 2
     - 1.17 and 1.56
     -
     -
     - extracted leaves
   * - mirror_ratio (%, own)
     - at most 0.3
     - 0.023
     - 0.071
     - 0.071
     - extracted mirror
   * - mirror_ratio_mismatch (%, own)
     - at most 0.3
     - 0.117
     -
     -
     - extracted mirror
   * - kick_release against 1.71 V on a 10 us ramp (us, own)
     - -5 to 3
     - -2.13
     - -1.34
     - -2.68
     - extracted leaves
   * - buffer_transition, worst edge at the flip-flop's D pin (ns, own)
     - at most 1.5
     - 0.200
     - 0.238
     - 0.231
     - extracted buffer
   * - residual_dead_time (ns, own)
     - at most 0.3
     - 0.162
     - 0.252
     - 0.043
     - extracted core
   * - reset_at_flip (nA, own)
     - at most 10
     - 0.051
     - 0.049
     - 0.085
     - extracted leaves
   * - dead_state_recovery (own)
     - 1
     - 1
     - 1
     - 1
     - extracted leaves
   * - dark_supply, a ramp held anywhere (uA, own)
     - at most 80
     - 26.4
     - 14.4
     - 68.4
     - extracted leaves
   * - bank_residue at 20 uA (%, own)
     - at most 1
     - 0.13
     - 0.42
     - 0.21
     - extracted leaves
   * - off_supply, en low and 10 uA of light (uA, own)
     - at most 1
     - 0.0061
     - 0.0002
     - 0.59
     - extracted leaves
   * - off_supply_typical (uA, own)
     - at most 0.1
     - 0.0061
     -
     -
     - extracted leaves
   * - off_photodiode_bias, en low and 10 uA of light (mV, own)
     - at most 50
     - 9.5
     - 7.5
     - 11.2
     - extracted leaves
   * - wake_up, from en rising to the first good edge at 1 uA (us, own)
     - at most 5
     - 1.04
     - 1.36
     - 0.81
     - extracted leaves
   * - wake_first_period, first whole period against the settled one (%, own)
     - at most 10
     - 0.88
     - 0.16
     - 2.2
     - extracted leaves
   * - sleep_glitches, pulses under 20 ns and runts after en falls (own)
     - 0
     - 0
     - 0
     - 0
     - extracted leaves
   * - sleep_static, en falling to fout's last move (us, own)
     - at most 1
     - 0.16
     - 0.25
     - 0.11
     - extracted leaves

.. list-table:: empico_cal
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
   * - logic_bench, failed cases of 11 around the model
     - 0
     - 0
     - model and Icarus
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - Icarus
   * - flow_setup_slack, worst of slow and fast with a 5% derate (ns)
     - at least 0
     - 9.74
     - routed sky130hd netlist
   * - flow_hold_slack, worst of slow and fast with a 5% derate (ns)
     - at least 0
     - 0.167
     - routed sky130hd netlist
   * - flow_violations, routing and design rules
     - 0
     - 0
     - routed sky130hd netlist

empico_cal has 588 standard cells (5386 um2 of cells, taps and fill aside) after the stock flow.
rst_n and start each pass a two-flop synchroniser, so neither needs a timing relation with clk.
The reset synchroniser's release is timed as recovery and removal in the flow.

Calibration
-----------

empico_cal runs in Icarus through d_cosim around the Verilog-A model, and the gain is then
simulated on the transistors at the code it picks. The model is a phase integrator whose
frequency is

.. code-block:: text

   f = I / (2 (C(code) Vt + Qx + I (td(I) - Rz (C(code) - Cr))))

with I the input current times the mirror ratio. The calibration bench measures its parameters
on the core and the mirror at the same corner: the capacitance at code 0 and each bit's weight
(the lower bits once with bit 5 clear and once with it set, because they weigh about 7% less
with bit 5 set), the trip point Vt, Rz and the ramp node's own capacitance Cr from the time by
which the bank lags the ramp node, the latch delay td at 0.1, 1 and 10 uA, and the charge Qx
beyond C Vt. Qx is the one parameter taken from the core's period, at code 32 and 1 uA, so the
model equals the core there by construction. The agreement rows at codes 0 and 63 and at 3 uA
test it where no parameter of the period is taken.

.. list-table:: Search and agreement, from the calibration bench of the same run
   :header-rows: 1

   * - Condition
     - Untrimmed gain at code 32 (MHz/uA)
     - Code
     - Trimmed gain (MHz/uA)
     - Agreement at 1 uA, picked code, 0, 32, 63 (%)
     - Agreement at 3 uA (%)
   * - tt, 27 C, 1.8 V
     - 0.916
     - 20
     - 1.0021
     - -0.20, -0.31, -0.16, -0.08
     - -0.39
   * - ss, 27 C, 1.8 V
     - 0.814
     - 8
     - 1.0082
     - -0.32, -0.39, -0.16, -0.05
     - -0.65
   * - ff, 27 C, 1.8 V
     - 1.035
     - 38
     - 0.9998
     - -0.15, -0.28, -0.18, -0.11
     - -0.23
   * - ss_cold
     - 0.865
     - 15
     - 1.0008
     - -0.34, -0.47, -0.23, -0.11
     - -0.38
   * - ff_hot
     - 0.975
     - 28
     - 1.0001
     - -0.16, -0.24, -0.13, -0.09
     - -0.17

.. list-table:: Dead time at code 32, from the same runs
   :header-rows: 1

   * - Condition
     - Effective dead time at 0.1, 1, 10 uA (ns)
     - Latch delay at 0.1, 1, 10 uA (ns)
     - Lead Rz (C - Cr) (ns)
     - Residual at 0.1, 1, 10 uA (ns)
   * - tt, 27 C, 1.8 V
     - 60.8, 9.10, 0.43
     - 21.0, 11.4, 4.76
     - 4.90
     - 16.1, 6.46, -0.14
   * - ss, 27 C, 1.8 V
     - 75.9, 10.9, 0.03
     - 26.1, 13.6, 5.68
     - 6.41
     - 19.7, 7.16, -0.73
   * - ff, 27 C, 1.8 V
     - 32.4, 6.38, 0.65
     - 11.8, 9.36, 4.02
     - 3.63
     - 8.13, 5.73, 0.39
   * - ss_cold
     - 78.5, 12.7, 0.29
     - 22.0, 13.5, 5.51
     - 6.38
     - 15.6, 7.14, -0.87
   * - ff_hot
     - 16.6, 5.21, 0.49
     - -0.21, 7.87, 4.00
     - 3.73
     - -3.94, 4.15, 0.27

The effective dead time is the core's half period less C(32) Vt / I. The latch delay runs from
the ramp reaching Vt to the rise of q, and it is close to zero at 0.1 uA because Vt is read on
the 0.1 uA ramp. The residual is the latch delay less the lead. It is large at low current,
where the charge that it carries is small.

With the model's code-0 capacitance moved so that the target lies at codes 0.4 and 62.6 for the
current that the search applied, the search ends at code 0 (1.0018 to 1.0040 MHz/uA) and at
code 63 (0.9963 to 0.9977) at every condition, the codes that the rounding must give. At the
seven crossings of the specification's ranges the trimmed gain lies within 0.9957 to 1.0079
MHz/uA and the agreement within 0.56% (crossings record, section Calibration at the crossings,
on the tree of commit 32141ab, before the power-down).

The model's search picks a code one step from the transistors' own search only where the
rounding window is close to a tie. At ss, 27 C, 1.8 V it picks 8 (1.0082 MHz/uA) where the
transistors picked 9 (0.9978, crossings record), because the model reads 0.32% low there.

Gain over supply and temperature
--------------------------------

The gain row holds 1.00 MHz/uA within 2% at 27 C and 1.8 V at every process corner, with the
code that the search picks at that condition. With that code held, the drift bench reads the
gain at 1 uA at 1.71 and 1.89 V and -40, 27 and 85 C (same run, extracted core):

.. list-table:: Change of the held gain against 27 C and 1.8 V (%)
   :header-rows: 1

   * - Corner
     - 1.71 V, -40 C
     - 1.71 V, 27 C
     - 1.71 V, 85 C
     - 1.89 V, -40 C
     - 1.89 V, 27 C
     - 1.89 V, 85 C
   * - tt
     - +5.95
     - +4.06
     - +2.41
     - -2.05
     - -3.65
     - -5.74
   * - ss_cold
     - +6.20
     - +4.23
     - +2.22
     - -1.87
     - -3.83
     - -5.72
   * - ff_hot
     - +5.54
     - +4.07
     - +2.31
     - -2.19
     - -3.94
     - -5.80

The supply coefficient of the held gain is -43% per volt at tt (-0.43% per 10 mV), and -45 and
-44% per volt at ss_cold and ff_hot, from 1.71 to 1.89 V at 27 C. The temperature coefficient
is -0.029% per kelvin at tt, and -0.031 and -0.027% per kelvin at ss_cold and ff_hot, from -40
to 85 C averaged over the two supplies. The held gain therefore leaves the 2% band a few tens of
millivolts from 1.8 V.
Where the chip trims at its operating condition at tt, ss or ff with their own passives, the
search holds 2% there: the calibration bench's search at the full corners gave 1.0008 MHz/uA at
ss_cold (1.71 V, -40 C) and 1.0001 at ff_hot (1.89 V, 85 C). It fails where a skewed transistor
corner and the passives move the gain the same way at an end of the supply and temperature
range. At fs with passives high, 85 C and 1.89 V, the gain at code 0 lies below the target, and
at sf with passives low, -40 C and 1.71 V, the gain at code 63 lies above it, so the search ends
at that end of the trim range with the gain outside 2%. No row of the specification is stated
at those conditions.

Supply current
--------------

At tt, from the supply bench (vdd pin, input current included, en high): 3.1 uA at 1 nA input
over the first whole period, 3.5 uA at 0.1 uA, 6.6 uA at 1 uA and 32.8 uA at 10 uA. At 10 uA the two legs
of the mirror take 20 uA, and the replica and bias branches, the core and the buffer the other
12.8 uA (2.0 uA of it in the replica and bias branches on the schematic mirror, CI run of
commit 82138b0). In the dark, with both ramps discharged, the
core draws 1.28 uA at tt, 1.21 uA at ss_cold and 1.47 uA at ff_hot (dark_supply bench). With en low and 10 uA of light the channel draws 6.1 nA at tt, 0.19 nA at
ss_cold and 0.59 uA at ff_hot (section Power-down). The calibration logic's supply is not
included.

Power-down
----------

en low powers the channel down. en is asynchronous and may fall or rise at any phase of fout.

* The photodiode is held at zero bias by a clamp in the mirror: its current flows from vss and
  never from vdd, and at 10 uA it has 7.5 to 11.2 mV across it.
* The mirror, its replica and its bias branch carry no current, and its output is steered away
  from the ramps.
* Both ramps and both banks are held at vss and the latch is set with q high, 0.11 to 0.25 us
  after en falls; fout is then static high.
* A search of empico_cal started with en low sees a static fout and ends stalled after 4096
  clocks with the trim at 32, as in the logic bench's case of a fout that stops (no search was
  simulated with en low). Search with en high.

.. list-table:: Power-down at 1 uA, from the wake_up and sleep_glitches benches, and at 10 uA of light, from the off_supply bench
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Supply current with en low (uA)
     - 0.0061
     - 0.0002
     - 0.59
   * - Photodiode voltage with en low (mV)
     - -9.5
     - -7.5
     - -11.2
   * - First good fout edge after en rises through vdd/2 (us)
     - 1.04
     - 1.36
     - 0.81
   * - First whole period after en rises, against the settled one (%)
     - -0.88
     - -0.16
     - -2.2
   * - fout pulses under 20 ns or runts after en falls, four phases
     - 0
     - 0
     - 0
   * - en falling to fout static, worst of four phases (us)
     - 0.16
     - 0.25
     - 0.11

The wake-up is the start-up row's definition measured from en: the first fout edge whose next
two half periods are within 10% of steady state. For about 0.5 us after en rises the mirror's
output stays steered away while the photodiode node charges from vss, so fout's first edge comes
one half period after that, and no burst of short periods reaches the counter. Below 1 uA the
mirror's input settles more slowly: at 0.1 uA the first good edge came 6.5, 3.5 and 5.0 us after
en rose at tt, ss_cold and ff_hot, and the first whole period was 10.9, 5.2 and 16.8% short of
the settled one (a copy of the wake_up deck at 0.1 uA with a 100 us record, run by hand with
``signoff sim`` on the extracted core, commit 82138b0). A counter that reads low light right
after wake-up should skip the first period.

When en falls, the ramps stop at once and only a flip already under way completes; the latch is
set 0.1 to 0.25 us later, so a level that began just before en fell still lasts at least that
long. With 10 uA of light at ff_hot, most of the supply with en low is the subthreshold leakage
of the latch's lvt pull-up on qb (0.43 of 0.56 uA in a run by hand on the schematic). The kick
sets the latch at power-up whether en is high or low; after a 1 us supply ramp with en held low,
q is high at every corner (off_supply bench). At the seven crossings of the specification's
ranges the power-down benches meet every row (crossings record, section Power-down at the
crossings).

Period jitter
-------------

ngspice's devices are silent in transient, so the jitter is an estimate from .noise on the
schematic (jitter bench, ``signoff sim signoff/empico.toml jitter`` at tt, ss_cold and ff_hot,
commit b3f7974). Besides the mirror and the photodiode, the bench holds a copy of ramp 1 of
empico_core with the sizes of its netlist: the ramp node and its loads, Rz, the bank at code 32,
both reset switches and the ramp-side NOR of the latch. Each half period runs from a reset to a
crossing of the latch's trip point and has errors of its own, so a period holds two
independent halves. Four terms add in power:

* The mirror's noise in the ramp current, integrated over each half period from 10 Hz up.
  The bench model's photocurrent is a noiseless source, so the term holds the mirror and the
  junction's leakage.
* The latch's input-referred noise at its trip point (output noise over the DC gain), which
  the ramp's slope turns into time at the crossing.
* The thermal noise of Rz, which reaches the latch input through the ramp node. It is read
  through the NOR in the same way as the latch's own noise, so the NOR's output pole sets its
  bandwidth, and the slope turns it into time in the same way.
* The kT C that each reset leaves on the bank and the ramp node together. This charge moves
  the end of the half period by the charge over the input current.

.. list-table:: Noise at the latch input and charge left by a reset
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Latch, input-referred (mV rms)
     - 0.096
     - 0.067
     - 0.130
   * - Rz, read through the NOR (mV rms)
     - 0.055
     - 0.042
     - 0.070
   * - Rz on the ramp node itself, 100 Hz to 10 GHz (mV rms)
     - 0.265
     - 0.262
     - 0.298
   * - Bank and ramp node capacitance at code 32 (pF)
     - 0.455 and 0.070
     - 0.539 and 0.072
     - 0.380 and 0.068
   * - Charge left by a reset (fC rms)
     - 0.047
     - 0.044
     - 0.047
   * - .noise over 4kTR for res_high_po, Rz nfet, Rz pfet and reset switch
     - 1.00, 0.88, 0.73, 0.82
     - 1.00, 0.84, 0.45, 0.80
     - 1.00, 0.89, 0.78, 0.83

.. list-table:: RMS period jitter by term, ps (total also in ppm of the period)
   :header-rows: 1

   * - Corner
     - Input
     - Ramp current
     - Latch
     - Rz
     - Reset
     - Total (ppm)
     - Total with Rz on the ramp node
   * - tt
     - 0.1 uA
     - 3500
     - 813
     - 467
     - 660
     - 3690 (369)
     - 4290
   * - tt
     - 1 uA
     - 339
     - 81.3
     - 46.7
     - 66.0
     - 357 (357)
     - 420
   * - tt
     - 10 uA
     - 40.1
     - 8.13
     - 4.67
     - 6.60
     - 41.7 (417)
     - 47.2
   * - ss_cold
     - 0.1 uA
     - 2970
     - 605
     - 383
     - 627
     - 3120 (312)
     - 3910
   * - ss_cold
     - 1 uA
     - 348
     - 60.5
     - 38.3
     - 62.7
     - 361 (361)
     - 431
   * - ss_cold
     - 10 uA
     - 40.0
     - 6.05
     - 3.83
     - 6.27
     - 41.1 (411)
     - 47.4
   * - ff_hot
     - 0.1 uA
     - 4180
     - 1040
     - 563
     - 666
     - 4390 (439)
     - 4970
   * - ff_hot
     - 1 uA
     - 362
     - 104
     - 56.3
     - 66.6
     - 387 (387)
     - 451
   * - ff_hot
     - 10 uA
     - 40.5
     - 10.4
     - 5.63
     - 6.66
     - 42.7 (427)
     - 48.6

The mirror's noise dominates at every corner and input. At 1 uA and tt, Rz and the reset add
47 and 66 ps beside 339 ps from the mirror and 81 ps from the latch.

The estimate leaves several effects out. The crossing is treated as slow, so the latch and Rz
are read through the NOR's small-signal gain and output pole. At 10 uA the ramp crosses the
NOR's linear range about as fast as the NOR responds, and more of Rz's wideband noise can then
reach the crossing. The last column bounds that case with all of Rz's noise on the ramp node,
which is close to kT/C of the node. The copies carry no wiring capacitance on the ramp node or
the bank, and the bank is taken at code 32 rather than at the code that each corner trims to.
In .noise the kit's MOS models make less than 4kT/R at zero drain voltage (table above). The Rz
term uses them as they are, and the reset term uses kT C. The photocurrent's own shot noise
(2qI) is not included, because the bench model does not have it. Each half period collects
C Vt, about 0.5 pC, so that noise alone gives about 400 ppm rms of the period at every input
current (400 ps at 1 uA), and for a real photodiode the totals are about 1.4 to 1.5 times
those of the table. Flicker noise below 10 Hz, supply noise, the other NOR and the regeneration
of the latch, the output buffer and the flip-flop are not included either.

Plots
-----

``make datasheet`` redraws the plots below from the run folders of the last ``make test``
(build/signoff/empico/spec) and from long records of the model with the tt card of that run.

.. figure:: plots/linearity.png

   Frequency and its error against the best-fit line through the origin, 0.1 to 20 uA, at tt:
   the model's long record at the code that empico_cal picked, with the linearity bench's points
   on the transistors.

.. figure:: plots/gain_code.png

   Gain against trim code at 1 uA and tt: the model's closed form with the trim_step bench's
   points on the core.

.. figure:: plots/drift.png

   Gain change against temperature at 1.71 and 1.89 V with the 27 C, 1.8 V code held, tt.

.. figure:: plots/startup.png

   fout on a 10 us supply ramp at 1 uA, tt; the vertical line is the instant the source
   reaches 1.71 V.

.. figure:: plots/power_down.png

   fout and en at 1 uA and tt: en rising after a settled power-down (wake_up bench), and en
   falling 2% into a low half period (sleep_glitches bench), where the latch is set 0.16 us
   later with no short pulse.

.. figure:: plots/empico_core_layout.png

   Layout of empico_core, 18593 um2.
