* clean block: kit devices with junction areas and one own subcircuit
.subckt case_leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 a b sky130_fd_pr__res_generic_po w=1 l=2
.ends case_leaf
.subckt case_top a b vss
xleaf1 a b vss case_leaf
xleaf2 b a vss case_leaf
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends case_top
