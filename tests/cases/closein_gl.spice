* flat core with the gate load and M3's drain on gl, joined to g through rd
.subckt tetlo_core vdd vss tank_p tank_n vtune band vdd_en
X1 tank_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=32.2 pd=165.28 ps=206.44
X2 tank_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=32.2 pd=165.28 ps=206.44
X3 gl_p s_p t_p vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=40 ad=58 as=69.6 pd=411.6 ps=493.92
X4 t_n s_n gl_n vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=40 ad=69.6 as=58 pd=493.92 ps=411.6
X5 vss gl_p vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
X6 vss gl_n vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
X7 gl_p g_p sky130_fd_pr__res_generic_po w=1 l=80
X8 g_n gl_n sky130_fd_pr__res_generic_po w=1 l=80
X9 s_p t_p sky130_fd_pr__res_generic_po w=10 l=56
X10 s_n t_n sky130_fd_pr__res_generic_po w=10 l=56
X11 t_p vss sky130_fd_pr__res_generic_po w=20 l=5.2
X12 t_n vss sky130_fd_pr__res_generic_po w=20 l=5.2
X13 vdd_en gl_p vss sky130_fd_pr__res_high_po_1p41 l=34
X14 vdd_en gl_n vss sky130_fd_pr__res_high_po_1p41 l=34
X15 var_p vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
X16 var_n vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
X17 plate_p vss vss sky130_fd_pr__res_high_po_0p35 l=75
X18 plate_n vss vss sky130_fd_pr__res_high_po_0p35 l=75
.ends tetlo_core
