tetlo model: settled whole circuit with en high, started by a kick

.include @header@
.include @netlist@
.include netlist/tetlo.spice
.include benches/coil.spice
.include benches/load.spice
.param vtune=0.9 band=0

.include benches/pins.spice
ven en 0 {vdd}

xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xcoil tank_p tank_n vdd tetlo_coil
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* 0.4 V across the tank at the start
.ic v(tank_p)={vdd+0.2} v(tank_n)={vdd-0.2}

.save v(tank_p) v(tank_n) i(vref)

@control@
.end
