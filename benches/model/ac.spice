tetlo model: differential admittance of the drawn core alone at its operating point

.include @header@
.include @netlist@
.param vtune=0.9 band=0

.include benches/model/pins.spice
ven en_src 0 {vdd}

* tank nodes held at vdd and driven differentially
vtp tank_p 0 dc {vdd} ac 0.5
vtn tank_n 0 dc {vdd} ac 0.5 180
xdut vdd vss tank_p tank_n vtune band vdd_en tetlo_core

.save i(vtp) i(vtn)

@control@
.end
