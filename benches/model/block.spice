tetlo model: settled block transient of the drawn core, started by a kick

.include @header@
.include @netlist@
@params@
.param vtune=0.9 band=0

.include benches/model/pins.spice
ven en_src 0 {vdd}
.include benches/model/tank.spice

* 0.4 V across the tank at the start
.ic v(tank_p)={vdd+0.2} v(tank_n)={vdd-0.2}

.save v(tank_p) v(tank_n) i(vdd)

@control@
.end
