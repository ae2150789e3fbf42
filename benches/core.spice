tetlo core: admittance of the drawn core against its passive tank parts

.param vtune=0.9 band=0

* supply and static pins
vdd vdd 0 {vdd}
vss vss 0 0
ren vdd vdd_en 10
vband band_src 0 {band*vdd}
rband band_src band 500
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune 500

* the core with the coil removed, tank nodes driven at vdd
vtp tank_p 0 dc {vdd} ac 0.5
vtn tank_n 0 dc {vdd} ac 0.5 180
xdut vdd vss tank_p tank_n vtune band vdd_en tetlo_core

* buffer input through its coupling divider, and tank wiring outside the core
cbuffer_p tank_p 0 61f
cbuffer_n tank_n 0 61f
cwire_p tank_p 0 40f
cwire_n tank_n 0 40f

* passive tank parts alone with the same loads; the coil enters in negres::analyse
.include netlist/tetlo_tune.spice
vpp pass_p 0 dc {vdd} ac 0.5
vpn pass_n 0 dc {vdd} ac 0.5 180
xpass vdd vss pass_p pass_n vtune band vdd_en pass_var_p pass_var_n pass_plate_p pass_plate_n tetlo_tune
cbuffer_pass_p pass_p 0 61f
cbuffer_pass_n pass_n 0 61f
cwire_pass_p pass_p 0 40f
cwire_pass_n pass_n 0 40f

.control
foreach b 0 1
  foreach v 0.2 1.6
    alterparam band = $b
    alterparam vtune = $v
    reset
    op

    * probed nets of the core: each must exist and sit at a plausible level
    let low = 0
    if v(xdut.s_p) < 0.1 or v(xdut.s_n) < 0.1
      echo "error: no current through s_p or s_n"
      let low = 1
    end
    if v(xdut.t_p) < 1m or v(xdut.t_n) < 1m
      echo "error: no current through t_p or t_n"
      let low = 1
    end
    if v(xdut.g_p) < v(xdut.s_p) + 0.3 or v(xdut.g_n) < v(xdut.s_n) + 0.3
      echo "error: g_p or g_n is not above its source"
      let low = 1
    end
    if v(xdut.var_p) < 1.0 or v(xdut.var_n) < 1.0
      echo "error: var_p or var_n is not biased"
      let low = 1
    end
    if $b = 0
      if v(xdut.plate_p) < 0.3 or v(xdut.plate_n) < 0.3
        echo "error: plate_p or plate_n is not lifted with the bank off"
        let low = 1
      end
    else
      if v(xdut.plate_p) > 0.1 or v(xdut.plate_n) > 0.1
        echo "error: plate_p or plate_n is not at vss with the bank on"
        let low = 1
      end
    end
    if low > 0
      quit 1
    end

    * differential drive
    alter vtn acphase = 180
    alter vpn acphase = 180
    ac lin 401 1g 5g
    let ydiff_ip = (i(vtn) - i(vtp)) / 2
    let ydiff_pass = (i(vpn) - i(vpp)) / 2
    set diffplot = $curplot

    * common-mode drive
    alter vtn acphase = 0
    alter vpn acphase = 0
    ac lin 401 1g 5g
    let ycm_ip = -i(vtp) - i(vtn)
    let ycm_pass = -i(vpp) - i(vpn)
    let ydiff_ip = {$diffplot}.ydiff_ip
    let ydiff_pass = {$diffplot}.ydiff_pass

    settype notype ydiff_ip ydiff_pass ycm_ip ycm_pass
    set rawfile = "core_b{$b}_v{$v}.raw"
    write $rawfile ydiff_ip ydiff_pass ycm_ip ycm_pass
  end
end
.endc
.end
