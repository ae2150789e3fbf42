* tetlo_ccnf_half: one half of the ccnf colpitts core

.subckt tetlo_ccnf_half vss d d_opp g gl s t

* switching device
* 160 um at about 13 uA/um. Every finger adds cgs, cgd, drain junction and source strap
* capacitance to the tank, while the ratio does not fall from 300 down to 160 um.
xm1 d g s vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* feedback device, gate on s and source on t, so its vgs is the drop on rr
xm3 gl s t vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* slow loop node
xcl vss gl vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ mos capacitor on gl
xrd gl g vss sky130_fd_pr__res_high_po_1p41 l=17 $ rd to the rf gate

* current sampling and tail
* rr 271 ohm sets id1 = vgs3/rr near 2.1 mA at tt. A lower rr raises the ratio, but it takes
* m1's drain-gate peak toward 1.98 V at the cold 1.9 V crossings, and 215 ohm added about
* 10 dB of phase noise at 1 MHz with the loop closed.
xrr s t sky130_fd_pr__res_generic_po w=10 l=56
* rt 12.5 ohm, under 30 mV of tail drop
xrt t vss sky130_fd_pr__res_generic_po w=20 l=5.2

* colpitts divider and cross drive
* cf 1.37 pF and c2 0.72 pF put about 0.4 of the drain swing on s, near the flat top of the
* negative conductance. A smaller c2 takes capacitance off the tank and lowers the drain-gate
* peak, but it costs ratio and phase noise at 1 MHz.
xcf d s sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 s vss sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
* cx 0.73 pF drives the gate from the opposite tank node, which makes the common mode lossy
* and gives most of the negative conductance. It holds the ratio above 2.2 at ff, 85 C, 1.7 V,
* high r. A larger cx swings the gate so far that the drain-gate oxide passes 1.98 V at the
* drain peak at the cold 1.9 V crossings.
xcx d_opp g sky130_fd_pr__cap_mim_m3_1 w=19 l=19

.ends tetlo_ccnf_half
