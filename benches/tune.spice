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

.save v(tank_p) v(tank_n) v(vtune) v(vss)
.save v(xdut.xcore.var_p) v(xdut.xcore.var_n) v(xdut.xcore.plate_p) v(xdut.xcore.plate_n)
.tran 2p 160n

.control
foreach b 0 1
  foreach v 0.2 1.6
    alterparam band = $b
    alterparam vtune = $v
    reset
    run

    * inner probes must be live
    * The gates sit near 0.7 vdd and the off plates near vdd/2. The on plates sit at vss,
    * so they are checked by the ripple of the bank current through the switch.
    if vecmax(v(xdut.xcore.var_p)) > 0.5 and vecmax(v(xdut.xcore.var_n)) > 0.5
      echo "probe ok"
    else
      echo "error: xdut.xcore.var_p or var_n is not biased"
      quit 1
    end
    if $b = 0
      let plate_p_level = vecmax(v(xdut.xcore.plate_p))
      let plate_n_level = vecmax(v(xdut.xcore.plate_n))
      let plate_limit = 0.3
    else
      let plate_p_level = vecmax(v(xdut.xcore.plate_p)) - vecmin(v(xdut.xcore.plate_p))
      let plate_n_level = vecmax(v(xdut.xcore.plate_n)) - vecmin(v(xdut.xcore.plate_n))
      let plate_limit = 1m
    end
    if plate_p_level > plate_limit and plate_n_level > plate_limit
      echo "probe ok"
    else
      echo "error: xdut.xcore.plate_p or plate_n is not live"
      quit 1
    end

    set rawfile = "tune_b{$b}_v{$v}.raw"
    write $rawfile v(tank_p) v(tank_n) v(vtune) v(vss) v(xdut.xcore.var_p) v(xdut.xcore.var_n) v(xdut.xcore.plate_p) v(xdut.xcore.plate_n)
  end
end
.endc
.end
