# blocks of the whole circuit, shared by the configurations of the converter

[library]
cells = ["empico_mirror", "empico_core", "empico_kick", "empico_buffer",
         "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_2"]

[[cell]]
name = "empico_mirror"
schematic = "ip/empico_mirror.spice"
layout = "build/layout/empico_mirror.gds"

[[cell]]
name = "empico_core"
schematic = "ip/empico_core.spice"
layout = "build/layout/empico_core.gds"

[[cell]]
name = "empico_kick"
schematic = "ip/empico_kick.spice"
layout = "build/layout/empico_kick.gds"

[[cell]]
name = "empico_buffer"
schematic = "ip/empico_buffer.spice"
layout = "build/layout/empico_buffer.gds"
