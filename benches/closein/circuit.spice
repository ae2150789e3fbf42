tetlo closein: settled whole circuit, each low-frequency noise source stepped in turn

.include @header@
.include @netlist@
.include benches/coil.spice
.include benches/load.spice
.include benches/hold.spice
@cards@
.param held=0 hold_r=1m level_p=0 level_n=0

.include benches/pins.spice
ven en 0 {vdd}

* the enabled rail reaches the core through its own step
xbias vdd vss ibias en vdd_en_bias vbn vbg tetlo_bias
vrail vdd_en vdd_en_bias @rail@
xcore vdd vss tank_p tank_n vtune band vdd_en tetlo_core
xbuffer vdd vss tank_p tank_n lo_p lo_n vbn vbg tetlo_buffer
* the coil, or for .noise the coil cut off and 1 ohm shunts to vdd
@coil@
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* gate-load nodes held at their measured level when held = 1
xhold_p @load_p@ level_p tetlo_hold
vlevel_p level_p 0 {level_p}
xhold_n @load_n@ level_n tetlo_hold
vlevel_n level_n 0 {level_n}

* start: one deterministic kick
ikick tank_p 0 pwl(0 0 1n 0 1.1n 0.5m 1.2n 0)

* input for .noise, which needs an ac source
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

@control@
.end
