tetlo model: block start-up from an edge on vdd_en

.include @header@
.include @netlist@
.param vtune=0.9 band=0
.param ten=2n

.include benches/model/pins.spice
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
.include benches/model/tank.spice

* tank thermal noise, as in the osc bench
inoise_p tank_p 0 trrandom(2 10p 0 1.9u)
inoise_n tank_n 0 trrandom(2 10p 0 1.9u)

.save v(vdd_en) v(tank_p) v(tank_n) i(vdd)

@control@
.end
