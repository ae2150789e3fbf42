* tetlo_tune: varactors, fixed trim and the switched bank for both tank nodes

.subckt tetlo_tune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n

* varactors, source and drain on vtune
* 200 um at l=0.5 in 4 um fingers: 0.84 pF inverted, 0.21 pF depleted
xvar_p vtune var_p vtune vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
xvar_n vtune var_n vtune vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* coupling capacitors
* 0.75 pF keeps the gate swing share under one half, so the oxide stays under 1.98 V;
* bottom plate (c1) on the tank, so that its substrate capacitance adds to the fixed part
xcouple_p var_p tank_p sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcouple_n var_n tank_n sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* varactor gate bias
* a 0.86 tap of vdd_en centres the inversion step in the vtune range
* 9 k over 54 k: 7.7 k at the gate settles the bias in about 15 ns and loads the tank by about 30 uS
xgate_top_p vdd_en var_p vss sky130_fd_pr__res_high_po_0p35 l=8
xgate_bottom_p var_p vss vss sky130_fd_pr__res_high_po_0p35 l=53
xgate_top_n vdd_en var_n vss sky130_fd_pr__res_high_po_0p35 l=8
xgate_bottom_n var_n vss vss sky130_fd_pr__res_high_po_0p35 l=53

* fixed trim, 0.4 pF per side
xtrim_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xtrim_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* switched bank
* 0.25 pF per side for a 0.21 pF step; the switch's 7 ohm keeps the bank q near 80
xbank_p plate_p tank_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xbank_n plate_n tank_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xswitch plate_p band plate_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* band inverter, on the enabled rail so that it draws nothing with en low
xinv_up band_b band vdd_en vdd_en sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_down band_b band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* plate bias
* equal 76 k halves put the off plates at vdd/2 and settle them in about 15 ns
xplate_top_p band_b plate_p vss sky130_fd_pr__res_high_po_0p35 l=75
xplate_bottom_p plate_p vss vss sky130_fd_pr__res_high_po_0p35 l=75
xplate_top_n band_b plate_n vss sky130_fd_pr__res_high_po_0p35 l=75
xplate_bottom_n plate_n vss vss sky130_fd_pr__res_high_po_0p35 l=75

.ends tetlo_tune
