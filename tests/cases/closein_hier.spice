* small core in the schematic's hierarchy, M3 written source first
.subckt tetlo_ccnf_half vss d d_opp g s t
xm1 d g s vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xm3 t s g vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xrr s t sky130_fd_pr__res_generic_po w=10 l=56
xrt t vss sky130_fd_pr__res_generic_po w=20 l=5.2
xcx d_opp g sky130_fd_pr__cap_mim_m3_1 w=19 l=19
.ends tetlo_ccnf_half

.subckt tetlo_tune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n
xvar_p vtune var_p vtune vss sky130_fd_pr__nfet_01v8 w=416 l=0.5 nf=104 ad=60.32 as=61.48 pd=446.16 ps=454.74
xvar_n vtune var_n vtune vss sky130_fd_pr__nfet_01v8 w=416 l=0.5 nf=104 ad=60.32 as=61.48 pd=446.16 ps=454.74
xgate_top_p vdd_en var_p vss sky130_fd_pr__res_high_po_0p35 l=5
xgate_bottom_p var_p vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
xgate_top_n vdd_en var_n vss sky130_fd_pr__res_high_po_0p35 l=5
xgate_bottom_n var_n vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
xswitch plate_p band plate_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xinv_up band_b band vdd_en vdd_en sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplate_top_p band_b plate_p vss sky130_fd_pr__res_high_po_0p35 l=75
xplate_bottom_p plate_p vss vss sky130_fd_pr__res_high_po_0p35 l=75
xplate_top_n band_b plate_n vss sky130_fd_pr__res_high_po_0p35 l=75
xplate_bottom_n plate_n vss vss sky130_fd_pr__res_high_po_0p35 l=75
.ends tetlo_tune

.subckt tetlo_core vdd vss tank_p tank_n vtune band vdd_en
xhalf_p vss tank_p tank_n g_p s_p t_p tetlo_ccnf_half
xhalf_n vss tank_n tank_p g_n s_n t_n tetlo_ccnf_half
xrg_p vdd_en g_p vss sky130_fd_pr__res_high_po_1p41 l=34
xrg_n vdd_en g_n vss sky130_fd_pr__res_high_po_1p41 l=34
xtune vdd vss tank_p tank_n vtune band vdd_en var_p var_n plate_p plate_n tetlo_tune
.ends tetlo_core
