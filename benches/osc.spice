tetlo osc: whole circuit from en to a settled oscillation

.include benches/ip.spice

.param vtune=0.9 band=0
.param ten=5n

.include benches/pins.spice

* enable
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 500

* ip, coil and load
xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xcoil tank_p tank_n vdd tetlo_coil
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* start: tank thermal noise, 4kT x 4.5 mS over 10 ps samples, about 1.9 uA rms per node
inoise_p tank_p 0 trrandom(2 10p 0 1.9u)
inoise_n tank_n 0 trrandom(2 10p 0 1.9u)

.save v(en) v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(ibias) i(vdd) i(vref)
.save v(xdut.xcore.g_p) v(xdut.xcore.g_n) v(xdut.xcore.s_p) v(xdut.xcore.s_n)
.tran 2p 235n

.control
run

* inner probes must be live
foreach node g_p g_n s_p s_n
  if vecmax(v(xdut.xcore.$node)) > 0.1
    echo "probe ok"
  else
    echo "error: xdut.xcore.$node never rises"
    quit 1
  end
end

write osc.raw v(en) v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(ibias) i(vdd) i(vref) v(xdut.xcore.g_p) v(xdut.xcore.g_n) v(xdut.xcore.s_p) v(xdut.xcore.s_n)
.endc
.end
