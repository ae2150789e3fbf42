TETLO bias block, disabled state and start-up after en
.include build/hand/header.spice
.include netlist/tetlo_bias.spice
.include netlist/tetlo_buffer.spice

* supply and reference sink
vsup vdd 0 {vdd}
isink ibias 0 200u
rsink ibias 0 1meg
csink ibias 0 0.5p

* enable through 500 ohm
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 1u 2u)
ren en_source en 500

xdut vdd 0 ibias en vdd_en vbn vbg tetlo_bias

* buffer as the vbn and vbg load, inputs at the tank dc level
xbuf vdd 0 vdd vdd lo_p lo_n vbn vbg tetlo_buffer

* core gate loads and tune bias, 125 uA at vdd
rload vdd_en 0 {vdd/125u}
cload vdd_en 0 1p

.control
set num_threads=1

* disabled state
op
let idd_off_ua = -i(vsup)*1e6
let ibias_off = v(ibias)
let pg_off = v(xdut.pg)
print idd_off_ua ibias_off pg_off v(vdd_en) v(vbn) v(vbg) v(xdut.en_b)
print v(xdut.sa) v(xdut.sb) v(xdut.ma) v(xdut.mb) v(xbuf.cs) v(lo_p) v(lo_n)

* start-up
save all @m.xbuf.xt.msky130_fd_pr__nfet_01v8[id]
tran 10p 80n
let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply/2
let vdd_en_final = v(vdd_en)[last]
let drop_mv = (supply - vdd_en_final)*1000
let vbn_final = v(vbn)[last]
let vbg_final = v(vbg)[last]
let ibias_on = v(ibias)[last]
let idd_on_ma = -i(vsup)[last]*1000
let tail_ma = @m.xbuf.xt.msky130_fd_pr__nfet_01v8[id][last]*1000
print drop_mv vbn_final vbg_final ibias_on idd_on_ma tail_ma

let vdd_en_low = vdd_en_final - 0.005
let vbn_low = vbn_final*0.99
let vbn_high = vbn_final*1.01
let vbg_low = vbg_final*0.99
let vbg_high = vbg_final*1.01
meas tran t_en when v(en)=$&half rise=1
meas tran t_vdd_en when v(vdd_en)=vdd_en_low cross=last
meas tran t_vbn when v(vbn)=vbn_low cross=last
meas tran t_vbg when v(vbg)=vbg_low cross=last
meas tran vbn_peak max v(vbn) from=2n to=80n
meas tran vbg_peak max v(vbg) from=2n to=80n
let vdd_en_settle_ns = (t_vdd_en - t_en)*1e9
let vbn_settle_ns = (t_vbn - t_en)*1e9
let vbg_settle_ns = (t_vbg - t_en)*1e9
let vbn_overshoot = vbn_peak gt vbn_high
let vbg_overshoot = vbg_peak gt vbg_high
print vdd_en_settle_ns vbn_settle_ns vbg_settle_ns vbn_overshoot vbg_overshoot
.endc
.end
