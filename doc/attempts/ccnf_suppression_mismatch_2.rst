ccnf_suppression_mismatch, run 2: the slow loop held through 400 ohm
====================================================================

Circuit
-------

The slow-loop core at its first sizes, as drawn in commit 583b0b2 and judged on its
extraction: M1 160/0.15 um, M3 400/2 um driving its own level node ``gl`` with a 50/20 um
MOS capacitor and Rd 3.9 kohm to the RF gate, Rr 271 ohm, Rt 12.5 ohm, Cf 1.37 pF, C2
0.72 pF, Cx 0.73 pF and 8.1 kohm gate loads, with the first varactor-gate bias (3.9 kohm).
The held reference holds each level node ``gl`` at its measured level through the bench
choke in series with 400 ohm, which left about 3.5% of the free loop gain in the held core
at tt.

Run
---

``signoff sim signoff/tetlo.toml ccnf --corner tt`` with its ten fixed-seed mismatch
samples, on the extracted core of a working tree with those sizes and the hold moved to
``gl``, before commit 7591bd2. That tree was not committed as it stood.

Figures
-------

The row read +2.1 to +3.6 dB over the ten samples, every sample unmet. The nominal core
read +3.0 dB at tt in runs of the same tree, +8.3 dB through 100 ohm and +10.3 dB through
1 mohm.

What the records do not keep
----------------------------

The run's folder was lost with the machine that made it. Its range and the nominal figures
above come from the notes of that work, and the figure of each sample, its shifts and the
resolutions were not kept.
