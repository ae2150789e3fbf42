Attempts at missed limits
=========================

Each attempt at a row that is still missed is recorded here with the circuit it ran on, the
run that made its figures and the figures themselves. A row leaves the pending list only
when it is met.

ccnf_suppression
----------------

The row asks for the frequency shift per uA injected quasi-statically at the switching-device
sources to lie at least 6 dB below that of the same core with each feedback gate held at
its bias, at every corner and over ten fixed-seed mismatch samples at tt
(``ccnf_suppression_mismatch``). The ccnf bench steps a current of +-50 uA into the source
node ``s`` of both halves, reads the settled frequency on each step, and repeats the
staircase with each level node ``gl`` held through the bench hold. ``suppression_db`` is the
figure at ``s``. The same staircase at the tail node ``t`` is printed beside it and gates
nothing. Both rows are out of reach in the lock, are still run, and stand printed as unmet
on ``signoff/pending``.

First-order analysis
~~~~~~~~~~~~~~~~~~~~

Let g = gm1 (Rr + Rt) be the held core's source degeneration and G = g (1 + A) the
closed loop's, with A = gm3 Rg the gain of the feedback stage. A current i that enters
``s`` divides between M1's channel and the source lead. With the gate held, the lead's
voltage rises and M1's gate-source voltage falls, so the channel gives up the share
g/(1 + g) of i. With CCNF the loop senses the drop across Rr, which carries M1's current
plus i, and restores it, so the channel gives up the share G/(1 + G). The loop therefore
moves M1's current more than the held core does, and the ratio of the two shifts,
20 log(g (1 + G) / (G (1 + g))), lies between -20 log(1 + 1/g) and 0 dB (-0.8 dB at
g = 10).

Every element of the source lead carries the injected current, so moving the sensing
resistor along the lead (Rr alone, Rr with Rt, part of Rr) changes G but not the division.
Changing how the loop feeds back (its gain, a series resistor, a low-pass) changes G and
the loading of the gate node, but again not the division. Only a loop that holds M1's
gate-source voltage, which samples a voltage and not a current, keeps the channel current
against a current at ``s``. Such a loop passes M1's own gate-referred noise
20 log(1 + g) worse than the held core (about 20 dB), which defeats the purpose of the
technique, and the specification names current sampling in the source with feedback to the
gate. The row is out of reach for this topology to first order.

The measured figures scatter far more than this bound, between -18 and +10 dB. The
frequency depends on the tank amplitude and on the bias of the gate and source nodes as
well as on M1's current, and the loop moves the gate level where the held core does not.
The bench prints, for each site and mode, the shift per uA of the differential tank
amplitude and of the mean ``s``, ``g`` and Rr-drop levels, which shows this. On the
first-cut core at tt, for example, the tank amplitude moves by -706 uV/uA with CCNF
against -1539 uV/uA held, so CCNF holds the amplitude better, while the gate level moves by
+227 against +124 uV/uA and the frequency by -17.9 against -12.0 kHz/uA.

Records
~~~~~~~

Each attempt at the row and each mismatch run has its own record, with the circuit, the run,
the figures as the run kept them and what its records do not keep:

- "ccnf_suppression, attempt 1: the first cut" (-3.5, -0.5 and +1.6 dB at tt, ss_cold
  and ff_hot)
- "ccnf_suppression, attempt 2: M3's source on vss" (-13.0, -12.0 and -17.3 dB)
- "ccnf_suppression, attempt 3: a resistor between M3's drain and the gate" (-6.6, -2.6
  and -0.6 dB)
- "ccnf_suppression_mismatch, run 1: the first cut" (-3.3 to -3.8 dB)
- "ccnf_suppression_mismatch, run 2: the slow loop held through 400 ohm" (+2.1 to +3.6 dB)
- "ccnf_suppression_mismatch, run 3: the present core through the clean hold" (-12.3 to
  -16.6 dB over nine samples)

