* tank coil: 4 nH differential, q 10 at 2.44 GHz, centre tap on ct
* two 2 nH halves with 3.066 ohm series loss each, no mutual coupling

.subckt tetlo_coil tank_p tank_n ct
lp tank_p xp 2n
rp xp ct 3.066
ln tank_n xn 2n
rn xn ct 3.066
.ends tetlo_coil
