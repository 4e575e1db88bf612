empico datasheet
================

empico is a current-to-frequency converter for the light channel of an ambient-light sensor on
SKY130. It turns a photocurrent of 0.1 to 10 uA into a square wave of 1.00 MHz per uA and runs
from 1.71 to 1.89 V and -40 to 85 C. Its calibration logic empico_cal trims the gain at start-up
to within 2% at 27 C and 1.8 V at every process corner. With that code held, the gain follows
supply and temperature as the section Gain over supply and temperature gives, and a search run
at the operating condition trims to within 2% there.

The input current is mirrored onto two MIM ramp capacitors that charge in turn. Each ramp ends
when it crosses the input threshold of a cross-coupled NOR2 latch, which flips, resets that
ramp and steers the current to the other one. A resistor Rz in series with each ramp bank leads
the latch by Rz C and cancels its dead time. A 6-bit binary MIM array on each ramp trims the
capacitance, and empico_cal sets the code by timing 32 output periods against a 50 MHz clock
while a reference current of 1 uA is applied.

Unless a figure says otherwise it comes from the CI run of 2026-12-25 on a clean clone, commit
8856bc1 (``signoff run`` of signoff/empico.toml, signoff/empico_core.toml and
signoff/empico_passives.toml), with empico_core extracted from its layout (capacitance only)
and the mirror, kick, buffer and standard cells simulated from their schematics. The sign-off
tool words such whole-circuit figures "on the schematic", because only the core is drawn.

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
   * - fout
     - out
     - square wave at 1.00 MHz per uA, driving one sky130_fd_sc_hd flip-flop input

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
1.89 V, 85 C with passives low. Mismatch rows use 8 fixed-seed samples at tt.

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
     - 1.0019
     - 1.0079
     - 0.9995
     - extracted core
   * - function (MHz/uA at 1 uA, searched code, clock running)
     - 0.98 to 1.02
     - 1.0017
     - 1.0006
     - 0.9998
     - extracted core
   * - function_mismatch (MHz/uA)
     - 0.98 to 1.02
     - 0.9972 to 1.0035
     -
     -
     - extracted core
   * - linearity, 0.1 to 10 uA (%)
     - at most 2
     - 0.74
     - 1.27
     - 0.77
     - extracted core
   * - linearity_typical (%, stretch)
     - at most 1
     - 0.74
     -
     -
     - extracted core
   * - linearity_20ua (%, stretch)
     - at most 3
     - 3.19 (missed)
     - 4.93 (missed)
     - 1.78
     - extracted core
   * - drift, worst of six supply and temperature points (%)
     - at most 10
     - 5.94
     - 6.19
     - 5.79
     - extracted core
   * - trim_top (%)
     - at least 3
     - 19.0
     - 16.2
     - 22.3
     - extracted core
   * - trim_bottom (%)
     - at least 3
     - 24.2
     - 29.9
     - 17.5
     - extracted core
   * - trim_step (%)
     - at most 1.2
     - 0.938
     -
     -
     - extracted core
   * - startup after 1.71 V on a 10 us ramp (us)
     - at most 5
     - 0.67
     - 0.19
     - 1.22
     - extracted core
   * - startup_mismatch (us)
     - at most 5
     - 0.80
     -
     -
     - extracted core
   * - supply_current at 10 uA (uA)
     - at most 80
     - 32.6
     -
     -
     - extracted core
   * - agreement, model against transistors at 1 uA and the picked code (%)
     - at most 1
     - 0.159
     - 0.266
     - 0.137
     - model and extracted core
   * - agreement_code0, at 1 uA and code 0 (%, own)
     - at most 1
     - 0.254
     - 0.397
     - 0.175
     - model and extracted core
   * - agreement_code63, at 1 uA and code 63 (%, own)
     - at most 1
     - 0.049
     - 0.038
     - 0.080
     - model and extracted core
   * - agreement_3ua, at 3 uA and the picked code (%, own)
     - at most 1
     - 0.329
     - 0.205
     - 0.147
     - model and extracted core
   * - model_closed_form (%, own)
     - at most 0.05
     - 0.0011
     - 0.0017
     - 0.0017
     - model
   * - linearity_passives (%, own, ff_hot_passives_high and ss_cold_passives_low)
     - at most 2
     - 1.22 and 1.72
     -
     -
     - extracted core
   * - mirror_ratio (%, own)
     - at most 0.3
     - 0.021
     - 0.074
     - 0.026
     - schematic
   * - mirror_ratio_mismatch (%, own)
     - at most 0.3
     - 0.126
     -
     -
     - schematic
   * - residual_dead_time (ns, own)
     - at most 0.3
     - 0.166
     - 0.261
     - 0.042
     - extracted core
   * - reset_at_flip (nA, own)
     - at most 10
     - 0.051
     - 0.049
     - 0.081
     - extracted core
   * - dead_state_recovery (own)
     - 1
     - 1
     - 1
     - 1
     - extracted core
   * - dark_supply, a ramp held anywhere (uA, own)
     - at most 80
     - 27.0
     - 15.4
     - 68.4
     - extracted core
   * - bank_residue at 20 uA (%, own)
     - at most 1
     - 0.12
     - 0.41
     - 0.22
     - extracted core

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
     - 1.0019
     - -0.16, -0.25, -0.12, -0.05
     - -0.33
   * - ss, 27 C, 1.8 V
     - 0.814
     - 8
     - 1.0079
     - -0.27, -0.33, -0.12, -0.02
     - -0.56
   * - ff, 27 C, 1.8 V
     - 1.034
     - 38
     - 0.9995
     - -0.11, -0.23, -0.10, -0.07
     - -0.17
   * - ss_cold
     - 0.864
     - 15
     - 1.0004
     - -0.27, -0.40, -0.15, -0.04
     - -0.21
   * - ff_hot
     - 0.974
     - 28
     - 0.9999
     - -0.14, -0.17, -0.10, -0.08
     - -0.15

