* the drawn core with the coil and the estimated buffer and wiring loads of the core bench

.include benches/coil.spice

xdut vdd vss tank_p tank_n vtune band vdd_en tetlo_core
xcoil tank_p tank_n vdd tetlo_coil

cbuffer_p tank_p 0 61f
cbuffer_n tank_n 0 61f
cwire_p tank_p 0 40f
cwire_n tank_n 0 40f
