tetlo_tune block test, tank admittance and large-signal capacitance
.include build/hand/header.spice
* other corners: make block DECK=tune CORNER=ss_cold
.include netlist/tetlo_tune.spice

.param vtune=0.9 band=0 enable=1 amplitude=0.6 freq=2.4e9

vsupply vdd 0 {vdd}
venable vdd_en 0 {enable*vdd}
vtune vtune 0 {vtune}
vband band 0 {band*vdd}

* anti-phase drive around vdd
vdrive_p drive_p vdd dc 0 ac 0.5 sin(0 {amplitude} {freq} 0 0 0)
vdrive_n drive_n vdd dc 0 ac 0.5 180 sin(0 {amplitude} {freq} 0 0 180)
rfeed_p drive_p tank_p 2
rfeed_n drive_n tank_n 2

xdut vdd 0 tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n tetlo_tune

.options klu=0 noinit
.control
set num_threads=1
let w0 = 2*pi*2.4e9

* static levels and supply currents
echo "operating point (currents in uA drawn from vdd and tank pins and from vdd_en)"
echo "enable band i_vdd_ua i_vdd_en_ua var_p plate_p band_b"
foreach e 1 0
  foreach b 0 1
    alterparam enable=$e
    alterparam band=$b
    reset
    op
    let ivdd = -i(vsupply)*1e6
    let ienable = -i(venable)*1e6
    let gate = v(var_p)
    let plate = v(plate_p)
    let inverted = v(xdut.band_b)
    echo "$e $b $&ivdd $&ienable $&gate $&plate $&inverted"
    destroy all
  end
end
alterparam enable=1

* small signal per side, split into varactor and bank branches
echo "ac per side at 2.4 GHz (C in fF, G in uS), spread over 2.2 to 2.7 GHz in fF"
echo "band vtune c_ff g_us c_spread_ff c_var_ff g_var_us c_bank_ff g_bank_us c_device_ff q"
foreach b 0 1
  foreach v 0.2 0.5 0.9 1.3 1.6
    alterparam band=$b
    alterparam vtune=$v
    reset
    ac lin 11 2.2e9 2.7e9
    let couple = @c.xdut.xcouple_p.c1[capacitance]
    let bank = @c.xdut.xbank_p.c1[capacitance]
    let side = v(tank_p) - v(vdd)
    let yside = 2*(-i(vdrive_p))/(v(tank_p) - v(tank_n))
    let yvar = j(2*pi*frequency*couple*(side - v(var_p)))/side
    let ybank = j(2*pi*frequency*bank*(side - v(plate_p)))/side
    let cside = imag(yside)/(2*pi*frequency)*1e15
    let spread = vecmax(cside) - vecmin(cside)
    let c24 = imag(yside[4])/w0*1e15
    let g24 = real(yside[4])*1e6
    let cvar = imag(yvar[4])/w0*1e15
    let gvar = real(yvar[4])*1e6
    let cbank = imag(ybank[4])/w0*1e15
    let gbank = real(ybank[4])*1e6
    let cdevice = 1/(1/cvar - 1/(couple*1e15))
    let quality = imag(yside[4])/real(yside[4])
    echo "$b $v $&c24 $&g24 $&spread $&cvar $&gvar $&cbank $&gbank $&cdevice $&quality"
    destroy all
  end
end

* large signal per side, fundamental over the last four periods
echo "tran per side at 2.4 GHz (C in fF, G in uS, voltages in V)"
echo "band vtune amplitude c_ff g_us oxide_max oxide_body_max plate_min plate_max switch_oxide_max"
foreach b 0 1
  foreach v 0.2 1.6
    foreach a 0.6 1.0
      alterparam band=$b
      alterparam vtune=$v
      alterparam amplitude=$a
      reset
      tran 2p 300n 298.333n
      linearize
      let phase = 2*pi*2.4e9*time
      let vside = v(tank_p) - v(vdd)
      let iside = -i(vdrive_p)
      let vc = 2*mean(vside*cos(phase))
      let vs = 2*mean(vside*sin(phase))
      let ic = 2*mean(iside*cos(phase))
      let is = 2*mean(iside*sin(phase))
      let denom = vc*vc + vs*vs
      let cls = (ic*vs - is*vc)/denom/w0*1e15
      let gls = (ic*vc + is*vs)/denom*1e6
      let oxide = max(vecmax(abs(v(var_p) - v(vtune))), vecmax(abs(v(var_n) - v(vtune))))
      let oxide_body = max(vecmax(v(var_p)), vecmax(v(var_n)))
      let plate_low = min(vecmin(v(plate_p)), vecmin(v(plate_n)))
      let plate_high = max(vecmax(v(plate_p)), vecmax(v(plate_n)))
      let switch_oxide = max(vecmax(abs(v(band) - v(plate_p))), vecmax(abs(v(band) - v(plate_n))))
      echo "$b $v $a $&cls $&gls $&oxide $&oxide_body $&plate_low $&plate_high $&switch_oxide"
      destroy all
    end
  end
end
.endc
.end
