* bench-only hold of a gate at the level node, open while the global parameter held is 0 and
* closed through hold_r while it is 1; every resistor is noiseless so that the held reference
* carries no bench noise
* The runs at the operating point close it through 1 mohm. An oscillating core whose gates are
* held that stiffly has no amplitude control and runs away, so the transients close it through
* 400 ohm and the loop bench prints the loop gain that this leaves.

.subckt tetlo_hold gate level
* switch: hold_r closed, 1 tohm open
rswitch level choke {held > 0.5 ? hold_r : 1e12} noisy=0
* 1.5 uH with the small choke is 0.11 ohm at 10 kHz against the 8.1 kohm gate load; at the
* small choke's ring near 240 MHz it is 2.3 kohm, so rdamp alone sits in series there
lchoke choke damp 1.5u
* across the large choke, so that it adds no resistance at low frequency; 500 ohm is about
* sqrt(300n/1.5p) and damps the small choke's ring with the gate node
rdamp choke damp 500 noisy=0
* next to the gate: 4.1 to 5.1 kohm from 2.2 to 2.7 GHz, about 100 times the gate node's own
lgate damp gate 300n
.ends tetlo_hold
