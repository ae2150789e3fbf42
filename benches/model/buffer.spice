tetlo model: bias and buffer with the lo load, tank pins driven by the block oscillation

.include @header@
.include @netlist@
.include benches/load.spice
.param vtune=0.9 band=0
.param fin=@frequency@ amp=@amplitude@

.include benches/pins.spice
ven en 0 {vdd}
xbias vdd vss ibias en vdd_en vbn vbg tetlo_bias
rload vdd_en 0 {vdd/125u}

* half the differential peak on each side, through 2 ohm
vinp source_p 0 sin({vdd} {amp/2} {fin} 0 0 0)
vinn source_n 0 sin({vdd} {amp/2} {fin} 0 0 180)
rinp source_p tank_p 2
rinn source_n tank_n 2

xbuffer vdd vss tank_p tank_n lo_p lo_n vbn vbg tetlo_buffer
xload lo_p lo_n tetlo_load
.include benches/wires.spice

.save v(tank_p) v(tank_n) v(lo_p) v(lo_n) i(vref)

.control
tran 1p @length@
if vecmax(abs(i(vref))) > 100u
  echo "live"
else
  echo "error: i(vref) stays below 100u"
  quit 1
end
write buffer.raw v(tank_p) v(tank_n) v(lo_p) v(lo_n)
quit 0
.endc
.end
