* tetlo_ccnf_half: one half of the ccnf colpitts core

.subckt tetlo_ccnf_half vss d d_opp g s t

* switching device
* 300 um at about 7 uA/um; wider only adds cgs to the tank faster than it adds gm
xm1 d g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* feedback device, gate on s and source on t, so its vgs is the drop on rr
* 200 um at l=0.5 keeps it in weak inversion (about 0.25 uA/um at tt) for the highest gm3 rg
xm3 g s t vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* current sampling and tail
* rr 271 ohm sets id1 = vgs3/rr near 2.1 mA at tt, for a ratio of 2.5 at ff, 85 C, 1.7 V, high r
xrr s t sky130_fd_pr__res_generic_po w=10 l=56
* rt 12.5 ohm, 20 mV of tail drop
xrt t vss sky130_fd_pr__res_generic_po w=20 l=5.2

* colpitts divider and cross drive
* cf 1.37 pF and c2 0.72 pF put about 0.42 of the drain swing on s. This is near the
* flat top of the negative conductance, and the tank amplitude per mA of id1 falls with
* it, which keeps m1's drain-gate peak under 1.98 V at the cold 1.9 V corners.
xcf d s sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 s vss sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
* cx 0.66 pF drives the gate from the opposite tank node, which makes the common mode lossy
* and gives most of the negative conductance; larger cx swings the gate so far that
* the drain-gate oxide passes 1.98 V at the drain peak
xcx d_opp g sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends tetlo_ccnf_half
