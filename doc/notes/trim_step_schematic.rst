Trim step on the schematic without wire loads
=============================================

Failure
-------

The specification states the trim step on the schematic at typical. Simulated there over every
code (signoff/empico_schematic.toml, core fixture at 1 uA, 1 ns maximum step), the core's
schematic read 1.26% from code 1 to 2 against the limit of 1.2%, and the steps at the lowest
codes were all near it. Its gain ran from 1.66 MHz/uA at code 0 to 0.91 at code 63, where the
extracted core reads 1.19 to 0.76. The whole circuit on its schematics read the same: 1.27%
from code 0 to 1, and above 1.2% up to code 5 (photodiode bench model at 1 uA, trim and en from
sky130_fd_sc_hd__inv_1, fout on a sky130_fd_sc_hd__dfrtp_1, two whole periods read after two
skipped, 1 ns maximum step, run by hand with ``signoff sim`` at tt).

CI had not seen it: the locked trim_step row runs in signoff/empico.toml, on the extracted
core, and simulates only the codes around its three largest predicted steps.

Cause
-----

ip/empico_core.spice had junction areas but no wire loads, since a drawn block's netlist is
also what LVS compares, and an ideal capacitor there matches nothing. The drawn core puts
about 72 fF on each bank, 40 fF on each ramp node and 22 fF on each Rz midpoint, which is a
large share of the ramp capacitance, about half a picofarad at code 0. Without it each trim unit is a
larger share of the total at the low codes, so the steps there grow.

Fix
---

scripts/core_wire_loads.py writes ip/empico_core_wires.spice from the drawn core's extraction
(``signoff extract``), and ``make build`` splices it into build/schematic/empico_core.spice,
which signoff/empico_schematic.toml simulates. LVS still compares ip/empico_core.spice with the
layout, and the build fails when the committed loads no longer match the drawing.

The first estimate put every net's whole capacitance to vss. It read a largest step of 0.70%
and 1.089 MHz/uA at code 0, against 0.929% and 1.188 on the extracted core, because the fringe
between a bank and each unit's bottom plate (0.33 fF a unit) landed on the bank, where on the
layout it adds to an off unit in series with that unit's floating plate. Kept as a capacitor
from bank to plate, it read 0.835% and 1.156. Keeping also the couplings among the ramp, Rz
midpoint and bank nets, which rise together (6.6 fF from each ramp node to its Rz midpoint),
gave 0.866% and 1.180. Leaving out the 0.23 fF between neighbouring plates, which floats while
both units are off, gave 0.908% at code 0 and 1.203 MHz/uA, against 0.929% and 1.188 on the
extracted core, and 0.764 MHz/uA at code 63 against 0.757 (``signoff sim`` of the trim_step
bench on the extracted core and of trim_step_codes on the schematic at tt). The steps fall
smoothly from 0.908% at code 0 to 0.58% at code 62. The whole circuit run by hand as above
read 0.909% from code 0 to 1, and every step within 0.01% of the core bench's. No trim unit was
resized, and the drawn core and its extraction are unchanged.
