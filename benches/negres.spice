tetlo negres: small-signal admittance of the core and of the passive tank parts

.include benches/ip.spice

.param vtune=0.9 band=0

.include benches/pins.spice

* enable, held high
ven en 0 {vdd}

* whole ip with the coil removed, tank nodes driven at vdd
vtp tank_p 0 dc {vdd} ac 0.5
vtn tank_n 0 dc {vdd} ac 0.5 180
xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* passive tank parts alone, biased from the ip's own rails
vpp pass_p 0 dc {vdd} ac 0.5
vpn pass_n 0 dc {vdd} ac 0.5 180
xpass_tune vdd vss pass_p pass_n vtune band xdut.vdd_en pass_var_p pass_var_n pass_plate_p pass_plate_n tetlo_tune
xpass_buffer vdd vss pass_p pass_n pass_lo_p pass_lo_n xdut.vbn xdut.vbg tetlo_buffer
xpass_load pass_lo_p pass_lo_n tetlo_load
cw_pass_p pass_p 0 120f
cw_pass_n pass_n 0 120f

.control
foreach b 0 1
  foreach v 0.2 1.6
    alterparam band = $b
    alterparam vtune = $v
    reset
    op
    if v(xdut.vdd_en) > 1.0
      echo "probe ok"
    else
      echo "error: xdut.vdd_en is not up"
      quit 1
    end
    if v(xdut.xcore.s_p) > 0.1
      echo "probe ok"
    else
      echo "error: xdut.xcore.s_p carries no current"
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
    set rawfile = "negres_b{$b}_v{$v}.raw"
    write $rawfile ydiff_ip ydiff_pass ycm_ip ycm_pass
  end
end
.endc
.end
