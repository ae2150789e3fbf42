* small flat core in the form of the merged extraction: M1 in two fingers with drain and
* source in either order, M3 drained into g_p on one half and written source first on the
* other, rr as two pieces with a capacitance on the net between them
.subckt tetlo_core vdd vss tank_p tank_n vtune band vdd_en
X10 tank_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.6 ps=103.2
X11 s_p g_p tank_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=16.1 as=13.2 pd=103.2 ps=82.6
X12 tank_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=26.4 as=32.2 pd=165.28 ps=206.44
X20 g_p s_p t_p vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=34.8 pd=205.8 ps=246.96
X21 t_n s_n g_n vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=34.8 as=29 pd=246.96 ps=205.8
X30 net_1 s_p sky130_fd_pr__res_generic_po w=10 l=28
X31 net_1 t_p sky130_fd_pr__res_generic_po w=10 l=28
X32 s_n net_2 sky130_fd_pr__res_generic_po w=10 l=28
X33 t_n net_2 sky130_fd_pr__res_generic_po w=10 l=28
X34 t_p vss sky130_fd_pr__res_generic_po w=20 l=5.2
X35 vss t_n sky130_fd_pr__res_generic_po w=20 l=5.2
X40 vdd_en g_p vss sky130_fd_pr__res_high_po_1p41 l=34
X41 g_n vdd_en vss sky130_fd_pr__res_high_po_1p41 l=34
X50 var_p vdd_en vss sky130_fd_pr__res_high_po_0p35 l=5
X51 var_p vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
X52 var_n vdd_en vss sky130_fd_pr__res_high_po_0p35 l=5
X53 var_n vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
X54 plate_p xtune_band_b vss sky130_fd_pr__res_high_po_0p35 l=75
X55 plate_p vss vss sky130_fd_pr__res_high_po_0p35 l=75
X56 plate_n xtune_band_b vss sky130_fd_pr__res_high_po_0p35 l=75
X57 plate_n vss vss sky130_fd_pr__res_high_po_0p35 l=75
X60 vtune var_p vtune vss sky130_fd_pr__nfet_01v8 w=416 l=0.5 nf=104 ad=62.64 as=62.64 pd=463.32 ps=463.32
X61 vtune var_n vtune vss sky130_fd_pr__nfet_01v8 w=416 l=0.5 nf=104 ad=62.64 as=62.64 pd=463.32 ps=463.32
X62 plate_p band plate_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=21.25 as=19.8 pd=138.5 ps=127.92
X63 vdd_en band xtune_band_b vdd_en sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X64 xtune_band_b band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X70 tank_n g_p sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X71 tank_p g_n sky130_fd_pr__cap_mim_m3_1 l=19 w=19
C0 net_1 vss 1.2f
C1 net_2 vss 1.2f
C2 s_p vss 0.8f
.ends tetlo_core
