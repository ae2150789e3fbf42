tetlo loop: ccnf loop gain of one half from ac runs at the operating point

.include benches/ip.spice
.include benches/hold.spice

.param vtune=0.9 band=0
.param rhold=1e12 vhold=0 held=0 hold_r=1m

.include benches/pins.spice

* enable, held high
ven en 0 {vdd}

xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xcoil tank_p tank_n vdd tetlo_coil
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* test current into the tail node of the p half
iinj 0 xdut.xcore.t_p dc 0 ac 1u

* bench-only holds, both open in the free run: an ideal one at the rf gate, which breaks the
* loop where it acts on m1, and the benches' hold at the level node, at the same dc level
* because no dc current flows in rd
rhold xdut.xcore.g_p hold_p {rhold}
xhold xdut.xcore.gl_p hold_p tetlo_hold
vhold hold_p 0 {vhold}

.control
* free loop
op
if v(xdut.xcore.t_p) > 5m
  echo "probe ok"
else
  echo "error: xdut.xcore.t_p carries no current"
  quit 1
end
let vgate = v(xdut.xcore.g_p)
set vgop = $&vgate
echo "vg_op_v = $vgop"
ac dec 20 1k 10g
let s_p = v(xdut.xcore.s_p)
let t_p = v(xdut.xcore.t_p)
write loop_free.raw s_p t_p

* gate held at its own operating point
alterparam vhold = $vgop
alterparam rhold = 1m
reset
op
let moved = abs(v(xdut.xcore.g_p) - $vgop)
if moved < 1m
  echo "hold ok"
else
  echo "error: the hold moved the gate operating point"
  quit 1
end
ac dec 20 1k 10g
let s_p = v(xdut.xcore.s_p)
let t_p = v(xdut.xcore.t_p)
write loop_held.raw s_p t_p

* level node held through the benches' hold, the held reference of ccnf, noise and closein
alterparam rhold = 1e12
alterparam held = 1
reset
op
let moved = abs(v(xdut.xcore.g_p) - $vgop)
if moved < 1m
  echo "hold ok"
else
  echo "error: the hold network moved the gate operating point"
  quit 1
end
ac dec 20 1k 10g
let s_p = v(xdut.xcore.s_p)
let t_p = v(xdut.xcore.t_p)
write loop_hold.raw s_p t_p
.endc
.end
