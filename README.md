# TETLO

TETLO is a two-band 2.4 GHz LC oscillator IP on SKY130 for the local-oscillator port of a
continuous-wave Doppler motion sensor. A differential Colpitts core drives an external
4 nH coil. Each half of the core holds its own switching-device current with a
current-current negative feedback (CCNF) loop, so that the switching device's own
low-frequency noise does not move its bias and the carrier's frequency. The loop is slow:
the feedback device drives a level node of its own, whose MOS capacitor sets the loop's
dominant pole, and reaches the RF gate through a resistor. A MOS-varactor
and switched-MIM network tunes the tank, a pfet mirror biases the IP from a 200 uA bench
current, and a resistively loaded differential pair drives the mixer gates.

The core (`tetlo_core`: both CCNF halves, their gate loads and the tuning network) is drawn
by one Magic script and extracted, and every row of the whole circuit is judged on that
extraction. The bias and the buffer stay schematic. A real-number SystemVerilog model
(`model/tetlo_vco.sv`) gives the frequency, amplitude and start-up against vtune, band,
supply and temperature, with its parameters taken from block runs of the drawn core at the
same corner. A band-select calibration (`rtl/tetlo_bandcal.sv`, synthesisable SystemVerilog)
sets `band` from inside the sensor's PLL, and goes through the kit's stock OpenROAD flow.
The datasheet is `doc/datasheet.md`.

```
             vdd ─────────────┬──────────── coil centre tap (outside the IP)
                              │
  ibias ──► tetlo_bias ──vdd_en──► tetlo_core ◄──── tank_p / tank_n ──── coil 4 nH, Q 10
  en    ──►    │                   (2 x tetlo_ccnf_half, gate loads, tetlo_tune; drawn)
               └── vbn, vbg ──► tetlo_buffer ◄── tank (capacitive divider)
  band, vtune ─────────────────► tetlo_tune          │
                                                     └──► lo_p / lo_n ──► 100 fF + 30 fF per side
```

## Results

