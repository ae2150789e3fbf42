* small extracted netlist in the form magic writes
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=2 ps=1.2k w=10 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0 ps=0 w=10 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8
+ w=10 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=10 l=0.5
X4 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=5 l=0.15
X5 d s sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 d vss 12.5f
.ends cell
