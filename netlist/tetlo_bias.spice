.subckt tetlo_bias vdd vss ibias en vdd_en vbn vbg

* enable inverter
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ swings 0.4 pF of switch gates in about 1 ns
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet for a mid-rail threshold

* reference branch
* The reference is never gated, so the external sink always has a path and ibias stays
* near 0.4 V or above with en low. The resistor makes it a low-voltage cascode.
xswr sr vss vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ always on, copies the output switch drop
xm1r mr pg sr vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ short and wide for a low vsg at ss_cold
xm2r pg ibias mr vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ same as xm1r
xrr pg ibias vss sky130_fd_pr__res_high_po w=1 l=2 $ 1 kohm, 0.2 V of drain headroom for xm1r

* tail bias
xswa sa en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xswr at half the current
xm1a ma pg sa vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 100 uA, half the reference
xm2a vbn ibias ma vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ same as xm1a
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one thirtieth of the buffer tail
xpdn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds vbn low only

* input gate bias
xswb sb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xswa
xm1b mb pg sb vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 100 uA, charges the buffer gates quickly
xm2b vbg ibias mb vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ same as xm1b
xdg vbg vbg gs vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ one fourteenth of a pair device, same density
xrg gs vss vss sky130_fd_pr__res_high_po w=1 l=8 $ 3 kohm, puts the pair sources near 0.3 V for the tail
xpdg vbg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds vbg low only

* switched rail
xswe vdd_en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ under 5 mV drop at 125 uA, ss_cold
xpde vdd_en en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds vdd_en low only

.ends
