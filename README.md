# TETLO

TETLO is a two-band 2.4 GHz LC oscillator IP on SKY130 for the local-oscillator port of a
continuous-wave Doppler motion sensor. A differential Colpitts core drives an external
4 nH coil. Each half of the core holds its own switching-device current with a
current-current negative feedback (CCNF) loop, so that low-frequency current at the source
side of the switching device does not move the oscillating device's bias. A MOS-varactor
and switched-MIM network tunes the tank, a pfet mirror biases the IP from a 200 uA bench
current, and a resistively loaded differential pair drives the mixer gates.

The present state is a first cut on the schematic (hand-written SPICE with estimated wire
loads), working at typical. Corners, mismatch, layout and the behavioural model follow.

```
             vdd ─────────────┬──────────── coil centre tap (outside the IP)
                              │
  ibias ──► tetlo_bias ──vdd_en──► tetlo_core ◄──── tank_p / tank_n ──── coil 4 nH, Q 10
  en    ──►    │                   (2 x tetlo_ccnf_half, gate loads, tetlo_tune)
               └── vbn, vbg ──► tetlo_buffer ◄── tank (capacitive divider)
  band, vtune ─────────────────► tetlo_tune          │
                                                     └──► lo_p / lo_n ──► 100 fF + 30 fF per side
```

## Results at typical

Figures are from the whole sign-off run `signoff run signoff/tetlo.toml`, as `.ci/run`
calls it, on a clean clone of commit 0302b26. The tt column is typical (1.8 V, 27 C); the
other column gives the worst of ss_cold (1.7 V, -20 C) and ff_hot (1.9 V, 85 C). Rows with
a tuning end are the worst of band 0 and 1 at vtune 0.2 and 1.6 V. The verdict of that run
is SIGNOFF OPEN: everything that fails is on `signoff/pending`.

| Row | Limit | tt | Other corners |
|---|---|---|---|
| osc_typical (vtune 0.9 V, band 0) | 2.3 to 2.7 GHz | 2.521 GHz | typical only |
| osc_corners | 2.0 to 3.0 GHz | 2.351 to 2.595 GHz | met, 2.252 to 2.707 GHz |
| band_bottom | at most 2.38 GHz | 2.351 GHz | unmet at ff_hot, 2.461 GHz |
| band_top | at least 2.50 GHz | 2.595 GHz | unmet at ss_cold, 2.492 GHz |
| band_overlap | at least 10 MHz | 20.7 MHz | met, 13.7 MHz at ss_cold |
| ccnf_suppression | at least 6 dB | -3.5 dB (at s; +7.6 dB at t) | unmet, see below |
| ccnf_suppression_mismatch | at least 6 dB, 10 samples | -3.8 to -3.3 dB | typical only |
| ccnf_phase_margin | at least 45 deg | 75.3 deg | met, 71.9 deg at ff_hot |
| negative_resistance | at least 2 | 3.26 | met, 3.20 at ff_hot |
| startup | at most 150 ns | 21.8 ns | met, 30.7 ns at ss_cold |
| swing | at least 0.3 Vpp | 0.722 Vpp | met, 0.683 Vpp at ff_hot |
| second_harmonic | at most -20 dBc | -82.4 dBc | met |
| second_harmonic_mismatch | at most -20 dBc, 10 samples | -50.0 dBc | typical only |
| third_harmonic | at most -20 dBc | -38.0 dBc | met, -37.2 dBc at ff_hot |
| supply_current | at most 16 mA | 6.17 mA | typical only |
| model_agreement | at most 1% | not built | |
| phase_noise_1mhz (stretch, estimate) | at most -112 dBc/Hz | -118.9 dBc/Hz | -118.0 at ff_hot |
| phase_noise_10khz (stretch, estimate) | at most -70 dBc/Hz | -62.4 dBc/Hz | unmet everywhere |
| ibias_off (own row, en low) | at least 0.3 V | 0.653 V | met, 0.381 V at ss_cold |

Every figure comes from the schematic. The CCNF figure is the smaller of two injection
sites: the switching device's source node `s` and the tail node `t` at the outer end of
the sampling resistor. At `t` the loop works as planned. At `s` the loop holds the current
in the sampling resistor, which there includes the injected current, so the channel gives
it up and the shift grows. The row stays on the list of open items, with the attempts in
`doc/attempts.rst`.

Stretch rows are estimates from `.noise` through Leeson's expression with the coil's Q, and
gate nothing.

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
| tetlo_core | `netlist/tetlo_core.spice` | two CCNF halves, 20 kohm gate loads, tuning network |
| tetlo_ccnf_half | `netlist/tetlo_ccnf_half.spice` | M1 300 um, M3 200/0.5 um, Rr 337 ohm, Rt 12.5 ohm, Cf, C2, Cx |
| tetlo_tune | `netlist/tetlo_tune.spice` | nfet varactors behind 0.75 pF MIM, 0.4 pF MIM trim, 0.25 pF switched bank, band inverter |
| tetlo_bias | `netlist/tetlo_bias.spice` | low-voltage cascode pfet mirror, en inverter, enabled rail vdd_en, buffer biases |
| tetlo_buffer | `netlist/tetlo_buffer.spice` | MIM divider, nfet pair 40 um, 300 ohm res_high_po loads |

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command. It runs the benches at the corners and mismatch samples
  and holds each figure to the locked limits in `signoff/tetlo.limits.toml`. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  fails is on the list of open items in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- tclsh 8.6 with tcllib, make and patch (Debian packages tcl, tcllib, make, patch).

## Commands

The main job, every bench on the whole circuit at typical, printing its figures:

    make typical

The tests (measurement code and the kit-device check of the netlists):

    make test

Other targets: `make sim BENCH=osc CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs the whole sign-off as CI does, and `make block DECK=tune CORNER=tt`
runs a block deck from `benches/block` by hand.

## Benches

| Bench | Rows | Method |
|---|---|---|
| osc | osc_typical, osc_corners, startup, swing, harmonics, supply_current | en rises through 500 ohm with a 100 ps edge, seeded tank noise starts the core, figures from a settled differential oscillation |
| tune | band_bottom, band_top, band_overlap | four settled transients, both bands at both vtune ends |
| ccnf | ccnf_suppression, ccnf_suppression_mismatch | +-50 uA staircase at `s` and at `t` in both halves, with CCNF and with each gate held through a bench-only choke |
| negres | negative_resistance | AC admittance of the IP and of its passive tank parts, differential and common mode, both bands and vtune ends |
| loop | ccnf_phase_margin | T = H_held/H_free - 1 from the drop across Rr with a current at `t` |
| noise | phase_noise_1mhz, phase_noise_10khz | `.noise` of the tank current and Leeson's expression (estimates) |

Measurements are Tcl in `meas/`, run as each bench's post step. They print a frequency,
start-up, swing or harmonic only for a settled differential oscillation and fail otherwise.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and present results.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/attempts.rst`: the recorded attempts at missed limits.