.. list-table:: Dead time at code 32, from the same runs
   :header-rows: 1

   * - Condition
     - Effective dead time at 0.1, 1, 10 uA (ns)
     - Latch delay at 0.1, 1, 10 uA (ns)
     - Lead Rz (C - Cr) (ns)
     - Residual at 0.1, 1, 10 uA (ns)
   * - tt, 27 C, 1.8 V
     - 61.9, 9.28, 0.44
     - 21.0, 11.5, 4.76
     - 4.90
     - 16.1, 6.57, -0.13
   * - ss, 27 C, 1.8 V
     - 77.4, 11.1, 0.04
     - 26.6, 13.6, 5.68
     - 6.41
     - 20.2, 7.15, -0.73
   * - ff, 27 C, 1.8 V
     - 33.7, 6.52, 0.66
     - 11.7, 9.36, 4.01
     - 3.63
     - 8.11, 5.73, 0.39
   * - ss_cold
     - 80.0, 12.8, 0.30
     - 22.2, 13.5, 5.52
     - 6.38
     - 15.9, 7.16, -0.86
   * - ff_hot
     - 19.2, 5.49, 0.50
     - -0.13, 7.88, 4.00
     - 3.72
     - -3.85, 4.15, 0.28

The effective dead time is the core's half period less C(32) Vt / I. The latch delay runs from
the ramp reaching Vt to the rise of q, and it is close to zero at 0.1 uA because Vt is read on
the 0.1 uA ramp. The residual is the latch delay less the lead. It is large at low current,
where the charge that it carries is small.

With the model's code-0 capacitance moved so that the target lies at codes 0.4 and 62.6 for the
current that the search applied, the search ends at code 0 (1.0018 to 1.0040 MHz/uA) and at
code 63 (0.9963 to 0.9977) at every condition, the codes that the rounding must give. At the
seven crossings of the specification's ranges the trimmed gain lies within 0.9957 to 1.0079
MHz/uA and the agreement within 0.56% (crossings record, section Calibration at the crossings).

The model's search picks a code one step from the transistors' own search only where the
rounding window is close to a tie. At ss, 27 C, 1.8 V it picks 8 (1.0079 MHz/uA) where the
transistors pick 9 (0.9978), because the model reads 0.27% low there.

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
     - +5.94
     - +4.05
     - +2.40
     - -2.05
     - -3.66
     - -5.77
   * - ss_cold
     - +6.19
     - +4.21
     - +2.23
     - -1.86
     - -3.83
     - -5.74
   * - ff_hot
     - +5.55
     - +4.09
     - +2.31
     - -2.15
     - -3.90
     - -5.79

The supply coefficient of the held gain is -43% per volt at tt (-0.43% per 10 mV), and -45 and
-44% per volt at ss_cold and ff_hot, from 1.71 to 1.89 V at 27 C. The temperature coefficient
is -0.029% per kelvin at tt, and -0.031 and -0.027% per kelvin at ss_cold and ff_hot, from -40
to 85 C averaged over the two supplies. The held gain therefore leaves the 2% band a few tens of
millivolts from 1.8 V.
Where the chip trims at its operating condition, the search holds 2% there: the calibration
bench's search at the full corners gave 1.0004 MHz/uA at ss_cold (1.71 V, -40 C) and 0.9999 at
ff_hot (1.89 V, 85 C).

Supply current
--------------

At tt, from the supply bench (vdd pin, input current included): 3.4 uA at 0.1 uA input,
6.4 uA at 1 uA and 32.6 uA at 10 uA, of which 2.0 uA are the mirror's replica and bias
branches. In the dark, with both ramps discharged, the core draws 1.25 uA at tt, 1.19 uA at
ss_cold and 1.44 uA at ff_hot (dark_supply bench). The calibration logic's supply is not
included.

Period jitter
-------------

ngspice's devices are silent in transient, so the jitter is an estimate from .noise on the
schematic (jitter bench, ``signoff sim signoff/empico.toml jitter`` at tt, ss_cold and ff_hot,
commit b3f7974). Besides the mirror and the photodiode, the bench holds a copy of ramp 1 of
empico_core with the sizes of its netlist: the ramp node and its loads, Rz, the bank at code 32,
both reset switches and the ramp-side NOR of the latch. Each half period runs from a reset to a
crossing of the latch's trip point and has errors of its own, so a period holds two
independent halves. Four terms add in power:

* The noise of the ramp current (photodiode and mirror), integrated over each half period from
  10 Hz up.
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

The current's noise dominates at every corner and input. At 1 uA and tt, Rz and the reset add
47 and 66 ps beside 339 ps from the current and 81 ps from the latch.

The estimate leaves several effects out. The crossing is treated as slow, so the latch and Rz
are read through the NOR's small-signal gain and output pole. At 10 uA the ramp crosses the
NOR's linear range about as fast as the NOR responds, and more of Rz's wideband noise can then
reach the crossing. The last column bounds that case with all of Rz's noise on the ramp node,
which is close to kT/C of the node. The copies carry no wiring capacitance on the ramp node or
the bank, and the bank is taken at code 32 rather than at the code that each corner trims to.
In .noise the kit's MOS models make less than 4kT/R at zero drain voltage (table above). The Rz
term uses them as they are, and the reset term uses kT C. Flicker noise below 10 Hz, supply
noise, the other NOR and the regeneration of the latch, the output buffer and the flip-flop are
not included.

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

.. figure:: plots/empico_core_layout.png

   Layout of empico_core, 18438 um2.
