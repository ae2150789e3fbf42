ccnf_suppression, attempt 2: M3's source on vss
===============================================

Circuit
-------

The core of commit 38bcfb5 on the schematic, with the capacitances that Magic extracted
from the drawn core of that time as wire loads: M1 300/0.15 um, M3 200/0.5 um, Rt
12.5 ohm, Cf 1.37 pF, C2 0.72 pF, Cx 0.66 pF and 8.1 kohm gate loads, with 416 um
varactors behind 1.33 pF, a 0.38 pF bank and no trim. The attempt changes what the loop
senses. M3's source moves from ``t`` to vss, so that the loop holds M1's current across the
whole source lead (Rr and Rt), and Rr is cut from 271 to 258 ohm (l = 53.4 um) to keep the
sensed drop. The held reference holds each RF gate ``g`` through a bench-only 300 nH choke
in series with 400 ohm.

Run
---

``signoff sim signoff/tetlo.toml ccnf --corner tt,ss_cold,ff_hot --samples 0`` (source
site only) and ``signoff sim signoff/tetlo.toml noise loop negres --corner
tt,ss_cold,ff_hot`` on a scratch copy of commit 38bcfb5 with the change above. The
unchanged core, run the same way, is the reference.

Figures
-------

=========  =======  ============  ============  ===========  ==========
Circuit    Corner   Held (Hz/uA)  CCNF (Hz/uA)  Suppression  ccnf_noise
=========  =======  ============  ============  ===========  ==========
reference  tt       1670          -13378        -18.1 dB     -0.8 dB
reference  ss_cold  -7111         -20728        -9.3 dB      +0.4 dB
reference  ff_hot   -2210         -13129        -15.5 dB     -1.8 dB
attempt 2  tt       3201          -14331        -13.0 dB     -0.6 dB
attempt 2  ss_cold  -5434         -21676        -12.0 dB     +0.4 dB
attempt 2  ff_hot   -2090         -15247        -17.3 dB     -1.6 dB
=========  =======  ============  ============  ===========  ==========

Every resolution lay between 57 and 540 Hz/uA, under an eighth of its held shift. The loop
bench could not read this loop: it injects at ``t`` and reads the drop on Rr, which this
loop no longer holds, and it reported a loop gain below 1.

What the records do not keep
----------------------------

The scratch copy was not committed, and its records keep only the figures above. The
resolution of each figure, the probe levels and the negative-resistance figures were not
kept.
