* mosfet whose perimeters were left out
.subckt case_noarea a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58
.ends case_noarea
