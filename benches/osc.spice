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
if vecmax(v(xdut.xcore.g_p)) > 0.3
  echo "probe ok"
else
  echo "error: xdut.xcore.g_p never rises"
  quit 1
end
if vecmax(v(xdut.xcore.s_n)) > 0.1
  echo "probe ok"
else
  echo "error: xdut.xcore.s_n never rises"
  quit 1
end

* largest device voltages of the switching devices
let vdg = vecmax(v(tank_p) - v(xdut.xcore.g_p))
let vds = vecmax(v(tank_p) - v(xdut.xcore.s_p))
let vgd = vecmax(v(xdut.xcore.g_p) - v(tank_p))
echo "m1_vdg_max_v = $&vdg"
echo "m1_vds_max_v = $&vds"
echo "m1_vgd_max_v = $&vgd"

* gate ramp: en at half swing to the gate at 90% of its settled mean
let en_half = vecmax(v(en)) / 2
meas tran t_en when v(en)=$&en_half rise=1
meas tran g_settled avg v(xdut.xcore.g_p) from=215n to=235n
let g_mark = 0.9 * g_settled
meas tran t_gate when v(xdut.xcore.g_p)=$&g_mark rise=1
let ramp = (t_gate - t_en) * 1e9
echo "gate_ramp_ns = $&ramp"

write osc.raw v(en) v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(ibias) i(vdd) i(vref)
.endc
.end