The table is the one that `make datasheet` wrote for `doc/datasheet.md` from the CI run
(`.ci/run`) on commit a22c104, in a clean clone with an empty HOME, and it holds the same
figures as the datasheet's Specification rows. Every row of the whole circuit is simulated
on the drawn core, extracted by Magic with its parallel fingers merged, with the
schematics of the bias and the buffer. The verdict of that run is SIGNOFF OPEN for
`signoff/tetlo.toml`, with everything that fails on `signoff/pending`, and SIGNOFF PASS for
`signoff/tetlo_core.toml`. "tt" is 1.8 V and 27 C over both bands and `vtune` ends (or over
the mismatch samples where the row has them); the worst corner is signoff's pick over tt,
ss_cold (1.7 V, -20 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C).
`model_agreement` compares the model in Icarus with the transistors. A figure that a bench
could give only as a bound reads "at most", and a row that is unmet and recorded as out of
reach reads so. The crossings of the ranges are in `doc/crossings.rst`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| osc_typical | at least 2.3, at most 2.7 GHz | 2.601 GHz | 2.601 GHz at tt | met |
| osc_corners | at least 2, at most 3 GHz | 2.248 to 2.618 GHz | 2.171 GHz at ss_cold band=1 vtune=0.2 | met |
| band_bottom | at most 2.38 GHz | 2.248 GHz | 2.336 GHz at ff_hot | met |
| band_top | at least 2.5 GHz | 2.618 GHz | 2.542 GHz at ss_cold | met |
| band_overlap | at least 10 MHz | 47.92 MHz | 34.87 MHz at ss_cold | met |
| ccnf_suppression | at least 6 dB | -14.78 dB | -16.49 dB at ss_cold | unmet, out of reach |
| ccnf_suppression_mismatch | at least 6 dB | -17.74 to -12.29 dB, 10 samples | -17.74 dB at tt sample 2 | unmet, out of reach |
| ccnf_phase_margin | at least 45 deg | 75.52 deg | 72.19 deg at ff_hot | met |
| negative_resistance | at least 2 | 2.868 | 2.820 at ff_hot | met |
| startup | at most 150 ns | 59.51 to 64.83 ns | 101.0 ns at ss_cold band=1 vtune=1.6 | met |
| swing | at least 0.3 V | 0.5227 to 0.6021 V | 0.5026 V at ff_hot band=1 vtune=1.6 | met |
| second_harmonic | at most -20 dBc | -83.41 to -69.69 dBc | -69.69 dBc at tt band=0 vtune=1.6 | met |
| second_harmonic_mismatch | at most -20 dBc | -69.76 to -50.51 dBc, 10 samples | -50.52 dBc at tt sample 10 | met |
| third_harmonic | at most -20 dBc | -45.94 to -42.88 dBc | -42.14 dBc at ff_hot band=0 vtune=0.2 | met |
| supply_current | at most 16 mA | 8.203 to 8.223 mA | 8.223 mA at tt band=0 vtune=1.6 | met |
| model_agreement | at most 1 % | 0.05533 % | 0.05533 % at tt | met |
| phase_noise_1mhz | at most -112 dBc/Hz | -113.6 dBc/Hz | -113.1 dBc/Hz at ss_cold | met (stretch) |
| phase_noise_10khz | at most -70 dBc/Hz | -63.75 dBc/Hz | -62.99 dBc/Hz at ss_cold | missed (stretch) |
| ibias_off | at least 0.3 V | 0.6531 V | 0.3812 V at ss_cold | met |
| idd_off | at most 10 uA | 0.5007 uA | 5.162 uA at ff_hot | met |
| m1_drain_gate | at most 1.98 V | 1.202 to 1.350 V | 1.652 V at ff_hot band=0 vtune=0.2 | met |
| model_agreement_corners | at most 1 % | 0.05533 % | 0.2388 % at ff_hot | met (stretch) |
| model_hold_agreement | at most 0.4 % | 0.09088 % | 0.2490 % at ff_hot | met |
| channel_vtune | at least 0 V | 0.1180 V | 0.1180 V at tt | met |
| bandcal_corners | at most 0 | 0 | 0 at tt | met |
| channel_gain_spread | at most 3 | 2.474 | 2.474 at tt | met (stretch) |
| ccnf_noise | at least 6 dB | 9.958 dB | 8.797 dB at ss_cold | met |
| ccnf_hold | at most 1 % | 0.05886 % | 0.1020 % at ff_hot | met |
| ccnf_closein | at least 6 dB | 15.07 to 17.57 dB | 11.90 dB at ff_hot band=1 vtune=0.9 | met |
| varactor_bias_share | at least 6 dB | 9.679 to 11.37 dB | -2.065 dB at ff_hot band=0 vtune=0.9 | unmet |
| flow_violations | at most 0 | 0 | 0 at tt | met |
| flow_setup_slack_slow | at least 0 ns | 11.66 ns | 11.66 ns at tt | met |
| flow_hold_slack_slow | at least 0 ns | 0.4747 ns | 0.4747 ns at tt | met |
| flow_setup_slack_fast | at least 0 ns | 12.99 ns | 12.99 ns at tt | met |
| flow_hold_slack_fast | at least 0 ns | 0.1416 ns | 0.1416 ns at tt | met |
| flow_unconstrained | at most 0 | 0 | 0 at tt | met |
| bandcal_failures | at most 0 | 0 | 0 at tt | met |
| bandcal_unknown_outputs | at most 0 | 0 | 0 at tt | met |
| core_negative_resistance (tetlo_core) | at least 2 | 2.991 | 2.922 at ff_hot | met |

The CCNF figure is the frequency shift per uA injected at the switching-device sources
`s`, against the same core with each level node `gl` held through a bench-only hold. A
current at `s` reaches the loop's sensing resistor exactly as the channel current does, so
a loop that samples the source current cannot hold the channel against it to first order.
Both suppression rows are unmet and recorded as out of reach in the lock, with three
records each in `doc/attempts/`, and stay on `signoff/pending`. On the present core the row
reads -14.8 dB at tt, -16.5 dB at ss_cold and -9.4 dB at ff_hot, and -12.3 to -17.7 dB over
the ten mismatch samples. Where the held shift lies under eight times the run's resolution
and the CCNF shift above that limit, the ccnf bench prints the suppression as the upper
bound 20 log(8 x resolution / CCNF shift) with `upper_bound_s = 1`, and the tables read it
as "at most". No run of this CI run needed the bound. Before the slow loop and the clean
hold the row read +7.5 dB at tt and +6.9 to +7.8 dB over the samples, with a hold that left
the held core a loop gain near 0.6.

