ccnf_suppression_mismatch, run 3: the present core through the clean hold
=========================================================================

Circuit
-------

The present core, judged on its extraction: M1 160/0.15 um, M3 300/2 um driving its own
level node ``gl`` with a 50/20 um MOS capacitor and Rd of about 0.6 kohm to the RF gate,
Rr 305 ohm, Rt 12.5 ohm, Cf 1.17 pF, C2 5/5 um, Cx 0.73 pF and 8.1 kohm gate loads, with
the 0.43 kohm varactor-gate bias. The held reference holds each level node ``gl`` at its
measured level through 1 uH with 1 kohm across it, closed through 1 mohm, which leaves at
most 0.10% of the free loop gain in the held core (row ccnf_hold).

Run
---

The ccnf bench over the ten fixed-seed mismatch samples at tt in ``.ci/run`` on a clean
clone of commit f71bdb2, with the ccnf deck at a 5 ps step.

Figures
-------

The row read -12.3 to -16.6 dB over nine samples, every one unmet. In sample 2 the held
shift (1749 Hz/uA) lay under eight times its resolution (225 Hz/uA), so the bench gave no
figure and signoff reported one run without a value. The nominal core read -14.8 dB at tt,
-9.4 dB at ff_hot and no figure at ss_cold, where the held shift (-3519 Hz/uA) lay under
eight times its resolution (629 Hz/uA) while the CCNF shift was -17.2 kHz/uA.

What the records do not keep
----------------------------

The CI run's folder is not kept. The range, the figures of sample 2 and the nominal
figures above are those that the pending list and the attempts page took from that run's
output. The figure of each other sample and its shifts were not kept.
