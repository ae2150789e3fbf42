Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Their findings R1 to R11, and S1 and S2 from a second reading of the plan, are
kept below with the fix taken, the test or run that covers each, and its present result.
Every present result is from the first cut on the schematic with estimated wire loads. The
runs are the benches of ``signoff run signoff/tetlo.toml`` on a clean clone of commit
0302b26, as ``.ci/run`` calls it, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 24

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Present result
   * - R1
     - The small-gm Colpitts form overstated the negative conductance; the exact real
       part of a common-gate half cannot reach the tank loss, so the core never starts.
     - critical
     - The core is sized from simulated admittance. Each gate is driven from the opposite
       tank node through Cx.
     - negres at tt, ss_cold and ff_hot, both bands and both vtune ends (row
       negative_resistance)
     - Worst ratio 3.26 at tt, 3.31 at ss_cold, 3.20 at ff_hot (limit 2).
   * - R2
     - With grounded gates the in-phase mode has the same gain as the differential one,
       and with the bank in it grows faster.
     - critical
     - The Cx cross drive makes the core lossy in the common mode.
     - negres prints the common-mode conductance at the common-mode resonance; osc prints
       the tank phase, and the measurement refuses a run outside 180 +- 15 degrees.
     - Common-mode conductance +7.5 mS at every corner; tank phase 180.0 to 180.1 degrees
       at all three corners.
   * - R3
     - Id1 = Vgs3/Rr moves with Vgs3 and with res_generic_po, so start-up and swing move
       over the corners.
     - major
     - Rr sets Id1 near 1.5 mA. The resistor and threshold trends partly cancel.
     - negres, startup and swing at ff_hot; the crossing ff, 85 C, 1.7 V with high
       resistors is not run yet.
     - Ratio 3.20, start-up 16.9 ns and swing 0.68 V at ff_hot. The crossing stays
       pending (key crossings).
   * - R4
     - A core below the tank loss rings on noise with a settled envelope, so frequency,
       start-up and harmonic rows would pass a dead core.
     - major
     - Every frequency, start-up, swing and harmonic figure is printed only for a settled
       differential oscillation (0.1 V a side, last two windows within 2%, 180 +- 15
       degrees).
     - tcltest cases with band-limited noise, a decaying sine and an in-phase pair; the
       planted fault (Cx on its own drain) in negres.
     - All three cases are refused, each with its own reason (``make test``). The planted
       fault reads a ratio of -2.3 at tt.
   * - R5
     - Varactor gates on the tank overstress the oxide, and bank plates biased at a rail
       overstress the switch or forward-bias its junctions.
     - major
     - Varactor gates coupled through 0.75 pF of MIM and biased at 0.86 of the enabled
       rail; plates at vss with the bank on and at vdd/2 with it off.
     - The block deck ``make block DECK=tune CORNER=ff_hot`` (tuning network alone, 1.0 V
       a side); the osc bench's device-voltage printout covers M1 only.
     - Block deck at ff_hot with 1.0 V a side, above the 0.66 V that osc reads there:
       varactor oxide 1.87 V, lowest plate 0.17 V, switch oxide 1.91 V.
   * - R6
     - With M1's well tied to ``s`` the drain junction follows the injection, and the
       first resolution rule could never pass.
     - major
     - M1's body is on vss. The held shift must be at least 8 times the resolution, and a
       CCNF shift below the resolution is floored there and printed as a bound.
     - ccnf at tt, and tcltest cases for the floor and for a held shift under 8 times the
       resolution.
     - Resolution 63 Hz/uA against a held shift of 678 Hz/uA at ``t``. The run at vtune
       0.2 V outside CI is not done.
   * - R7
     - The tank amplitude of a current-limited core is far above the plan's guess, which
       drives M1 into triode and overdrives the buffer.
     - major
     - Id1 near 1.5 mA keeps the tank near 0.6 V a side; the buffer divides its input by
       about 7.
     - osc at every corner and tuning end prints the tank amplitude, H3 and M1's largest
       drain-gate and drain-source voltages.
     - Tank 0.46 to 0.66 V a side, H3 at most -37.2 dBc. M1's drain-gate voltage reaches
       2.03 V at ff_hot, band 0, vtune 1.6 V, above 1.98 V (pending, key m1_drain_gate).
   * - R8
     - A small gate bypass is no RF ground, and charging a large one misses the start-up
       budget; an ideal source on the gate in the held reference is not the same core.
     - major
     - The gate is driven through Cx and loaded by 20 kohm (about 36 ns). The held
       reference holds each gate through a bench-only 300 nH choke.
     - startup at every corner and tuning end; ccnf uses the choke hold.
     - Start-up 14.3 to 30.7 ns over the three corners (limit 150). Gate ramp from en to
       90% of the settled gate level: 13.6 to 15.2 ns at tt, 21.5 to 24.0 ns at ss_cold,
       8.6 to 9.5 ns at ff_hot (osc in ``signoff run``).
   * - R9
     - MIM and junctions move over the corners while MOS gates do not, so the bands drift
       out of range.
     - major
     - Not fixed in the first cut: the trim is a MIM.
     - tune at ss_cold and ff_hot
     - Top 2.492 GHz at ss_cold and bottom 2.461 GHz at ff_hot, both unmet and pending.
   * - R10
     - AC reads a core capacitance far from the oscillating one, which alone would break the
       model's 1% limit.
     - major
     - Every frequency is read from a settled transient.
     - The model bench, not built yet.
     - Pending (keys model and tetlo:spec:model_agreement).
   * - R11
     - A Middlebrook source cannot be put in series with the loop, since the gate of M3 is
       the node ``s`` inside the drawn core.
     - major
     - T = H_held/H_free - 1 from the drop across Rr with a current at ``t``, ``g`` free
       and held.
     - loop at every corner (row ccnf_phase_margin)
     - Phase margin 75.3 degrees at tt, 80.2 at ss_cold, 71.9 at ff_hot; loop gain 19.4,
       25.1 and 17.8 dB. The cross-check against the settling of a ccnf step is not done.
   * - S1
     - The row names the switching-device sources, but the bench took its figure from the
       tail node, where the loop works; at ``s`` the loop gives up the injected current.
     - major
     - The bench injects at both ``s`` and ``t`` and takes the smaller suppression.
     - ccnf at tt
     - -3.5 dB at ``s`` and +7.6 dB at ``t``; the row is unmet and pending (attempt 1 of 3
       in the attempts record).
   * - S2
     - A sink on ``ibias`` with the reference branch switched off pulls ``ibias`` below vss
       while the IP is disabled.
     - major
     - The reference branch conducts whatever ``en`` does; only the mirror outputs and the
       enabled rail are switched. The off current is the 200 uA reference plus leakage.
     - osc prints the supply current beyond the reference and the ``ibias`` level before
       ``en`` rises.
     - ``ibias`` at 0.65 V (tt), 0.38 V (ss_cold) and 0.97 V (ff_hot) with en low; the
       current beyond the reference is 0.5, 0.2 and 5.1 uA.