The calibration picks a band that reaches every channel at every corner, with vtune from
0.42 to 0.90 V over the channels and corners (`channel_vtune`, at least 0.12 V inside 0.3 to
1.5 V). At tt band 1 takes 2402 to 2416 MHz and band 0 the rest. At ss_cold and ff_hot every
channel lies in one band, so the bandcal bench also runs the tt curve moved by up to 4%
either way, which carries the decision across every channel. The VCO gain at the channels
runs from 188 to 568 MHz/V over the corners, and its spread within one corner is at most
2.5 to 1 (tt), so the varactor's step was not moved. The model agrees with the transistors within 0.25% at the
hold levels. The routed logic holds 1078 cells in a core of 16,583 um2, with no routing or
antenna violation, a worst setup slack of 11.66 ns and hold slack of 0.475 ns at the slow
corner, 12.99 and 0.142 ns at the fast one, and no unconstrained endpoint.

What the loop is for holds. The low-frequency current noise into the tank is 8.8 to 10.1 dB
lower with CCNF than held (`ccnf_noise`), and the phase noise from the low-frequency sources
by frequency sensitivity is 11.9 to 17.6 dB lower (`ccnf_closein`). The close-in figure at
audio offsets is the total of that sum and the carrier's own white noise, a 1/f^2 part of
-76.7 to -77.3 dBc/Hz at 10 kHz. The total at 10 kHz is -75.3 to -76.8 dBc/Hz with CCNF and
-65.3 to -72.5 held over the corners and bands, so CCNF's benefit in the total is 4.2 to
10.0 dB (9.4 dB at tt in band 0, the least at ff_hot in band 1, where the held sum lies
close to the carrier part). The method, the sources and their shares at the three corners
are in `doc/phase_noise.rst`. The varactor-gate bias stays 6 dB below the core's own
sources at tt and ss_cold but not at ff_hot, where the varactor's C-V step lies near
`vtune` 0.9 V (`varactor_bias_share`, pending with its attempts in `doc/attempts.rst`). The
stretch rows are Leeson estimates from `.noise` with the coil's Q, and gate nothing. The
10 kHz one reads about 12 dB above the total, because it takes the tank current's noise at
the operating point through the resonator instead of the frequency shifts.

`model_agreement` is the worst of the four band ends, the model in Icarus against the whole
circuit, both at tt: 0.055%. The same comparison at ss_cold and ff_hot reads at most 0.24%
(stretch row `model_agreement_corners`).

The drawn core passes `signoff run signoff/tetlo_core.toml` (SIGNOFF PASS in the same run):
zero DRC errors in Magic and KLayout, an LVS match, and an area of 40,198 um2. The whole
`.ci/run` took 15.7 minutes (940 s) of wall time on 8 cores: 467 tests passed and 0 failed,
SIGNOFF OPEN for `signoff/tetlo.toml` (31 of 34 rows, the two suppression rows unmet and out
of reach and `varactor_bias_share` on `signoff/pending`, all three faults caught) and
SIGNOFF PASS for `signoff/tetlo_core.toml`. The CI run before the calibration, on commit
65cdd8b, took 11.4 minutes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| ibias | input | 200 uA sunk by the bench; the reference branch conducts whatever en does |
| en | input | CMOS enable; low turns off the core, buffer and tuning bias |
| band | input | static; 1 switches the bank in (low band) |
| vtune | input | 0.2 to 1.6 V; frequency rises with vtune |
| tank_p, tank_n | analog | tank nodes, to the external coil whose centre tap is on vdd |
| lo_p, lo_n | output | differential LO into the mixer gates |

## Blocks

