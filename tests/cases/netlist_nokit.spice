* device of a kit that is not on this machine
.subckt case_nokit a b vss
xm1 a b vss vss nokit__nfet w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends case_nokit
