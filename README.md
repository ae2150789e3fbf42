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

Figures are from the schematic at tt (1.8 V, 27 C), from the whole sign-off run
`signoff run signoff/tetlo.toml` on commit 0dae554. Rows with a tuning end are the worst of
band 0 and 1 at vtune 0.2 and 1.6 V.

RESULTS_TABLE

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
