tetlo noise: phase-noise estimate from .noise through leeson's expression

.include benches/ip.spice

.param vtune=0.9 band=0
.param rcoil=1m rshunt=1e12 en0=0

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

* input for .noise, which needs an ac source
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

inoise_p tank_p 0 trrandom(2 10p 0 1.9u)
inoise_n tank_n 0 trrandom(2 10p 0 1.9u)

.options sparse
.tran 2p 130n

.control
* settled carrier
save v(tank_p) v(tank_n) v(xdut.xcore.s_p)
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
set ql = $&ql
set ps = $&ps

* noise current of the ip into the tank, line to line
alterparam rcoil = 1e9
alterparam rshunt = 1
alterparam en0 = 1
reset
op
if v(xdut.xcore.s_p) > 0.1
  echo "probe ok"
else
  echo "error: the core is not biased for .noise"
  quit 1
end
delete all
noise v(tank_p, tank_n) vnoise_in dec 20 1k 10g
setplot noise1
let sll = onoise_spectrum^2 / 4
let near = (frequency gt 0.9 * $f0) * (frequency lt 1.1 * $f0)
let s_f0 = mean(sll * near) / mean(near)
let fnoise = 1 + s_f0 / (4 * 1.380649e-23 * 300 * $gll)
let flicker = (sll gt 2 * s_f0) * (frequency lt $f0 / 10)
let fc = vecmax(frequency * flicker)
if fc < 1k
  let fc = 1k
end

echo "f0_hz $f0" > noise.txt
echo "ql $ql" >> noise.txt
echo "ps_w $ps" >> noise.txt
echo "f_noise $&fnoise" >> noise.txt
echo "fc_hz $&fc" >> noise.txt
.endc
.end
