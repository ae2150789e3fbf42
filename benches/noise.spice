tetlo noise: low-frequency tank current noise with ccnf and with the gates held, and leeson estimates

.include benches/ip.spice

.param vtune=0.9 band=0
.param rcoil=1m rshunt=1e12 en0=0
.param rchoke=1e12 vhold_p=0 vhold_n=0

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

* bench-only gate hold, open in the ccnf runs
* The hold resistor is noiseless so that the held reference is not charged with bench noise.
lchoke_p xdut.xcore.g_p choke_p 300n
rchoke_p choke_p hold_p {rchoke} noisy=0
vhold_p hold_p 0 {vhold_p}
lchoke_n xdut.xcore.g_n choke_n 300n
rchoke_n choke_n hold_n {rchoke} noisy=0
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
let vdiff = v(tank_p) - v(tank_n)
meas tran t_first when vdiff=0 rise=200
meas tran t_last when vdiff=0 rise=240
let f0 = 40 / (t_last - t_first)
meas tran amp_pp pp vdiff from=110n to=130n
let amp = amp_pp / 2

* tank loss, line to line: 4 nH and 6.132 ohm in series
let w0 = 2 * pi * f0
let gll = 6.132 / (6.132^2 + (w0 * 4n)^2)
let ql = 1 / (w0 * 4n * gll)
let ps = amp^2 * gll / 2
set f0 = $&f0
set gll = $&gll
echo "f0_hz $&f0" > noise.txt
echo "ql $&ql" >> noise.txt
echo "ps_w $&ps" >> noise.txt

* noise current of the ip into the tank, line to line, with ccnf and then held
alterparam rcoil = 1e9
alterparam rshunt = 1
alterparam en0 = 1
foreach held 0 1
  if $held = 1
    alterparam vhold_p = $vgp
    alterparam vhold_n = $vgn
    alterparam rchoke = 400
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
    let vg = v(xdut.xcore.g_p)
    set vgp = $&vg
    let vg = v(xdut.xcore.g_n)
    set vgn = $&vg
  else
    let moved = abs(v(xdut.xcore.g_p) - $vgp) + abs(v(xdut.xcore.g_n) - $vgn)
    if moved < 1m
      echo "hold ok"
    else
      echo "error: the hold moved the gate operating point"
      quit 1
    end
  end
  noise v(tank_p, tank_n) vnoise_in dec 20 1k 10g
  setplot previous
  let sll = onoise_spectrum^2 / 4

  * 10 kHz is a point of the sweep
  let at_10k = (frequency gt 9.99k) * (frequency lt 10.01k)
  if mean(at_10k) * length(at_10k) = 1
    echo "grid ok"
  else
    echo "error: 10 kHz is not a point of the noise sweep"
    quit 1
  end
  let s_10k = mean(sll * at_10k) * length(at_10k)

  let near = (frequency gt 0.9 * $f0) * (frequency lt 1.1 * $f0)
  let s_f0 = mean(sll * near) / mean(near)
  let fnoise = 1 + s_f0 / (4 * 1.380649e-23 * 300 * $gll)
  let flicker = (sll gt 2 * s_f0) * (frequency lt $f0 / 10)
  let fc = vecmax(frequency * flicker)
  if fc < 1k
    let fc = 1k
  end
  if $held = 0
    set suffix = ""
  else
    set suffix = "_held"
  end
  echo "s_10k{$suffix}_a2hz $&s_10k" >> noise.txt
  echo "f_noise{$suffix} $&fnoise" >> noise.txt
  echo "fc{$suffix}_hz $&fc" >> noise.txt
end
.endc
.end
