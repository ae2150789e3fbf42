Design failures
===============

Each entry gives what went wrong on the way to the first cut, its cause and the fix taken.
Figures name the run that showed them.

Core amplitude far above the oxide rating
-----------------------------------------

The first core (M1 400 um, Rr 111 ohm, Cx 1.5 pF) settled at 1.33 V a side at tt in an
exploration transient with ideal tuning capacitors, with 5 mA in each half and the gate
swinging from 0 to 1.77 V. The drain then reached 3.1 V against a gate at 0 V. The cause is
that a current-limited Colpitts half delivers a fundamental of about twice its DC current
into 300 ohm of tank. Rr was raised to 337 ohm, which sets Id1 near 1.5 mA and the tank
near 0.6 V a side at every corner (osc bench: 0.46 to 0.66 V).

Drain-gate voltage past 1.98 V with a large cross capacitor
----------------------------------------------------------

With Cx at 1.4 pF the gate followed the opposite tank node almost one to one, and the
drain-gate voltage of M1 reached 2.14 V at tt and 2.40 V at ff_hot in exploration
transients. Cx was cut to 0.66 pF and Rr raised to 337 ohm, which brought it to 1.93 V at
ff_hot in the same exploration. In the whole circuit the osc bench still reads 2.03 V at
ff_hot, band 0, vtune 1.6 V (``signoff sim signoff/tetlo.toml osc --corner ff_hot``), so this
stays open for the corner work.

Slow gate charge
----------------

A 30 kohm gate load with 1.8 pF on the gate node gave a 54 ns time constant, and start-up
at ss_cold used most of the budget in the exploration runs. The gate load is 20 kohm.

Varactor bias settling
----------------------

The first tuning network biased the varactor gates through 47 kohm over 287 kohm, so the
gates took 0.4 us to settle after en, which would have moved every frequency read at
150 ns by about 19 MHz. The divider was scaled down to 9 kohm over 54 kohm (7.7 kohm at the
gate, about 15 ns).

Gap between the bands
---------------------

With a 0.30 pF bank the low band's top (2.446 GHz) lay 6 MHz below the high band's bottom
(2.452 GHz) at tt (``signoff sim signoff/tetlo.toml osc --corner tt``). The bank is now
0.25 pF, and the overlap reads 20.7 MHz at tt (``signoff sim signoff/tetlo.toml tune --corner tt``).

Bands at the corners
--------------------

The tuning plan was sized at tt only. At ss_cold the high band's top reads 2.492 GHz
(limit 2.50) and at ff_hot the low band's bottom reads 2.461 GHz (limit 2.38). The fixed
trim is a MIM, which moves with the MIM corner. This stays open for the corner work.

Buffer pair in triode
---------------------

In the first buffer (pair 20 um, 440 ohm loads) the gate bias of 1.31 to 1.39 V sat above
the 0.96 to 1.14 V drain level, so the pair would enter triode on the swing. The pair was
widened to 40 um and the loads cut to 300 ohm.

Buffer gate bias settling
-------------------------

With the divider shunt capacitors to vss, vbg took 37.5 ns to settle at ss_cold, because
100 uA had to charge about 1 pF. The shunt now sits across the two gates, where only the
differential signal sees it, and vbg settles in 8.4 ns.

vbg cascode in triode
---------------------

With the pair sources at 0.38 V the vbg cascode had 0.13 V across it at ss_cold, against a
vdsat of 0.14 V. The replica resistor was lowered from 3.6 to 3 kohm.

Band inverter droop
-------------------

A 1 um pfet in the band inverter let band_b droop 22 mV under the plate divider load. It was
widened to 4 um when the plate divider was made faster.

CCNF shift at the source node
-----------------------------

With the current injected at the switching-device source node s, the loop makes the shift
worse, not better: -17.9 kHz/uA with CCNF against -12.0 kHz/uA with the gates held at tt
(the ccnf bench in ``signoff run signoff/tetlo.toml`` on commit 0302b26). The loop holds the current
in Rr, which at s is the channel current plus the injected one, so the channel gives up
the injected current. No sizing of a source-sampling loop changes this. The row stays
unmet and listed.

Bench faults
------------

- The ccnf bench first stepped the injection every 20 ns with 1 ns ramps and held the gates
  through 1 uH and 200 ohm, with the noise sources left on. The choke rang with the gate
  node near 120 MHz and the noise moved each reading, so the zero-level spread was larger
  than the held shift. It now starts from one deterministic kick, holds through 300 nH and
  400 ohm, and uses 5 ns ramps.
- The first zero level and the level after each step were read before the varactor and
  buffer bias nodes had settled, so the spread of the zero levels depended on the step
  before. The staircase now starts at 160 ns and steps every 60 ns.
- A probe check written as ``if v(node) < limit`` passes silently when the vector is
  missing, since ngspice then treats the condition as false. Every check now prints its
  error from the ``else`` branch, so a missing vector fails the run.
- In ngspice's ``let``, ``>`` is output redirection; comparisons use ``gt`` and ``lt``.
- A ``.save`` list left ``.noise`` with no data to save; the noise deck sets its saves in
  the control block and clears them before ``.noise``.
- The common-mode resonance lay outside the first negres sweep (1.8 to 3.2 GHz); the sweep
  is now 1 to 5 GHz.
