Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Their findings R1 to R11, S1 and S2 from a second reading of the plan, and R12 to
R17 from the review of the first cut are kept below with the fix taken, the test or run
that covers each, and its result. R18 to R25 come from the review of the drawn core, and
R26 to R30 from the review of the slow-loop change, worked from the specification and the
plan before the loop was re-designed. That review's own record was lost with the machine
that held it, so R26 to R30 are restated from the notes of the work that followed it. R31
to R33 come from the review of the slow-loop core, which read its netlists, waveforms and
a whole sign-off run.

Results of R1 to R11, S1, S2 and R14 to R17 are from the drawn core before the slow loop,
extracted with its parallel fingers merged, in the whole sign-off run
``signoff run signoff/tetlo.toml`` on commit 40129ce (run ``R-full`` below), unless the
entry names another run, and they were not read again on the present core. ``R-cross`` is
the crossing run of ``doc/crossings.rst`` on the same commit. ``R-model`` is the whole
sign-off run on commit f1d5986, which adds the model bench and the fault coupling_width; R10
names it. Results of R12, R13 and R18 to R30 are from the present core in ``R-ci``, the CI
run (``.ci/run``) on a clean clone of commit f71bdb2, and from the runs that
doc/attempts.rst, doc/crossings.rst and doc/phase_noise.rst name. ``R-ci2`` is the CI run
on a clean clone of commit 65cdd8b, which reads every ccnf segment over the same settled
window and adds the total close-in phase noise. R30 to R33 name it. It printed the same
figures as R-ci for every row but the two suppression rows and the two phase-noise stretch
rows, whose Leeson estimates moved by about 0.1 dB at ss_cold and ff_hot now that they take
kT at the corner's temperature. ``R-ci3`` is the CI run on a clean clone of commit a22c104,
which adds the band-select calibration. R22 and C1 to C7 name it, and it printed the same
figures as R-ci2 for every row that R-ci2 had.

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
     - The small-gm Colpitts form overstated the negative conductance; the exact real part of a
       common-gate half cannot reach the tank loss, so the core never starts.
     - critical
     - The core is sized from simulated admittance. Each gate is driven from the opposite tank
       node through Cx.
     - negres at every corner, both bands and both vtune ends (row negative_resistance); the
       core configuration's own row core_negative_resistance.
     - Worst ratio 3.04 at tt, 2.96 at ss_cold, 3.11 at ff_hot (R-full); 2.21 at
       ff_hot_1v7_high, the lowest crossing (R-cross). core.negres_ratio 3.05, 2.98 and
       3.11 in signoff run signoff/tetlo_core.toml on the same commit.
   * - R2
     - With grounded gates the in-phase mode has the same gain as the differential one, and
       with the bank in it grows faster.
     - critical
     - The Cx cross drive makes the core lossy in the common mode.
     - negres prints the common-mode conductance; osc prints the tank phase, and the
       measurement refuses a run outside 180 +- 15 degrees.
     - Common-mode conductance +6.3 to +7.1 mS; tank phase 179.5 to 180.0 degrees over every
       osc run and mismatch sample (R-full).
   * - R3
     - Id1 = Vgs3/Rr moves with Vgs3 and with res_generic_po, so start-up and swing move over
       the corners.
     - major
     - Rr 271 ohm and the source-divider share of 0.42 size Id1 for a ratio above 2 at the hot
       1.7 V high-R crossing (R14).
     - negres, startup and swing at every corner and at the crossings, among them ff, 85 C, 1.7
       V with high resistors.
     - At ff_hot_1v7_high: ratio 2.21, start-up 18.3 ns, swing 0.368 Vpp (R-cross).
   * - R4
     - A core below the tank loss rings on noise with a settled envelope, so frequency, start-
       up and harmonic rows would pass a dead core.
     - major
     - Every frequency, start-up, swing and harmonic figure is printed only for a settled
       differential oscillation (0.1 V a side, last two windows within 2%, 180 +- 15
       degrees).
     - tcltest cases with band-limited noise, a decaying sine and an in-phase pair.
     - All three cases are refused, each with its own reason (make test).
   * - R5
     - Varactor gates on the tank overstress the oxide, and bank plates biased at a rail
       overstress the switch or forward-bias its junctions.
     - major
     - Varactor gates coupled through 1.33 pF of MIM and biased at 0.70 of the enabled rail;
       plates at vss with the bank on and at vdd/2 with it off.
     - The tune bench prints the largest varactor oxide voltage (gate to channel and gate to
       body) and the lowest plate level at every band end.
     - Varactor oxide at most 1.64 V over the corners (R-full) and 1.70 V at ss_cold_1v9_low
       (R-cross); lowest plate -65 mV (ff_cold_1v9), so the switch junctions stay off.
   * - R6
     - With M1's well tied to s the drain junction follows the injection, and the first
       resolution rule could never pass.
     - major
     - M1's body is on vss. The held shift must be at least 8 times the resolution, and a CCNF
       shift below the resolution is floored there and printed as a bound.
     - ccnf at every corner; tcltest cases for the floor and for a held shift under 8 times the
       resolution; ccnf at vtune 0.2 V outside CI (signoff sim signoff/tetlo.toml ccnf
       --corner tt --samples 0 --at vtune=0.2 on commit 7713401).
     - At s the resolution is 104 to 629 Hz/uA against held shifts of 11.2 to 22.2 kHz/uA
       (R-full). At vtune 0.2 V and tt the resolution is 92 Hz/uA against a held shift of -8.6 kHz/uA at s, and the row reads -6.4 dB at s and +10.0 dB at t.
   * - R7
     - The tank amplitude of a current-limited core is far above the plan's guess, which drives
       M1 into triode and overdrives the buffer.
     - major
     - The source divider and Rr hold the tank near 0.46 V a side at tt; the buffer divides its
       input by about 7.
     - osc at every corner and tuning end prints the tank amplitude, H3 and M1's largest drain-
       gate and drain-source voltages.
     - Tank 0.34 to 0.51 V a side, H3 at most -39.4 dBc (R-full); -33.1 dBc at ff_cold_1v9
       (R-cross).
   * - R8
     - A small gate bypass is no RF ground, and charging a large one misses the start-up
       budget; an ideal source on the gate in the held reference is not the same core.
     - major
     - The gate is driven through Cx and loaded by 8.1 kohm. The held reference holds each gate
       through a bench-only 300 nH choke.
     - startup at every corner and tuning end; the osc measurement prints the gate ramp from en
       to 90% of the gate's settled mean.
     - Start-up at most 18.3 ns over the corners (R-full) and 20.1 ns at ss_hot_1v7_high
       (R-cross); gate ramp 4.2 to 12.2 ns.
   * - R9
     - MIM and junctions move over the corners while MOS gates do not, so the bands drift out
       of range.
     - major
     - Closed with R15: the trim is gone, and the tuning network was re-centred on the
       extracted core.
     - tune at every corner and at the crossings.
     - Met everywhere; see R15.
   * - R10
     - AC reads a core capacitance far from the oscillating one, which alone would break the
       model's 1% limit.
     - major
     - The model's tank capacitance comes from settled block transients of the drawn core
       with the coil and the buffer's estimated load, at eight tuning points per band and
       at each corner; the frequency includes sqrt(1 - 1/Q^2) of the coil; every frequency
       transient, block or whole circuit, runs until the amplitude has settled.
     - The model bench (command bench ``model``, rows model_agreement at tt and the stretch
       row model_agreement_corners), which prints the model's and the transistors' frequency
       and the core capacitance by AC and by transient at each band end. The planted fault
       coupling_width (buffer coupling capacitors ten times too wide, which loads the tank
       in the whole circuit only) must fail model_agreement.
     - Whole sign-off run ``signoff run signoff/tetlo.toml`` on commit f1d5986 (run
       ``R-model``): the model is within 0.018% of the transistors at tt (model_agreement
       met), 0.22% at ss_cold and 0.24% at ff_hot. AC reads the core 11 to 12% below the
       settled transient at every band end (925.5 against 1048 fF at band 0, vtune 0.2 V,
       tt), which alone would move the frequency by about 6%, as the finding says. Linear
       interpolation between the tuning points adds an estimated 0.24% at most. The fault
       coupling_width was caught in the same run.
   * - R11
     - A Middlebrook source cannot be put in series with the loop, since the gate of M3 is the
       node s inside the drawn core.
     - major
     - T = H_held/H_free - 1 from the drop across Rr with a current at t, g free and held.
     - loop at every corner (row ccnf_phase_margin); cross-checked once with the block deck
       make block DECK=settle CORNER=tt on commit 7713401 (schematic), a 20 ps current
       step at t with the tank held at vdd.
     - Phase margin 76.7, 85.5 and 71.6 deg at tt, ss_cold and ff_hot; loop gain 22.7, 31.0 and
       19.4 dB (R-full). The step settles to 63% in 0.96 ns against 0.99 ns from the
       schematic's 160.8 MHz crossover, and to 0.8 ohm against 0.84 ohm from AC.
   * - S1
     - The row names the switching-device sources, but the bench took its figure from the tail
       node, where the loop works; at s the loop gives up the injected current.
     - major
     - Replaced by R12: the figure is the source site alone.
     - ccnf at every corner.
     - See R12.
   * - S2
     - A sink on ibias with the reference branch switched off pulls ibias below vss while the
       IP is disabled.
     - major
     - The reference branch conducts whatever en does; only the mirror outputs and the enabled
       rail are switched.
     - osc prints the ibias level before en rises (row ibias_off); the planted fault
       reference_gated switches the reference with en.
     - ibias at 0.65 V (tt) and 0.38 V (ss_cold) with en low (R-full). With the planted fault it reads -8.4, -14.5 and -4.2 V
       at tt, ss_cold and ff_hot and fails ibias_off.
   * - R12
     - A current injected at s reaches the loop's sensing resistor exactly as M1's own current
       does, so to first order the loop moves the channel current more than the held
       core, and the row is out of reach for a current-sampling loop.
     - critical
     - ccnf.suppression_db is the figure at s alone, t printed beside it. Two more attempts,
       changing what the loop senses and how it feeds back, are recorded with the first-
       order analysis in doc/attempts.rst. The bench prints the shifts of the tank
       amplitude and of the s, g and Rr-drop levels.
     - ccnf at every corner and over ten mismatch samples; attempts 2 and 3 on scratch copies.
     - Before the slow loop +7.5 dB at tt, -3.1 dB at ss_cold, +0.3 dB at ff_hot and +6.9 to
       +7.8 dB over the ten samples (R-full, old hold). On the present core with the clean
       hold -14.8 dB at tt, -16.5 dB at ss_cold and -9.4 dB at ff_hot, and -12.3 to -17.7
       dB over the ten samples (R-ci2). Both rows are unmet, out of reach in the lock with
       three records each in doc/attempts/, and pending.
   * - R13
     - CCNF exchanges M1's flicker noise for M3's, so the low-frequency current noise into the
       tank is no lower with the loop than held.
     - critical
     - The project's row ccnf_noise (at least 6 dB at 10 kHz). M3 at 4 to 16 times M1's gate
       area reached +4.0 to +5.5 dB at ff_hot but lost the fast loop's phase margin (46 deg
       down to 15 deg). The slow loop of R21 takes M3 to 300/2 um with margin to spare.
     - noise at every corner with the gates free and held through the bench hold; loop at
       every corner.
     - ccnf_noise 2.0, 3.0 and 1.0 dB at tt, ss_cold and ff_hot before the slow loop (R-full);
       9.96, 8.80 and 10.06 dB on the present core (R-ci), met. See R21.
   * - R14
     - Id1 spreads over the crossings: the ratio falls to 2.34 at ff, 85 C, 1.7 V with high R
       while M1's drain-gate voltage reaches 2.21 V at ff, -20 C, 1.9 V with low R.
     - major
     - The source divider share was raised from 0.27 to 0.42 (Cf 1.37 pF, C2 0.72 pF), which
       cuts the amplitude per mA, and Rr was cut to 271 ohm; M1 was then narrowed to 160
       um and Cx raised to 0.73 pF. The project's row m1_drain_gate (at most 1.98 V)
       covers it.
     - osc and negres at every corner, tuning end and crossing.
     - M1 drain-gate at most 1.76 V (R-full) and 1.90 V at ff_cold_1v9 (R-cross); ratio at
       least 2.21 (ff_hot_1v7_high).
   * - R15
     - The band ends move by -4.6% to +5.4% over the corners and crossings, so typical must
       span 2.258 to 2.621 GHz with unequal bands.
     - major
     - Varactors 416/0.5 um behind 1.33 pF, a 0.38 pF bank, no trim, centred on the extracted
       core after M1 was narrowed.
     - tune at every corner and crossing, with the overlap where the MIM and MOS corners part
       (ss_cold_1v9_low, ff_hot_1v7_high).
     - tt spans 2.246 to 2.625 GHz. Band bottom at most 2.334 GHz (ff_hot), top at least 2.547
       GHz (ss_cold), overlap at least 37.0 MHz (R-full); at the crossings 2.353 GHz,
       2.530 GHz and 33.5 MHz (R-cross).
   * - R16
     - The gate loads were planned in the bias block while the first cut has them in the core,
       and the varactor gates and bank plates had no labels, so extraction would lose
       their nets.
     - major
     - The gate loads are in tetlo_core, in its schematic and its layout. The probed nets are
       listed once in netlist/tetlo_core_probes.txt, which the layout script labels and
       a tcltest holds every bench to; every bench checks its probes live.
     - LVS of tetlo_core; the probes test in make test; every bench on the extracted core.
     - LVS matches and DRC is clean in Magic and KLayout (signoff run signoff/tetlo_core.toml,
       SIGNOFF PASS); the probes test passes; every bench reads its probes on the
       extracted core (R-full).
   * - R17
     - With en low the first cut leaked 5.1 uA beyond the reference at ff_hot.
     - minor
     - The plan allows 10 uA, held by the project's row idd_off.
     - osc prints the supply current beyond the reference before en rises, at every corner.
     - 0.49 uA at tt and 5.14 uA at ff_hot (R-full); at most 3.4 uA at the crossings (R-cross).
   * - R18
     - The noise bench took as flicker corner the highest frequency where the low-frequency
       current density exceeds twice the near-carrier density. With CCNF a white plateau
       from 1 to 40 MHz set it (about 3 MHz against 1.2 MHz held at tt), so the Leeson
       estimate charged the loop for white noise as if it were flicker.
     - critical
     - The density below 1 MHz is fitted as a power law plus a white floor. The corner is
       where the power-law part meets the carrier density, and the floor multiplies the
       noise factor by 1 + S_white/S_carrier. The old definition's figures beside the new
       ones on the same run are in doc/failures.rst.
     - Noise tests: a synthetic density reads its corner back, a plateau or a peak above
       1 MHz leaves the corner and raises the factor, and a density without a 1/f part or
       with too few points fails. Noise bench at every corner.
     - At tt the corner is 97 kHz with CCNF and 1726 kHz held, the white factor 2.83 and
       1.50 dB, and the 10 kHz estimate -63.7 against -53.0 dBc/Hz (R-ci).
   * - R19
     - ``.noise`` at the operating point sees no frequency modulation. The varactor-gate
       bias moves each varactor as vtune does, and no figure showed it.
     - major
     - The closein bench estimates close-in phase noise by frequency sensitivity, source by
       source, with CCNF and held (doc/phase_noise.rst). Its project row
       varactor_bias_share holds the bias 6 dB below the core's sources at vtune 0.9 V. The
       bias was lowered from 3.9 to 0.43 kohm in three recorded attempts.
     - closein at every corner, both bands, vtune 0.9 V; ``make closein-peak`` at the peak
       VCO gain (tt, vtune 0.7 V) outside CI.
     - The bias lies +9.7 dB below the core at tt and +36.7 dB at ss_cold, and -2.1 dB at
       ff_hot (band 0), where the row is unmet and pending (R-ci). At the peak gain it lies
       -2.0 dB (band 0) and -1.1 dB (band 1) below, at -82.4 dBc/Hz at 10 kHz in all.
   * - R20
     - The held reference held each gate through the choke and 400 ohm, and the loop's gain
       follows the gate node's impedance, so the held core kept a loop gain near 0.6 and
       every held-over-CCNF figure read low.
     - major
     - The hold (benches/hold.spice) is 1 uH with 1 kohm across it, closed through 1 mohm on
       the level node ``gl``. The ccnf, noise and closein benches share it. The loop bench
       prints the largest held loop gain from 1 kHz to 1 MHz over the free one (row
       ccnf_hold, at most 1%).
     - loop at every corner; the loop tests with a hold of known gain.
     - 0.059% at tt, 0.038% at ss_cold and 0.102% at ff_hot (R-ci).
   * - R21
     - The loop crossed over near 140 MHz, a long M3 in weak inversion added its channel's
       delay there, and the attempts at ccnf_noise lost the margin.
     - critical
     - The slow loop: M3's drain and the gate load on a node ``gl`` of their own with a 50/20
       um MOS capacitor, Rd of about 0.6 kohm to the RF gate, M3 300/2 um. The amplitude was
       re-balanced with Cf 1.17 pF, C2 5/5 um and Rr 305 ohm (doc/failures.rst).
     - loop, noise, closein and osc at every corner; osc, tune and negres at the crossings.
     - Phase margin 75.5, 83.7 and 72.2 deg, crossover 15.3 MHz at tt; ccnf_noise 9.96, 8.80
       and 10.06 dB; ccnf_closein at least 15.1, 14.0 and 11.9 dB at tt, ss_cold and ff_hot
       (R-ci).
   * - R22
     - Band selection by the count nearest the target at a fixed mid vtune picks the wrong
       band near the overlap.
     - critical
     - ``tetlo_bandcal`` decides by reach: it counts each band with vtune held at 0.3 and at
       1.5 V and picks the band whose counted range holds the target with the larger margin.
       The model bench compares the model with the transistors at the hold levels.
     - bandcal bench (the logic on the model over every channel, three corners' parameters and
       four scaled sets); model bench at every corner (rows bandcal_corners,
       model_hold_agreement, channel_vtune).
     - Every channel reached at every corner, 0 failures (R-ci3); at tt band 1 takes 2402 to
       2416 MHz and band 0 the rest, as the reach rule should.
   * - R23
     - The per-generator figures of ``.noise`` are output-referred and credit CCNF with gain
       that does not exist when used as source densities.
     - major
     - Each density is the source's own: 4kT/R for a resistor, the device alone at its
       operating point for a MOSFET.
     - closein tests: known sensitivities and densities give the known sum, a missing
       density fails, the density of a device alone is read from its record.
     - The closein tests pass in make test (R-ci). The sources of each corner are tabled in
       doc/phase_noise.rst.
   * - R24
     - A drain-to-source current does not act like M1's flicker noise: it flows while M1 is
       off.
     - major
     - M1 and M3 are stepped by a threshold shift (delvto on every finger, found by its
       nets) and weighted by S_id/gm^2. The drain-to-source form is printed only.
     - closein at every corner; closein tests for finding the fingers in flat and
       hierarchical netlists.
     - M1's threshold form reads 18.7 to 24.5 dB held over CCNF, the drain-to-source form
       -5.9 to -16.3 dB, over the corners and bands (R-ci).
   * - R25
     - The white plateau modulates the oscillator at 1 MHz as flicker does, and a corner from
       the 1/f part alone drops that term.
     - minor
     - The fitted white floor stays in the noise factor, and the 1 MHz estimate is printed
       with and without it.
     - Noise tests and bench.
     - At tt -113.65 dBc/Hz with the floor and -116.48 without (R-ci).
   * - R26
     - A hold that is clean only at 10 kHz can still leave loop gain at other close-in
       offsets.
     - major
     - Row ccnf_hold takes the largest ratio over 1 kHz to 1 MHz, and the bench fails if its
       sweep does not cover that span.
     - loop tests (a sweep short of the span fails).
     - See R20.
   * - R27
     - With M3's RF current off the gate the amplitude rises, and M1's oxide at the cold
       1.9 V crossings passes 1.98 V.
     - critical
     - Cf, C2 and Rr re-sized with M3 and Rd (R21). Row m1_drain_gate.
     - osc at every corner and at the crossings.
     - At most 1.65 V over the corners (R-ci) and 1.83 V at ff_cold_1v9 (doc/crossings.rst).
   * - R28
     - The phase margin is read at the operating point, while the loop works on a core that
       oscillates.
     - major
     - No separate bench. Every step of the ccnf and closein transients must settle within
       its segment, or the run fails with the segment named.
     - ccnf and closein at every corner.
     - Every closein step settled at the three corners (R-ci). No margin is read under
       oscillation.
   * - R29
     - The recorded attempts at ccnf_noise used the old hold, so their figures are biased low
       by the held core's own loop gain.
     - minor
     - The attempts stay as recorded, with their hold named. The present figures use the
       clean hold.
     - doc/attempts.rst.
     - ccnf_noise is met at every corner on the present core (R21).
   * - R30
     - A stiff hold on the RF gate left the oscillating core without amplitude control, and
       its transients ran away.
     - major
     - The hold acts on ``gl``, behind Rd and the MOS capacitor, through 1 mohm in every
       bench.
     - ccnf and closein at every corner.
     - The closein and ccnf transients settle at every corner (R-ci2). The ccnf bench gives a
       figure at every corner and mismatch sample, with resolutions of 6 to 148 Hz/uA.
   * - R31
     - The lock gave the records of ``ccnf_suppression`` as sentences, while signoff reads
       each out_of_reach entry as the path of a record file, so CI reported the row as an
       error. ``ccnf_suppression_mismatch`` had become unmet with the clean hold and had no
       record at all.
     - major
     - Three record files for each row in ``doc/attempts/``, each with its circuit, run,
       figures and what its records do not keep, named by the lock. The mismatch row is out
       of reach by the same analysis (R12), which holds for every sample.
     - CI: both rows run, unmet and out of reach, not in error.
     - Both rows unmet and recorded as out of reach, SIGNOFF OPEN with every failure on
       signoff/pending: -14.8, -16.5 and -9.4 dB at tt, ss_cold and ff_hot, -12.3 to
       -17.7 dB over the ten samples (R-ci2).
   * - R32
     - At ss_cold (held shift -3519 against a resolution of 629 Hz/uA) and in mismatch sample
       2 the held shift lay under eight times its resolution, so the ccnf bench gave no
       figure, although the CCNF shift showed the suppression below 0 dB.
     - minor
     - Where the held shift lies under the limit and the CCNF shift above it, the bench
       prints the upper bound 20 log(8 x resolution / CCNF shift) with ``upper_bound_s = 1``,
       and a case that neither rule decides still fails. The resolution at ss_cold was
       itself a bench fault: the first zero level was read from the middle of its segment,
       during the start-up, and every segment is now read over the same window at its end
       (doc/failures.rst).
     - ccnf tests (a bound with its marker, the larger resolution in both orders, a case
       that neither rule decides, a start-up read at its settled end, the bound through the
       whole post step); ccnf at every corner and sample.
     - The resolution at ss_cold is 148 Hz/uA and at tt 40 to 44 Hz/uA, every held shift is
       resolved, and no run needed the bound (R-ci2). The ccnf run at ss_cold alone
       (``signoff sim signoff/tetlo.toml ccnf --corner ss_cold``) showed the fault first.
   * - R33
     - The close-in figure was the sensitivity sum, which holds only the low-frequency
       sources. The carrier's own white noise adds a 1/f^2 part 8 to 10 dB above that sum
       at 10 kHz, so the documents overstated CCNF's benefit in the sensor's floor.
     - major
     - The closein bench adds the carrier's 1/f^2 part from a ``.noise`` run of its own at
       the operating point, through the noise measurement's own procedures, with the
       thermal noise factor alone, and prints the total with CCNF and held and the benefit
       in the total. ``ccnf_closein`` keeps its meaning, the benefit on the low-frequency
       sources. Both benches take kT at the corner's temperature.
     - closein tests (a known part and sum give the known total, a missing part fails, the
       carrier part by hand and with temperature); closein at every corner; datasheet
       script tests.
     - Total at 10 kHz -75.3 to -76.8 dBc/Hz with CCNF and -65.3 to -72.5 held, a benefit
       of 4.2 to 10.0 dB over the corners and bands, against 11.9 to 17.6 dB on the
       low-frequency sources (R-ci2, doc/phase_noise.rst).

