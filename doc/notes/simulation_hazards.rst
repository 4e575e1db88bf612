Simulation hazards of the whole-circuit benches
===============================================

These did not come from the circuit, but each gave a wrong figure before it was found.

Maximum step
  Without a maximum step the transient stepped over the latch's regeneration, and the gain
  at 1 uA read 1.59 MHz/uA where the circuit gives 0.94. With a maximum step of 5 ns or more
  at 0.1 to 0.2 uA, the latch sat in a false metastable state with q and qb both near
  1.1 V and both ramps held. The implicit integration damps the regenerative mode when the
  step is far longer than the latch's time constant. Every row bench now sets a maximum step of
  2 ns at 1 uA or below, scaled down with the current above it, and 1 ns where a gain step
  is read.

Integration method
  Trapezoidal integration stopped with "timestep too small" at 10 uA on the clock edges.
  The whole-circuit fixture uses Gear integration. The core fixture does too, since the
  current through the reset switch's copy in core_handoff alternated by 46 nA from step to
  step under trapezoidal integration at ff_hot (doc/notes/extracted_core_benches.rst).

Calibration clock
  The 50 MHz clock's edges are breakpoints and doubled the CPU time of every transient. The
  clock is held high except in the final gain run of the conversion bench, which shows the
  whole circuit with the synchroniser clocked.

Vectors across runs
  Vectors created after a transient belong to that transient's plot and vanish with the
  next one. The search keeps its state in the constant plot, and creates every vector of it
  before its first trial: a code first set after the loop was lost, and the first CI run of
  the line-fit search gave no value for function, drift and linearity.

Temperature of a search
  "option temp" set before "reset" is lost. The drift bench sets it after each reset.

Photodiode sidewall in forward bias
  While the supply ramps, the photocurrent forward biases the photodiode junction of the
  unpowered mirror. The kit's sidewall term of the pw2nd junction (php 0.2 V) then stalled
  the timestep with the cathode at -0.1 V, at ff_hot in the conversion bench and at ss_cold
  and ff_hot in the high-current linearity points. The bench model puts the whole 2 pF into
  the junction's area term, where the sidewall added only 6.5 fF.

Stiff logic inputs
  The trim code, clock and reset sources drive their standard cells through 1 kohm, as a real
  driver would.

Dark current from a transient
  The linearity bench first read the dark current as the average probe current over a
  microsecond of transient at zero photocurrent. The 2 pF input node was still settling, and
  the figure read 71 nA at ff_hot. It now comes from an operating point with the supply
  source at its DC value, which gives 0.88 nA there.

Truncation tolerance
  With the default truncation tolerance and a 2 ns maximum step, each latch flip landed up to
  3 ns early or late, so a gain read over one period was up to 0.3% off and the linearity
  points scattered by about 0.2%. The whole-circuit and core fixtures set trtol=1, which holds
  a period within 0.02% for about a tenth more time. The start-up bench reads its edges on a
  4 ns maximum step with that tolerance, within 1 ns of a 2 ns step.

Kick timer after a supply ramp
  After a supply ramp the kick's timer is still charging 4 to 6 us in, and at 1 uA the
  period-averaged supply current fell from 7.18 to 7.00 uA by 10 us. The supply, search and
  linearity reads start powered, with the input node settled and the latch set by .ic, so
  they see neither the ramp nor the timer.

Logic bridges
  An adc_bridge passes x to Icarus for an input between in_low and in_high, and a step from 0
  to x counts as a posedge, so a clock clocked the logic twice an edge and its state went to x.
  The calibration deck sets both thresholds to vdd/2. In a d_cosim instance a vector port maps
  from its declared left bit, so empico_cal sits in a wrapper with one input and one output
  vector, trim5 first.

Model parameters and functions
  OpenVAF has no log10; in Verilog-A log is already base 10. The model bounds its time step to
  a fraction of a period, because nothing else held the step on the edges of fout.

Unknown values in Icarus 13
  $isunknown on a concatenation read true inside an if even with every bit known. The testbench
  of empico_cal gathers its outputs on one wire first.

Model geometry at ss
  The first wake-up timer of the mirror was one pfet_01v8 of 0.42/20. At the ss corner the kit's
  model gives that geometry a negative Pclm, and ngspice stops in its parameter check. The
  whole-circuit decks still printed figures, but the calibration bench's first analysis, an
  operating point of the mirror alone, failed at ss_cold in the CI run of commit 455384d. The
  timer is now two 0.42/8 in series, the geometry of the core's detector pfet, which the check
  accepts at tt, ss, ff, sf and fs from -40 to 85 C.

Values and names in the control language
  compose reads its list as expressions, so a negative value after a positive one was taken as
  a subtraction, and the off_supply bench first printed the photodiode's voltage as 0. Each
  value now goes through a variable of its own. A file name written as wave_$&index.txt took
  ".txt" as part of the vector's name; the sleep bench writes its four records under fixed
  names.

Periods at 1 nA
  The supply bench's read at 1 nA first stopped at 1.6 ms. On the schematic core the first
  whole period ends before that, but on the extracted core at code 32 it lasts 1.1 ms and
  starts half a period in, so the second edge fell after the end and the CI run of commit
  455384d gave no supply_current. The read now runs to 2.6 ms.
