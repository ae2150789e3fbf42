* estimated wire loads of the ip instance xdut, on its ports and inner nets
* core entries go once tetlo_core is extracted

* tank routing, buffer taps and mim bottom plates, per side
cw_tank_p tank_p 0 120f
cw_tank_n tank_n 0 120f

* gate nodes: cx bottom plate and the m3 drain strap
cw_g_p xdut.xcore.g_p 0 25f
cw_g_n xdut.xcore.g_n 0 25f

* source nodes: cf and c2 bottom plates, m1 source straps
cw_s_p xdut.xcore.s_p 0 40f
cw_s_n xdut.xcore.s_n 0 40f

* tail nodes
cw_t_p xdut.xcore.t_p 0 15f
cw_t_n xdut.xcore.t_n 0 15f

* lo outputs inside the ip
cw_lo_p lo_p 0 10f
cw_lo_n lo_n 0 10f
