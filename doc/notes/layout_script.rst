Layout script hazards
=====================

- Magic's ``load`` reads an existing empico_core.mag from the run folder. A second run of the
  script drew on top of the first and then failed to write the GDS, because the old cell named
  generated subcells that were never saved. ``make layout`` removes the old files first.
- A metal3 strap from the main capacitors' plate to the vss bus first started at the array's
  first bus and shorted every trim group to vss. LVS reported the short as missing
  capacitors, not as a merged net.
- The det capacitor's top-plate drop and the vdd tap drop were first placed at the same x and
  shorted det to vdd.
- The nfet row's substrate taps first ran below the 13.44 um trim switches, more than 15 um from
  the short devices (LU.2). The per-unit switches removed the tall devices.
- The pfet stubs change to metal4 through stacked vias at the row's edge, and the metal3 pads
  of those stacks need 0.8 um of pitch and a 0.7 um height for metal3's minimum area.
- Rz's nfets at 2.07 um wide first reached past the fixed tap row under the nfet row. Their far
  gate pads overlapped the taps, and DRC failed on licon and mcon spacing; LVS saw vdd and vss
  shorted. The tap row's top now sits 0.65 um below the widest nfet's far gate pad, placed from
  the device list.
- The power-down devices' nets first stood in the middle of the track order, and the first-fit
  assignment after them changed: in the extraction ramp 1 went from 39.7 to 37.4 fF and qb from
  20.3 to 20.6 fF. Placed at the end of the order, they leave every earlier net on its track (the
  script's track table is the same as before for all of them); q and qb keep 15.0 and 20.3 fF,
  and the residual dead time reads 0.162, 0.252 and 0.043 ns at tt, ss_cold and ff_hot against
  0.166, 0.261 and 0.042 ns before the mode.
- The sleep capacitor first sat past the end of the pfet row and widened the core by 10 um.
  It now lies wide and low above the row's left end, where the long pfets leave metal4 free
  for its drops, and the core grew from 18438 to 18593 um2.
