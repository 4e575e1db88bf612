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
