* tetlo_tune: varactors and the switched bank for both tank nodes

.subckt tetlo_tune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n

* varactors, source and drain on vtune
xvar_p vtune var_p vtune vss sky130_fd_pr__nfet_01v8 w=416 l=0.5 nf=104 ad=60.32 as=61.48 pd=446.16 ps=454.74 $ 0.41 pF large-signal swing behind the coupling cap
xvar_n vtune var_n vtune vss sky130_fd_pr__nfet_01v8 w=416 l=0.5 nf=104 ad=60.32 as=61.48 pd=446.16 ps=454.74 $ as xvar_p

* coupling capacitors
* bottom plate (c1) on the tank, so that its substrate capacitance adds to the fixed part
xcouple_p var_p tank_p sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ 1.33 pF, about the inverted varactor
xcouple_n var_n tank_n sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xcouple_p

* varactor gate bias
* The tap sits below the c-v centre to keep the gate within 1.98 V of vss at vtune 1.6 V,
* where the depleted varactor leaves about 0.75 of the tank swing on the gate.
* About 0.43 kohm at the gate. Its thermal noise moves the varactor as vtune does, and with
* the loop closed the first 3.9 kohm gave most of the 10 kHz phase noise. Lower still costs
* supply current (about 0.85 mA a side now) and tank q.
xgate_top_p vdd_en var_p vss sky130_fd_pr__res_high_po_1p41 l=2.5 $ 0.7 tap of vdd_en
xgate_bottom_p var_p vss vss sky130_fd_pr__res_high_po_1p41 l=6.3
xgate_top_n vdd_en var_n vss sky130_fd_pr__res_high_po_1p41 l=2.5
xgate_bottom_n var_n vss vss sky130_fd_pr__res_high_po_1p41 l=6.3

* switched bank
xbank_p plate_p tank_p sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 0.38 pF for a 0.32 pF step
xbank_n plate_n tank_n sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ as xbank_p
xswitch plate_p band plate_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ bank q near 60 on, 0.06 pF residue off

* band inverter, on the enabled rail so that it draws nothing with en low
xinv_up band_b band vdd_en vdd_en sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds band_b against the plate dividers
xinv_down band_b band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* plate bias
xplate_top_p band_b plate_p vss sky130_fd_pr__res_high_po_0p35 l=75 $ equal halves put the off plates at vdd/2
xplate_bottom_p plate_p vss vss sky130_fd_pr__res_high_po_0p35 l=75 $ 38 k at the plate, settles in about 20 ns
xplate_top_n band_b plate_n vss sky130_fd_pr__res_high_po_0p35 l=75 $ as xplate_top_p
xplate_bottom_n plate_n vss vss sky130_fd_pr__res_high_po_0p35 l=75 $ as xplate_bottom_p

.ends tetlo_tune
