unlisted probe case

xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
cw_g_p xdut.xcore.g_p 0 25f
lchoke xdut.xcore.xhalf_p.g choke 300n
.save v(xdut.xcore.S_N)
.end
