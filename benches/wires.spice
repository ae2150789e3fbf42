* estimated wire loads of the ip instance xdut
* the drawn core carries its own, extracted

* tank routing from the core to the coil and the buffer, per side
cw_tank_p tank_p 0 40f
cw_tank_n tank_n 0 40f

* lo outputs inside the ip
cw_lo_p lo_p 0 10f
cw_lo_n lo_n 0 10f

