* tetlo_ccnf_half: one half of the ccnf colpitts core

.subckt tetlo_ccnf_half vss d d_opp g gl s t

* switching device
* 160 um at about 13 uA/um. Every finger adds cgs, cgd, drain junction and source strap
* capacitance to the tank, while the ratio does not fall from 300 down to 160 um.
xm1 d g s vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* feedback device, gate on s and source on t, so its vgs is the drop on rr
* 300/2 um, 25 times m1's gate area, so its flicker noise sits well under m1's. Its gate
* capacitance (about 4 pF in saturation) is most of the colpitts c2 now. The first sizes
* (m3 400/2 um, rd 3.9 kohm, cf 1.37 pF, c2 0.72 pF) left the band top short at ss_cold and
* took m1's drain-gate peak to 2.14 V at ff_hot.
xm3 gl s t vss sky130_fd_pr__nfet_01v8 w=300 l=2 nf=16 ad=43.5 as=48.94 pd=304.64 ps=342.72

* slow loop node gl: m3's drain and the gate load meet here, away from the rf gate
* 50/20 um of gate (about 9 pF) to vss sets the loop's dominant pole. Pins drain, gate,
* source, body: the gate is on gl. The other way round it is only a drain junction.
xcl vss gl vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* rd about 0.6 kohm to the rf gate: with cl it keeps m3's rf current off the gate, and its
* thermal noise is a sixth of what the first 3.9 kohm gave
xrd gl g vss sky130_fd_pr__res_high_po_1p41 l=2.7

* current sampling and tail
* rr 305 ohm sets id1 = vgs3/rr near 2 mA at tt with the wider m3, whose vgs is lower. A lower
* rr raises the current and the ratio, but it takes m1's drain-gate peak toward 1.98 V at the
* cold 1.9 V crossings, and 215 ohm added about 10 dB of phase noise at 1 MHz.
xrr s t sky130_fd_pr__res_generic_po w=10 l=63
* rt 12.5 ohm, under 30 mV of tail drop
xrt t vss sky130_fd_pr__res_generic_po w=20 l=5.2

* colpitts divider and cross drive
* cf 1.17 pF against c2 plus m3's gate puts about a quarter of the drain swing on s.
* c2 is left small (5/5 um) because m3's gate already does its work. A larger cf adds tank
* capacitance and lowers the band top; a smaller one costs negative conductance at ss_cold.
xcf d s sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2 s vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* cx 0.73 pF drives the gate from the opposite tank node, which makes the common mode lossy
* and gives most of the negative conductance. It holds the ratio above 2.2 at ff, 85 C, 1.7 V,
* high r. A larger cx swings the gate so far that the drain-gate oxide passes 1.98 V at the
* drain peak at the cold 1.9 V crossings.
xcx d_opp g sky130_fd_pr__cap_mim_m3_1 w=19 l=19

.ends tetlo_ccnf_half