The pages lie in ``doc/attempts/``. The figures of both rows moved far more with the held
reference than with the loop. The core of commit 40129ce, held at the RF gate through
400 ohm, read +7.5 dB at tt, -3.1 dB at ss_cold and +0.3 dB at ff_hot, and +6.9 to +7.8 dB
over the samples, because that hold left the held core a loop gain near 0.6. The CCNF shift
at ``s`` stayed near -6 to -21 kHz/uA in every circuit. With no loop gain left in the held
core, the held shift is a sum of amplitude and capacitance terms that pull against each
other, and it lies near zero.

Upper bound
~~~~~~~~~~~

Where the held shift lies under eight times its resolution it has no figure of its own. If
the CCNF shift lies above eight times the resolution (the larger of the two runs'), the
suppression is certainly below ``20 log(8 x resolution / |CCNF shift|)``, and the bench prints
that bound as ``suppression_db`` with ``upper_bound_s = 1``. A case that neither rule
decides fails the run.

Present figures
~~~~~~~~~~~~~~~

The CI run on a clean clone of commit 65cdd8b (``.ci/run``) gave a figure at every corner
and sample, none of them a bound, since every segment of the staircase is now read over the
same settled window (doc/failures.rst):

==========  ============  ============  ==========  ===========
Corner      Held (Hz/uA)  CCNF (Hz/uA)  Resolution  Suppression
==========  ============  ============  ==========  ===========
tt          2389          -13094        42          -14.8 dB
ss_cold     -3519         -23505        148         -16.5 dB
ff_hot      2595          -7682         6.2         -9.4 dB
==========  ============  ============  ==========  ===========

Over the ten mismatch samples at tt the held shift is 1749 to 3127 Hz/uA, the CCNF shift
-12794 to -13484 Hz/uA and the resolution 40 to 44 Hz/uA, and the row reads -12.3 to
-17.7 dB (sample 2 the lowest). Both rows stay unmet and out of reach.

ccnf_noise
----------

The project's row holds the low-frequency current noise that reaches the tank at 10 kHz
at least 6 dB lower with CCNF than with each gate held through the bench choke. The loop
holds the drop on Rr at M3's gate-source voltage, so M3's input-referred noise moves M1's
current by about vn3/Rr, as strongly as M1's own noise vn1 does in the held core. CCNF helps
only as far as vn3 lies below vn1, and flicker noise power falls with gate area.

The attempts below enlarge M3 on the core of commit 00416a0 (figures from the noise bench at
ff_hot, the worst corner, and the loop bench at tt, on scratch copies).

==============================  ==========  ============  ============
M3 (W/L, um)                    Area (um2)  ccnf_noise    phase margin
==============================  ==========  ============  ============
200/0.5 (present)               100         -1.8 dB       74 deg
800/0.5                         400         +2.3 dB       59 deg
1200/0.6                        720         +4.0 dB       46 deg
280/2.6                         728         +5.5 dB       15 to 20 deg
540/1.35                        729         not run       29 deg
==============================  ==========  ============  ============

A res_generic_po of 250 ohm to 30 kohm between ``s`` and the gate of a long M3
(400/2.8 to 400/3 um) kept at best about 40 deg of margin. An ideal 3 pF on ``s`` in a
scratch copy cost only 5 deg, so the lost margin is not the gate capacitance on ``s``. It
grows with M3's length, as the channel's own delay in weak inversion does, and halving the
loop bandwidth with two to three times the gate load gained only 3 to 4 deg. Reaching 6 dB
at ff_hot would take about 1700 um2 of M3 with at least 45 deg of margin, and no such
design was found. The row stays pending with its best figure, +5.5 dB at ff_hot with a
loop that is not stable enough to use, and -1.8 dB at ff_hot on the present core.

The core of commit 40129ce (M1 160 um, Cx 0.73 pF, M3 200/0.5 um) read 2.0, 3.0 and 1.0 dB
at tt, ss_cold and ff_hot in the whole sign-off run on that commit. The rise over the first
cut is what the narrower M1's larger flicker noise would give, which no separate run
checked. Every figure above was taken with the old hold at the RF gate, which left the held
core a loop gain near 0.6, so they read low by the suppression of that residual loop.

Attempt 4: the slow loop
~~~~~~~~~~~~~~~~~~~~~~~~

M3's drain and the gate load moved to a level node ``gl`` of their own, with a 50/20 um MOS
capacitor as the loop's dominant pole and Rd of about 0.6 kohm to the RF gate, so that a
long M3 (300/2 um, 25 times M1's gate area) no longer sits inside a loop that crosses over
near the carrier's sidebands. The amplitude was re-balanced with Cf 1.17 pF, C2 5/5 um and
Rr 305 ohm. With the clean hold on ``gl`` the row reads 9.96, 8.80 and 10.06 dB at tt,
ss_cold and ff_hot, with phase margins of 75.5, 83.7 and 72.2 deg, in the CI run on a clean
clone of commit f71bdb2. The row is met and has left ``signoff/pending``.

varactor_bias_share
-------------------

The project's row holds the varactor-gate bias's share of the 10 kHz sensitivity estimate at
least 6 dB below the share of the core's own sources (M1, M3, the gate load, Rd, Rr, Rt),
with the loop free, at both bands and vtune 0.9 V. The bias resistor's thermal noise moves
each varactor as vtune does, so with R the bias's Thevenin resistance at the gate and K the
tuning gain, L(df) = K^2 2kTR / (2 df^2) for the two halves together. Nothing but R can lower
it at a given tuning gain. The resistor also loads the tank through the coupling capacitor,
with up to 0.75 of the tank swing across it, so a lower R costs tank Q, amplitude and 1 MHz
phase noise, and a divider at the same tap draws about 0.2 vdd/R per side.

With the slow loop the core's share fell by about 12 dB and the first bias, 3.9 kohm, gave
three quarters of the 10 kHz sum. The attempts below lower R at the same tap. Attempts 2 and
3 ran on scratch copies of the schematic (``signoff sim ... --schematic``) with the hold
through 400 ohm, which the CCNF figures do not use. Attempt 1 is given on both views.

=======  ==========================  ===============  ==========  =======  =======
Attempt  Gate bias (res_high_po)     Row, band 0 / 1  1 MHz (tt)  Swing    Supply
=======  ==========================  ===============  ==========  =======  =======
1        3.9 kohm, 0.35 x 5/12.5     -5.7 / -4.9 dB   -114.36     0.615 V  7.07 mA
1, ext.  same, extracted             -4.5 / -3.5 dB   -115.24     0.591 V  7.06 mA
2        1.95 kohm, 0.35 x 2.5/6.25  -1.2 / -0.1 dB   -114.08     0.609 V  7.22 mA
3        0.98 kohm, 0.35 x 1.25/3.1  +4.8 / +6.4 dB   -113.70     0.591 V  7.45 mA
4, ext.  0.43 kohm, 1.41 x 2.5/6.3   +9.7 / +11.4 dB  -113.65     0.523 V  8.22 mA
=======  ==========================  ===============  ==========  =======  =======

Figures at tt: the row from the closein bench, the 1 MHz Leeson estimate in dBc/Hz from the
noise bench, the smallest swing and the largest supply current from the osc bench. The
negative-resistance ratio fell from 3.32 to 2.87 at tt between attempts 1 and 4 on the
extracted core. Attempt 4 is the present design. It meets the row at tt and ss_cold and
misses it at ff_hot, where the varactor's C-V step lies nearer vtune 0.9 V and the bias
shifts the frequency by 66 kHz/uA against about 2.8 kHz/uA at ss_cold (band 0). Meeting it
there would take R near 70 ohm, about 5 mA a side in the divider and a large part of the
tank's loss, so the row stays pending with its best figure, -2.1 dB at ff_hot band 0. A
bias with little resistance at low frequency and much at the carrier would need an
inductor, which the kit does not model on chip.
