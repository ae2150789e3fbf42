TETLO output buffer, swing, harmonics and input capacitance
.include build/hand/header.spice
.include netlist/tetlo_bias.spice
.include netlist/tetlo_buffer.spice

* tank amplitude per side follows the corner: 0.4 V at 1.7 V, 0.6 V at 1.8 V, 1.0 V at 1.9 V
.param amp = {vdd > 1.85 ? 1.0 : vdd < 1.75 ? 0.4 : 0.6}
.param fin = 2.44e9

* supply, reference sink and enable
vsup vdd 0 {vdd}
isink ibias 0 200u
rsink ibias 0 1meg
csink ibias 0 0.5p
ven en 0 {vdd}
xbias vdd 0 ibias en vdd_en vbn vbg tetlo_bias
rload vdd_en 0 {vdd/125u}

* tank nodes
vinp source_p 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0) ac 1
vinn source_n 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180) ac 1 180
rinp source_p in_p 2
rinn source_n in_n 2

xdut vdd 0 in_p in_n lo_p lo_n vbn vbg tetlo_buffer

* mixer gates and wiring
cloadp lo_p 0 130f
cloadn lo_n 0 130f

.control
set num_threads=1

op
let tail_ma = @m.xdut.xt.msky130_fd_pr__nfet_01v8[id]*1000
let idd_ma = -i(vsup)*1000
print tail_ma idd_ma v(vbn) v(vbg) v(xdut.cs) v(lo_p) v(lo_n)

* input capacitance from the admittance at in_p, differential drive
ac lin 1 2.44e9 2.44e9
let yin = i(vinp)/v(in_p)
let cin_ff = -imag(yin)/(2*pi*2.44e9)*1e15
let gain = mag(v(lo_p)-v(lo_n))/mag(v(in_p)-v(in_n))
let divider = mag(v(xdut.gp)-v(xdut.gn))/mag(v(in_p)-v(in_n))
print cin_ff gain divider

* swing and harmonics over the last eight periods
foreach freq 2.2e9 2.44e9 2.7e9
  alterparam fin = $freq
  reset
  tran 0.25p 12n 0 0.25p
  let period = 1/$freq
  let start = 12n - 8*period
  let vlo = v(lo_p) - v(lo_n)
  let w0 = 2*pi*$freq
  let c1 = vlo*cos(w0*time)
  let s1 = vlo*sin(w0*time)
  let c2 = vlo*cos(2*w0*time)
  let s2 = vlo*sin(2*w0*time)
  let c3 = vlo*cos(3*w0*time)
  let s3 = vlo*sin(3*w0*time)
  meas tran ic1 integ c1 from=$&start to=12n
  meas tran is1 integ s1 from=$&start to=12n
  meas tran ic2 integ c2 from=$&start to=12n
  meas tran is2 integ s2 from=$&start to=12n
  meas tran ic3 integ c3 from=$&start to=12n
  meas tran is3 integ s3 from=$&start to=12n
  meas tran vlo_max max vlo from=$&start to=12n
  meas tran vlo_min min vlo from=$&start to=12n
  meas tran cs_min min v(xdut.cs) from=$&start to=12n
  meas tran lo_min min v(lo_p) from=$&start to=12n
  meas tran gate_max max v(xdut.gp) from=$&start to=12n
  let fundamental = sqrt(ic1^2+is1^2)
  let swing_vpp = vlo_max - vlo_min
  let h2_dbc = 20*log10(sqrt(ic2^2+is2^2)/fundamental)
  let h3_dbc = 20*log10(sqrt(ic3^2+is3^2)/fundamental)
  echo "fin = $freq"
  print swing_vpp h2_dbc h3_dbc cs_min lo_min gate_max
end
.endc
.end