| Block | File | Contents |
|---|---|---|
| tetlo | `netlist/tetlo.spice` | top level, no devices of its own |
| tetlo_core | `netlist/tetlo_core.spice`, drawn by `layout/tetlo_core.tcl` | two CCNF halves, 8.1 kohm gate loads (res_high_po_1p41) on the level nodes, tuning network |
| tetlo_ccnf_half | `netlist/tetlo_ccnf_half.spice` | M1 160/0.15 um, M3 300/2 um, level node `gl` with a 50/20 um MOS capacitor and Rd of about 0.6 kohm to the gate, Rr 305 ohm, Rt 12.5 ohm, Cf 1.17 pF, C2 5/5 um, Cx 0.73 pF |
| tetlo_tune | `netlist/tetlo_tune.spice` | nfet varactors 416/0.5 um behind 1.33 pF MIM with a 0.43 kohm gate bias, 0.38 pF switched bank, band inverter |
| tetlo_bias | `netlist/tetlo_bias.spice` | low-voltage cascode pfet mirror, en inverter, enabled rail vdd_en, buffer biases |
| tetlo_buffer | `netlist/tetlo_buffer.spice` | MIM divider, nfet pair 40 um, 300 ohm res_high_po loads |
| tetlo_bandcal | `rtl/tetlo_bandcal.sv`, flow in `flow/` | band-select calibration logic for the sensor's PLL |

The nets of the core that benches probe (`s_p`, `t_p`, `g_p`, `gl_p`, the `_n` side,
`var_p`, `var_n`, `plate_p`, `plate_n`) are listed once in `netlist/tetlo_core_probes.txt`. The
layout script labels each of them in the top cell, a test holds every bench's probes to
that list, and every bench checks that its probes are live. The layout itself is
described in `layout/README.md` and pictured in `doc/tetlo_core.png`.

The IP itself holds no clocked logic. `en` and `band` act through transistor-level
inverters, and `band` is set by the calibration below.

## Band-select calibration

Inside the sensor's PLL, `tetlo_bandcal` chooses the band by reach, not by nearness. After
reset, or on a rising edge of `start`, it raises `vtune_hold` so that the loop filter holds
vtune at 0.3 V and then at 1.5 V (`vtune_high`), in band 0 and then in band 1. At each of the
four levels it waits 2048 reference cycles for vtune to settle and counts the divider's
output over 4096 reference cycles. A band's margin is the smaller of the target minus its
low count and its high count minus the target, the band with the larger margin is chosen (a
tie goes to band 0), `vtune_hold` falls and `done` rises. `fail` rises with `done` when
neither band holds the target, or when a band's counts are saturated, zero or closer than
16 counts. A `start` edge during a run drops `done` within three reference cycles and starts
again, and `band` moves only while `done` is low.

The divider output runs about as fast as the reference, so it cannot be sampled by it. The
counter is clocked by `div_out` and gated by the window enable, which crosses into that
domain through two flip-flops, and the frozen count is read in the reference domain 16
cycles after the window closes.

| Pin | Direction | Function |
|---|---|---|
| clk_ref | input | reference clock, 32 MHz |
| div_out | input | PLL divider output, asynchronous to `clk_ref`; the divider ratio is 75 during calibration |
| rst_n | input | reset, asserted asynchronously and released synchronously in each clock domain |
| start | input | a rising edge starts a calibration |
| target[12:0] | input | count of the wanted channel, round(f / 585.9375 kHz) |
| band | output | chosen band, to the IP's `band` pin |
| vtune_hold | output | asks the loop filter to hold vtune |
| vtune_high | output | which hold level: 0.3 V when low, 1.5 V when high |
| done | output | calibration finished |
| fail | output | no band holds the target, or the counts are implausible |

One count is f_vco x 4096 / (75 x 32 MHz), 585.9375 kHz of LO, so 2.44 GHz reads about
4164 and the 13-bit counter saturates at 4.8 GHz, far above the bands. The channels lie 1.7
counts apart. A calibration takes 24 643 reference cycles (0.77 ms). WINDOW, SETTLE, the
count width, MIN_SPAN and the read wait are parameters of the module.

The bandcal bench (`meas/bandcal.tcl`, testbenches in `benches/bandcal/`) runs the logic in
Icarus around the model with a behavioural divider that schedules its edges from the
model's frequency and an RC loop filter of 10 us. Over every channel from 2402 to 2480 MHz
(1 MHz steps) it checks that the chosen band reaches the channel with vtune inside 0.3 to
1.5 V, that `fail` stays low and that each count lies within one count of the model's
frequency at its hold level. It runs on the model parameters of tt, ss_cold and ff_hot in
`benches/bandcal/params/`, which the model bench generated in the CI run on commit 65cdd8b,
and on the tt set with its band ends moved by -4, -2, +2 and +4%. Its sequence cases cover
`start` in every phase and held high, reset in a window, a stopped or mistimed divider and
targets outside both bands, and a reset test counts unknown outputs. The model bench also
runs the same sweep at each corner on the parameters that it has just taken from the
transistors (row bandcal_corners).

