.subckt tetlo_buffer vdd vss in_p in_n lo_p lo_n vbn vbg

* coupling divider
* The divider shunt sits across the two gates instead of to vss. It acts on the
* differential signal alone, so vbg charges only the gate and series capacitance
* after en. Its two halves are mirrored so that both gates see the same plates.
xcsp in_p gp sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ 71 fF, about 61 fF seen by the tank
xcsn in_n gn sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ as xcsp
xcdp gp gn sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ 91 fF, divides the tank swing by about 7
xcdn gn gp sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ as xcdp
xrbp vbg gp vss sky130_fd_pr__res_high_po w=0.69 l=10 $ 5.2 kohm, far above the 150 ohm divider reactance
xrbn vbg gn vss sky130_fd_pr__res_high_po w=0.69 l=10 $ as xrbp

* differential pair and tail
xm1 lo_n gp cs vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 0.12 V overdrive at 1.4 mA
xm2 lo_p gn cs vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xm1
xt cs vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ thirty times the vbn diode, 2.8 mA

* loads
xrlp vdd lo_p vss sky130_fd_pr__res_high_po w=5.73 l=4 $ 300 ohm, pole near 3 GHz with 130 fF of load
xrln vdd lo_n vss sky130_fd_pr__res_high_po w=5.73 l=4 $ as xrlp

.ends
