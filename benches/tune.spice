tetlo tune: settled frequency at both ends of both bands

.include benches/ip.spice

.param vtune=0.9 band=0

.include benches/pins.spice

* enable
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 500

xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xcoil tank_p tank_n vdd tetlo_coil
xload lo_p lo_n tetlo_load
.include benches/wires.spice

inoise_p tank_p 0 trrandom(2 10p 0 1.9u)
inoise_n tank_n 0 trrandom(2 10p 0 1.9u)

.save v(tank_p) v(tank_n)
.tran 2p 160n

.control
foreach b 0 1
  foreach v 0.2 1.6
    alterparam band = $b
    alterparam vtune = $v
    reset
    run
    set rawfile = "tune_b{$b}_v{$v}.raw"
    write $rawfile v(tank_p) v(tank_n)
  end
end
.endc
.end
