* the ip and its bench surroundings, shared by the decks

.include netlist/tetlo_ccnf_half.spice
.include netlist/tetlo_tune.spice
.include netlist/tetlo_bias.spice
.include netlist/tetlo_buffer.spice
.include netlist/tetlo_core.spice
.include netlist/tetlo.spice
.include benches/coil.spice
.include benches/load.spice
