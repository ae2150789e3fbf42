* tetlo_tune: varactors and the switched bank for both tank nodes

.subckt tetlo_tune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n

* varactors, source and drain on vtune
xvar_p vtune var_p vtune vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88 $ 0.4 pF large-signal swing behind the coupling cap
xvar_n vtune var_n vtune vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88 $ as xvar_p

* coupling capacitors
* bottom plate (c1) on the tank, so that its substrate capacitance adds to the fixed part
* A large coupling cap on a small varactor gives the least capacitance at the band top for
* a given swing, once the gate routing's own capacitance is counted.
xcouple_p var_p tank_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, the largest single mim
xcouple_n var_n tank_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xcouple_p

* varactor gate bias
* The tap sits below the c-v centre to keep the gate within 1.98 V of vss at vtune 1.6 V,
* where the depleted varactor leaves about 0.8 of the tank swing on the gate.
xgate_top_p vdd_en var_p vss sky130_fd_pr__res_high_po_0p35 l=10 $ 0.7 tap of vdd_en
xgate_bottom_p var_p vss vss sky130_fd_pr__res_high_po_0p35 l=25 $ 7.7 k at the gate, settles in about 20 ns
xgate_top_n vdd_en var_n vss sky130_fd_pr__res_high_po_0p35 l=10 $ as xgate_top_p
xgate_bottom_n var_n vss vss sky130_fd_pr__res_high_po_0p35 l=25 $ as xgate_bottom_p

* switched bank
xbank_p plate_p tank_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.40 pF, a 0.31 pF step once the plates are wired
xbank_n plate_n tank_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as xbank_p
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
