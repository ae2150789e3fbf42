Attempts at missed limits
=========================

Each attempt at a binding row that is still missed is recorded here with the circuit it
ran on, the run and the figures. A row leaves the pending list only when it is met.

ccnf_suppression
----------------

The row asks for the frequency shift per uA injected at the switching-device sources to lie
at least 6 dB below that of the same core with each feedback gate held. The ccnf bench
injects at two places in both halves: the source node ``s`` of M1, and the tail node ``t``
at the outer end of the sampling resistor. It prints both, and ``suppression_db`` is the
smaller of the two.

Attempt 1
   Circuit: the first cut (M1 300 um, M3 200/0.5 um, Rr 337 ohm, Rt 12.5 ohm, Cf 0.81 pF,
   C2 1.17 pF, Cx 0.66 pF, 20 kohm gate loads). Run: the ccnf bench in
   ``signoff run signoff/tetlo.toml`` on a clean clone of commit 0302b26, 60 ns steps of
   +-50 uA. At tt:

   ============  ===============  ===============  =================  ===========
   site          held (Hz/uA)     ccnf (Hz/uA)     resolution (Hz/uA) suppression
   ============  ===============  ===============  =================  ===========
   t             678              281              63                 +7.6 dB
   s             -11954           -17878           212                -3.5 dB
   ============  ===============  ===============  =================  ===========

   At ss_cold the suppression is +15.2 dB at ``t`` and -0.5 dB at ``s``. At ff_hot it is
   +1.6 dB at ``s``, and no figure is printed at ``t``, where the held shift (-57 Hz/uA) is
   under 8 times the resolution (15.6 Hz/uA). Over the ten mismatch samples at tt the row
   reads -3.3 to -3.8 dB.

   At ``t`` the row is met where it can be judged. At ``s`` the loop makes the shift larger. The loop holds the
   current in Rr, and at ``s`` that current is the channel current plus the injected one,
   so the channel gives up the whole injected current (held, it gives up about 0.9 of it
   through the source degeneration). No sizing of a loop that samples the source current
   can hold M1's own current against a current injected at M1's source, so attempts 2 and
   3 have to change what the loop senses, within the parts that the specification names.
