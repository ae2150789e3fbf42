ccnf_suppression, attempt 1: the first cut
==========================================

Circuit
-------

The first cut, on the schematic with estimated wire loads. Each half has M1 300/0.15 um,
M3 200/0.5 um with its source on ``t``, Rr 337 ohm, Rt 12.5 ohm, Cf 0.81 pF, C2 1.17 pF
and Cx 0.66 pF, with 20 kohm gate loads on the RF gates. The held reference holds each RF
gate ``g`` at its measured bias through a bench-only 300 nH choke in series with 400 ohm.
The ccnf bench steps +-50 uA into ``s`` (and ``t``) of both halves in 60 ns steps.

Run
---

The ccnf bench in ``signoff run signoff/tetlo.toml`` on a clean clone of commit 0302b26.
The figure of the row was then the smaller of the two sites.

Figures
-------

=======  ======  ============  ============  ==========  ===========
Corner   Site    Held (Hz/uA)  CCNF (Hz/uA)  Resolution  Suppression
=======  ======  ============  ============  ==========  ===========
tt       ``s``   -11954        -17878        212         -3.5 dB
tt       ``t``   678           281           63          +7.6 dB
ss_cold  ``s``                                           -0.5 dB
ss_cold  ``t``                                           +15.2 dB
ff_hot   ``s``                                           +1.6 dB
ff_hot   ``t``   -57                         15.6        no figure
=======  ======  ============  ============  ==========  ===========

The row reads -3.5 dB at tt, -0.5 dB at ss_cold and +1.6 dB at ff_hot at ``s``. At ``t``
at ff_hot the held shift lay under eight times its resolution, so that site gave no figure.

What the records do not keep
----------------------------

That run's records keep only the figures above. The shifts at ss_cold and ff_hot, the
resolution at ss_cold and the probe levels were not kept.
