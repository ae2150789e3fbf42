* tetlo_core: two ccnf halves cross-driven through cx, and the tuning network

.subckt tetlo_core vdd vss tank_p tank_n vtune band vdd_en

* halves
xhalf_p vss tank_p tank_n g_p gl_p s_p t_p tetlo_ccnf_half
xhalf_n vss tank_n tank_p g_n gl_n s_n t_n tetlo_ccnf_half

* gate loads
* 8.1 kohm from the enabled rail, so m3 runs near 50 uA at tt. Its shot noise sets the core
* current noise from 1 to 40 MHz and grows as its current falls. Below about 8 kohm m3
* rectifies too little of the rf on s to hold the amplitude at the cold 1.9 V corners.
xrg_p vdd_en gl_p vss sky130_fd_pr__res_high_po_1p41 l=34
xrg_n vdd_en gl_n vss sky130_fd_pr__res_high_po_1p41 l=34

* tuning network
xtune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n tetlo_tune

.ends tetlo_core
