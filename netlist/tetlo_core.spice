* tetlo_core: two ccnf halves cross-driven through cx, and the tuning network

.subckt tetlo_core vdd vss tank_p tank_n vtune band vdd_en

* halves
xhalf_p vss tank_p tank_n g_p s_p t_p tetlo_ccnf_half
xhalf_n vss tank_n tank_p g_n s_n t_n tetlo_ccnf_half

* gate loads
* 20 kohm from the enabled rail; the gate node (cx, cgs1, m3 drain) settles in about 15 ns at tt
xrg_p vdd_en g_p vss sky130_fd_pr__res_high_po_1p41 l=85.1
xrg_n vdd_en g_n vss sky130_fd_pr__res_high_po_1p41 l=85.1

* tuning network
xtune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n tetlo_tune

.ends tetlo_core
