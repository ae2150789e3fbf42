ccnf_suppression_mismatch, run 1: the first cut
===============================================

Circuit
-------

The first cut, on the schematic with estimated wire loads: M1 300/0.15 um, M3 200/0.5 um
with its source on ``t``, Rr 337 ohm, Rt 12.5 ohm, Cf 0.81 pF, C2 1.17 pF, Cx 0.66 pF and
20 kohm gate loads on the RF gates. The held reference holds each RF gate ``g`` at its
measured bias through a bench-only 300 nH choke in series with 400 ohm. The ccnf bench
steps +-50 uA into ``s`` of both halves in 60 ns steps.

Run
---

The ccnf bench over the ten fixed-seed mismatch samples at tt in ``signoff run
signoff/tetlo.toml`` on a clean clone of commit 0302b26, the run of record 1 of
``ccnf_suppression``.

Figures
-------

The row read -3.3 to -3.8 dB over the ten samples, every sample unmet. The nominal core
read -3.5 dB at tt in the same run.

What the records do not keep
----------------------------

That run's records keep only the range above. The figure of each sample and its shifts
were not kept.
