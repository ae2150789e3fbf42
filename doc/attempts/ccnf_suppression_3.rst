ccnf_suppression, attempt 3: a resistor between M3's drain and the gate
=======================================================================

Circuit
-------

The core of commit 38bcfb5 on the schematic, as in attempt 2 but with M3's source on ``t``
and Rr 271 ohm: M1 300/0.15 um, M3 200/0.5 um, Rt 12.5 ohm, Cf 1.37 pF, C2 0.72 pF,
Cx 0.66 pF and 8.1 kohm gate loads, with 416 um varactors behind 1.33 pF, a 0.38 pF bank
and no trim. The attempt changes how the loop feeds back. A 5 kohm res_high_po is placed
between M3's drain and the gate node, so that M3's drain capacitance and its
bias-dependent junction leave the gate, which carries the cross drive at the carrier. The
held reference holds each RF gate ``g`` through a bench-only 300 nH choke in series with
400 ohm.

Run
---

``signoff sim signoff/tetlo.toml ccnf --corner tt,ss_cold,ff_hot --samples 0`` (source
site only) and ``signoff sim signoff/tetlo.toml noise loop negres --corner
tt,ss_cold,ff_hot`` on a scratch copy of commit 38bcfb5 with the change above. The
unchanged core, run the same way, is the reference.

Figures
-------

=========  =======  ============  ============  ===========  ==========  ============
Circuit    Corner   Held (Hz/uA)  CCNF (Hz/uA)  Suppression  ccnf_noise  Phase margin
=========  =======  ============  ============  ===========  ==========  ============
reference  tt       1670          -13378        -18.1 dB     -0.8 dB     76 deg
reference  ss_cold  -7111         -20728        -9.3 dB      +0.4 dB     83 deg
reference  ff_hot   -2210         -13129        -15.5 dB     -1.8 dB     71 deg
attempt 3  tt       -6374         -13578        -6.6 dB      -0.7 dB     58 deg
attempt 3  ss_cold  -15622        -21161        -2.6 dB      +0.4 dB     71 deg
attempt 3  ff_hot   -12263        -13120        -0.6 dB      -1.6 dB     51 deg
=========  =======  ============  ============  ===========  ==========  ============

Every resolution lay between 57 and 540 Hz/uA, under an eighth of its held shift. The
CCNF shift stays near -13 to -21 kHz/uA, as in attempt 2, while the held shift moves
with the circuit and the corner.

What the records do not keep
----------------------------

The scratch copy was not committed, and its records keep only the figures above. The
resolution of each figure, the probe levels and the negative-resistance figures were not
kept.