## Model

`tetlo_vco` has the IP's pins, with real values for the analog ones, and two outputs of its
own (`freq`, `amplitude`) and a real `temp` input. The tank capacitance is a table over
fifteen tuning points per band (every 0.1 V), linear between them, with coefficients in vdd and
temperature at both ends of each band. The frequency is 1/(2 pi sqrt(L C)) sqrt(1 - 1/Q^2)
with Q = sqrt(L/C)/R of the coil. The model is silent while `en` is low and for the
start-up delay after it rises, and it stops on a parameter file that is missing, truncated
or out of order.

The model bench (`meas/model.tcl`, decks in `benches/model/`) runs at each corner. It
simulates the drawn core with the coil and the buffer's estimated load at every tuning
point until the amplitude has settled, reads the capacitance from the settled frequency,
steps vdd by 0.1 V and the temperature by 20 C at the band ends, times the start-up from
an enable edge, and drives the buffer alone for its gain. It writes the parameter file,
runs the model in Icarus through `benches/model/run.sv`, and compares it with the whole
circuit at both ends of each band (row model_agreement at tt, and the stretch row
model_agreement_corners elsewhere) and at the calibration's hold levels, 0.3 and 1.5 V (row
model_hold_agreement). From its own parameters it prints the channel table: for every
channel, the band that the calibration picks, the vtune where the model's curve meets the
channel and the VCO gain there (row channel_vtune, and the stretch row channel_gain_spread).

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command. It runs the benches at the corners and mismatch samples,
  checks the drawn core (DRC, LVS, extraction) and holds each figure to the locked limits in
  `signoff/tetlo.limits.toml` and `signoff/tetlo_core.limits.toml`. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  fails is on the list of open items in `signoff/pending`.
- ngspice 45, Magic, netgen and KLayout, and the sky130A PDK under `$PDK_ROOT`.
- tclsh 8.6 with tcllib, make and patch (Debian packages tcl, tcllib, make, patch).
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model bench, the model's testbench and the
  calibration's benches.
- Yosys with read_slang and OpenROAD, and OpenROAD-flow-scripts with its sky130hd platform at
  `$FLOW_HOME`, for the calibration's flow (`flow/run.tcl`).
- gnuplot (Debian package gnuplot-nox) for the datasheet's plots and their test.
- For `make png` only, KLayout's Python (`scripts/layout_png.py`), since KLayout has no Tcl.

## Commands

The main job, which draws and extracts the core and runs every bench on the whole circuit
at typical, printing its figures:

    make typical

It leaves out the mismatch samples, and it exits non-zero while a row misses at tt. At
present ccnf_suppression misses there; it is out of reach and on `signoff/pending`.

The tests (measurement code, the model's Icarus testbench and parameter extraction, the
calibration's Icarus benches and planted fault, the flow's report parsing, the datasheet
script, finger merging, and the kit-device and probe checks of the netlists):

    make test

Other targets: `make sim BENCH=osc CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs the whole sign-off of both configurations as CI does, `make crossings`
runs the shortest benches at the six crossings of `crossings/tetlo.toml` (outside CI),
`make closein-peak` runs the closein bench at the peak VCO gain (tt, `vtune` 0.7 V, outside
CI),
`make flow` runs the calibration's OpenROAD flow and prints its figures,
`make layout` and `make extract` build the drawn core and its merged extraction under
`build/`, `make png` redraws the layout picture, and `make block DECK=settle CORNER=tt`
runs a block deck from `benches/block` by hand. `make datasheet RUN="signoff run on commit
X"` fills `doc/datasheet.md` from `doc/datasheet.in.md` and redraws its plots from the
logs of a whole sign-off run under `build/signoff`.

## Benches

