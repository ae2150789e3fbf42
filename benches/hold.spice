* bench-only hold of a level node, open while the global parameter held is 0 and closed
* through hold_r while it is 1; every resistor is noiseless so that the held reference carries
* no bench noise
* The benches hold each half's level node gl, where M3's drain and the gate load meet; the
* loop passes through it, and its MOS capacitor already shorts the carrier there, so the hold
* never reaches the RF gate.
* Every bench closes it through 1 mohm. Held at the rf gate that stiffly, the first core ran
* away in its transients; held at gl behind rd and the mos capacitor it settles.

.subckt tetlo_hold gate level
* switch: hold_r closed, 1 tohm open
rswitch level choke {held > 0.5 ? hold_r : 1e12} noisy=0
* 1 uH is 0.06 ohm at 10 kHz and 6 ohm at 1 MHz, against the 8.1 kohm gate load
lchoke choke gate 1u
* across the choke, so that it adds no resistance at low frequency; 1 kohm damps the choke's
* ring with the level node's capacitance
rdamp choke gate 1k noisy=0
.ends tetlo_hold
