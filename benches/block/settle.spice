TETLO ccnf loop settling after a current step at the tail node
.include build/hand/header.spice
* other corners: make block DECK=settle CORNER=ss_cold
.include benches/ip.spice

.param vtune=0.9 band=0

.include benches/pins.spice
ven en 0 {vdd}

* tank nodes held at vdd, so that the step cannot start the oscillation
vtank_p tank_p 0 {vdd}
vtank_n tank_n 0 {vdd}
xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* 1 uA at t_p, 20 ps edge at 1 ns
istep 0 xdut.xcore.t_p dc 0 ac 1u pwl(0 0 1n 0 1.02n 1u)

.control
op
if v(xdut.xcore.t_p) > 5m
  echo "probe ok"
else
  echo "error: xdut.xcore.t_p carries no current"
  quit 1
end
ac dec 20 1k 10g
let rdc = real((v(xdut.xcore.s_p) - v(xdut.xcore.t_p))[0]) / 1u
echo "ac_dc_ohm = $&rdc"

tran 2p 60n
let drop = v(xdut.xcore.s_p) - v(xdut.xcore.t_p)
meas tran before avg drop from=0.5n to=1n
meas tran first min drop from=1n to=1.5n
meas tran final avg drop from=50n to=60n
let mark = first + 0.632 * (final - first)
meas tran t63 when drop=$&mark rise=1 from=1n
let settle_ns = (t63 - 1n) * 1e9
let final_ohm = (final - before) / 1u
echo "settle_ns = $&settle_ns"
echo "final_ohm = $&final_ohm"
.endc
.end