| Bench | Rows | Method |
|---|---|---|
| osc | osc_typical, osc_corners, startup, swing, harmonics, supply_current, ibias_off, idd_off, m1_drain_gate | en rises through 500 ohm with a 100 ps edge, seeded tank noise starts the core, figures from a settled differential oscillation; the off state is read before en rises |
| tune | band_bottom, band_top, band_overlap | four settled transients, both bands at both vtune ends; also the varactor oxide and the lowest bank plate level |
| ccnf | ccnf_suppression, ccnf_suppression_mismatch | +-50 uA staircase at `s` (and at `t`, printed only) in both halves, with CCNF and with each level node held through the bench hold; also the shifts of the tank amplitude and the `s`, `g` and Rr-drop levels |
| negres | negative_resistance | AC admittance of the IP and of its passive tank parts, differential and common mode, both bands and vtune ends |
| loop | ccnf_phase_margin, ccnf_hold | T = H_held/H_free - 1 from the drop across Rr with a current at `t`, the gate held ideally; the same with the bench hold on `gl` gives the held core's loop gain, whose largest ratio to the free one from 1 kHz to 1 MHz is row ccnf_hold |
| noise | phase_noise_1mhz, phase_noise_10khz, ccnf_noise | `.noise` of the tank current with the loop free and held, a power law plus a white floor fitted below 1 MHz, and Leeson's expression (estimates) |
| closein | ccnf_closein, varactor_bias_share | the oscillating circuit with each low-frequency source stepped in turn (thresholds of M1 and M3, currents across the resistors, the enabled rail), free and held; the shifts weighted by each source's own density give the phase noise of the low-frequency sources at 10 and 100 kHz, and a `.noise` run at the operating point the carrier's 1/f^2 part, which together give the total (estimates, `doc/phase_noise.rst`) |
| model | model_agreement, model_agreement_corners, model_hold_agreement, channel_vtune, bandcal_corners, channel_gain_spread | command bench: settled block transients of the drawn core give the model's parameters, Icarus runs the model, settled whole-circuit transients give the band ends and the hold levels; the channel table and the calibration logic on this corner's parameters |
| bandcal | bandcal_failures, bandcal_unknown_outputs | command bench without corners: the calibration logic in Icarus around the model over every channel and parameter set, its sequence cases and its reset test |
| flow | flow_violations, flow_setup_slack_slow, flow_hold_slack_slow, flow_setup_slack_fast, flow_hold_slack_fast, flow_unconstrained | command bench without corners: the stock OpenROAD flow on sky130_fd_sc_hd, routed, then timed with a 5% derate at the slow and fast libraries one at a time |
| core (core configuration) | core_negative_resistance | admittance of the drawn core alone with the buffer's and the wiring's estimated loads |

Measurements are Tcl in `meas/`, run as each bench's post step. They print a frequency,
start-up, swing or harmonic only for a settled differential oscillation and fail otherwise.

The whole-circuit benches simulate `build/layout/tetlo_core.merged.spice`, Magic's
extraction with the parallel fingers of each device merged into one multi-finger device
by `scripts/merge_fingers.tcl`. Magic writes every finger as its own transistor, which made
a transient about ten times slower, and the merged netlist keeps every extracted
capacitance. The configuration names it as the project's own extraction, which signoff
checks against the schematic and against Magic's capacitance.

## Planted faults

| Fault | Configuration | Caught by |
|---|---|---|
| `tests/faults/reference_gated.patch`: the mirror's reference switched off with en | `signoff/tetlo.toml` | ibias_off |
| `tests/faults/coupling_width.patch`: the buffer's series coupling capacitors typed 58 um wide for 5.8 um, which loads the tank in the whole circuit but not in the model's block runs | `signoff/tetlo.toml` | model_agreement |
| `tests/faults/bandcal_margin_inverted.patch`: the comparison of the two bands' margins inverted in the calibration logic | `signoff/tetlo.toml` | bandcal_failures |
| `tests/faults/cx_uncrossed_layout.patch`: each Cx wired to its own half's gate in the layout | `signoff/tetlo_core.toml` | LVS |

## Documents

- `doc/datasheet.md`: the datasheet, generated by `make datasheet` from a whole sign-off run.
- `doc/design_review.rst`: the review findings, their fixes and present results.
- `doc/crossings.rst`: the crossing runs, first cut and present design.
- `doc/phase_noise.rst`: the phase-noise estimates, the total close-in figure, its sources and shares.
- `doc/attempts.rst`: the recorded attempts at missed limits, with the analysis; `doc/attempts/`
  holds the records of the two suppression rows that the lock names.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `layout/README.md`: floorplan, layers and labels of the drawn core.
