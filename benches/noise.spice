tetlo noise: low-frequency tank current noise with ccnf and with the gates held, and leeson estimates

.include benches/ip.spice
.include benches/hold.spice

.param vtune=0.9 band=0
.param rcoil=1m rshunt=1e12 en0=0
.param held=0 hold_r=1m vhold_p=0 vhold_n=0

.include benches/pins.spice

* enable
ven en_src 0 pwl(0 {en0*vdd} 1n {en0*vdd} 1.1n {vdd})
ren en_src en 500

xdut vdd vss ibias en band vtune tank_p tank_n lo_p lo_n tetlo
xload lo_p lo_n tetlo_load
.include benches/wires.spice

* coil, cut off for .noise
rcoil_p tank_p coil_p {rcoil} noisy=0
rcoil_n tank_n coil_n {rcoil} noisy=0
xcoil coil_p coil_n vdd tetlo_coil

* noiseless 1 ohm sense shunts for .noise, open in the transient
rshunt_p tank_p vdd {rshunt} noisy=0
rshunt_n tank_n vdd {rshunt} noisy=0

* bench-only holds of the level nodes gl, open in the ccnf runs
xhold_p xdut.xcore.gl_p hold_p tetlo_hold
vhold_p hold_p 0 {vhold_p}
xhold_n xdut.xcore.gl_n hold_n tetlo_hold
vhold_n hold_n 0 {vhold_n}

* input for .noise, which needs an ac source
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

inoise_p tank_p 0 trrandom(2 10p 0 1.9u)
inoise_n tank_n 0 trrandom(2 10p 0 1.9u)

.options sparse
.tran 2p 130n

.control
* settled carrier
save v(tank_p) v(tank_n)
run
write noise_carrier.raw v(tank_p) v(tank_n)

* noise current of the ip into the tank, line to line, with ccnf and then held
alterparam rcoil = 1e9
alterparam rshunt = 1
alterparam en0 = 1
foreach held 0 1
  if $held = 1
    alterparam vhold_p = $vgp
    alterparam vhold_n = $vgn
    alterparam held = 1
  end
  reset
  save all
  op
  if v(xdut.xcore.s_p) > 0.1
    echo "probe ok"
  else
    echo "error: the core is not biased for .noise"
    quit 1
  end
  if $held = 0
    let vg = v(xdut.xcore.gl_p)
    set vgp = $&vg
    let vg = v(xdut.xcore.gl_n)
    set vgn = $&vg
    set rawfile = "noise_ccnf.raw"
  else
    let moved = abs(v(xdut.xcore.gl_p) - $vgp) + abs(v(xdut.xcore.gl_n) - $vgn)
    if moved < 1m
      echo "hold ok"
    else
      echo "error: the hold moved the gate operating point"
      quit 1
    end
    set rawfile = "noise_held.raw"
  end
  noise v(tank_p, tank_n) vnoise_in dec 20 1k 10g
  setplot previous
  write $rawfile onoise_spectrum
end
.endc
.end
