* tetlo: two-band 2.4 GHz ccnf lc oscillator, top level

.subckt tetlo vdd vss ibias en band vtune tank_p tank_n lo_p lo_n
xbias vdd vss ibias en vdd_en vbn vbg tetlo_bias
xcore vdd vss tank_p tank_n vtune band vdd_en tetlo_core
xbuffer vdd vss tank_p tank_n lo_p lo_n vbn vbg tetlo_buffer
.ends tetlo