Review of the band-select calibration
-------------------------------------

Before the calibration was designed, its part of the plan was read once more with only the
specification and the plan, working the logic's sequences, the counts and the benches by
hand. Its findings C1 to C7 are below. Results name ``R-ci3``, the CI run on a clean clone
of commit a22c104, and the runs of ``signoff sim`` that the entries name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 24

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Present result
   * - C1
     - The divided LO (28.9 to 37.3 MHz at a ratio of 75) runs about as fast as a 32 MHz
       reference, so a count of ``div_out`` sampled by the reference aliases (the true 3867
       and 4153 counts read 229 and 57).
     - critical
     - The counter is clocked by ``div_out`` and gated by the window enable through two
       flip-flops in that domain. The frozen count is read 16 reference cycles after the
       window closes.
     - bandcal bench: every count against the model's frequency in its window.
     - Largest counter error 0.93 count (R-ci3).
   * - C2
     - No outcome for "no band reaches", no plausibility check, no tie rule, and a counter
       sized on the target wraps at the band top.
     - major
     - 13-bit saturating counter; ``fail`` with ``done`` when both margins are negative or a
       band's counts are saturated, zero or closer than 16; a tie goes to band 0; ``done``
       always rises after a fixed run.
     - bandcal sequence cases: the divider stopped in each window, at 2x and 0.5x, targets
       outside both bands, forced counts at the tie, span and saturation limits.
     - 0 sequence failures (R-ci3).
   * - C3
     - The decision rests on the model at the hold levels, where the spec's model row does
       not look, and at ss_cold and ff_hot every channel lies in one band, so the decision is
       exercised only at tt.
     - major
     - The model bench runs the whole circuit at 0.3 and 1.5 V in both bands and prints the
       model's error there, the overlap and the smallest coverage. The model's table is every
       0.1 V, so the hold levels are table points. The bandcal bench also runs the tt set with
       its band ends moved by -4, -2, +2 and +4%.
     - model bench at every corner (row model_hold_agreement, at most 0.4%, half the smallest
       coverage); bandcal bench.
     - Model error at the hold levels 0.091, 0.21 and 0.25% at tt, ss_cold and ff_hot,
       overlap at the hold levels 39.6, 18.9 and 53.0 MHz, smallest coverage 19.9, 61.6 and
       48.7 MHz (R-ci3). With the 0.2 V table the error at ss_cold was 0.385%
       (doc/failures.rst).
   * - C4
     - An Icarus bench that toggles at the LO rate rounds the half period to whole
       picoseconds (79 channels fall on 7 frequencies) and needs 16 to 65 CPU minutes.
     - major
     - The divider schedules its edges from the model's real frequency under a 1 fs
       precision, with a start phase from a fixed seed; the model steps every 1 us.
     - bandcal bench prints its CPU time.
     - 553 channel runs in about 49 s of CPU (R-ci3).
   * - C5
     - ``start``, reset and ``done`` were undefined against each other; a ``done`` left high
       while a new run moves ``band`` lets the PLL close on a band still being measured.
     - major
     - ``start`` is synchronised and acts on its rising edge; ``done`` falls within three
       reference cycles and the run restarts from the first level; ``band`` moves only while
       ``done`` is low; reset is asserted asynchronously and released synchronously in each
       domain.
     - bandcal sequence cases: ``start`` in a settle, a window, between bands, in the
       decision cycle and held high; reset in a window; reset test for unknown outputs.
     - 0 sequence failures and 0 unknown outputs (R-ci3). A planted fault
       (``bandcal_margin_inverted``) is caught by ``bandcal_failures``.
   * - C6
     - With no settle wait, or too short a one, the count carries the loop filter's
       settling.
     - minor
     - A real-number RC loop filter (10 us) in the bench, and each count checked within one
       count of the model's frequency at its hold level. SETTLE is 2048 cycles (64 us); 1024
       left up to 1.9 counts (doc/failures.rst).
     - bandcal bench.
     - Largest settling error 0.079 count (R-ci3).
   * - C7
     - With the counter on ``div_out``, an SDC with one clock leaves that domain untimed, so
       the flow's slack would pass vacuously.
     - minor
     - ``div_out`` is clocked at 50 MHz; each crossing is bounded by a maximum delay in both
       directions, with no hold check; the flow prints unconstrained endpoints.
     - flow bench (row flow_unconstrained); a flow test with a copy of the SDC without the
       ``div_out`` clock, which leaves 4 endpoints unconstrained on a small stand-in.
     - 0 unconstrained endpoints (R-ci3).

