# TETLO two-band 2.4 GHz LC oscillator

TETLO is a two-band 2.4 GHz LC oscillator IP on SKY130, made for the local-oscillator port of
a continuous-wave Doppler motion sensor. A differential Colpitts core drives an external
4 nH coil across `tank_p` and `tank_n`. Each half of the core holds its switching-device
current with a current-current negative feedback (CCNF) loop, which keeps low-frequency
noise of the switching device from moving its bias. A MOS-varactor and switched-MIM network
tunes the tank over two bands, a pfet mirror gated by `en` biases the IP from a 200 uA bench
current, and a resistively loaded differential pair drives the mixer gates from `lo_p` and
`lo_n`. The IP holds no clocked logic, and `en` and `band` act through transistor-level
inverters. A band-select calibration (`tetlo_bandcal`, synthesisable SystemVerilog) sets
`band` from inside the sensor's PLL.

## Design

### Core

The core (`tetlo_core`) contains two mirrored CCNF halves, their gate loads and the tuning
network, and is the drawn and extracted part of the IP. In each half the switching device
M1 (nfet_01v8, 160/0.15 um) carries the tank node on its drain. Its source current flows
through the sampling resistor Rr (305 ohm, res_generic_po) and the tail resistor Rt
(12.5 ohm) to vss. The feedback device M3 (nfet_01v8, 300/2 um) has its gate on the source
node `s` and its source on the tail node `t`, so its gate-source voltage is the drop across
Rr. M3 pulls its own level node `gl` down against an 8.1 kohm load from the enabled rail, and
`gl` reaches the RF gate `g` through Rd (about 0.6 kohm). A 50/20 um MOS capacitor on `gl`
sets the loop's dominant pole, so the loop is slow and stays off the gate at the carrier. The
loop holds the current through Rr near 2 mA at tt and suppresses the switching device's own
gate-referred noise by its loop gain (the CCNF paper in Korean, "A 5.5 GHz VCO with
Low-Frequency Noise Suppression", Section II, equation 1). M3's gate area is 25 times M1's,
so its own flicker noise, which the loop passes as M1's would pass without it, lies well
below M1's.

The Colpitts divider is Cf (1.17 pF, drain to `s`) over C2 (5/5 um MIM) and M3's gate,
which puts about a quarter of the drain swing on `s`. Each gate is also driven from the
opposite tank node through Cx (0.73 pF), which gives most of the negative conductance and
makes the common mode lossy. The coil has no mutual coupling in the bench model, so the
core alone must reject the common mode.

Note that a current injected at `s` reaches Rr exactly as the channel current does. The
loop therefore cannot hold the channel current against such a current to first order, and
the suppression measured at `s` is lower than the suppression of the device's own noise.

### Tuning

Each tank node carries an nfet_01v8 varactor (416/0.5 um, source and drain on `vtune`,
body on vss) coupled through a 1.33 pF MIM capacitor. A res_high_po divider biases the
varactor gate at 0.7 of the enabled rail. The tap sits a little below the level that would
centre the capacitance step in the `vtune` range, to keep the gate oxide within 1.98 V at
`vtune` 1.6 V. The frequency rises with `vtune`.

The bank is a 0.38 pF MIM capacitor on each tank node, with the two plates joined through
one nfet_01v8 switch (120/0.15 um) driven by `band`. With `band` high the switch is on and
the tank runs in the low band (band 1). With `band` low the plates are biased near `vdd`/2,
which keeps the switch junctions reverse-biased while the plates follow the tank.

### Bias

A low-voltage cascode pfet mirror copies the 200 uA sunk at `ibias`. The reference branch
is never gated, so the bench's sink always has a path and `ibias` stays clear of vss with
`en` low. The output branches and the enabled rail `vdd_en` are switched by `en`. The rail
feeds the core's gate loads, the varactor bias and the band inverter. Two 100 uA branches
set the buffer's tail bias (`vbn`) and its gate bias (`vbg`).

### Buffer

A MIM divider (71 fF in series from each tank node and two 91 fF capacitors across the
two gates) divides the tank swing by about 7 into an nfet_01v8 pair of 40/0.15 um devices. The pair's tail
carries about 2.8 mA, and 300 ohm res_high_po loads drive 100 fF of mixer gate and 30 fF of
wiring on each output.

The drawn core is shown in `tetlo_core.png`.

![Layout of tetlo_core](tetlo_core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| ibias | input | 200 uA sunk by the bench; the reference branch conducts with `en` low too |
| en | input | CMOS enable; low turns off the core, the buffer and the tuning bias |
| band | input | static; high switches the bank in (band 1, low band) |
| vtune | input | 0.2 to 1.6 V; the frequency rises with `vtune` |
| tank_p, tank_n | analog | tank nodes, to the external coil whose centre tap is on `vdd` |
| lo_p, lo_n | output | differential LO into the mixer gates |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| Bias current | 200 uA sunk at `ibias`, source impedance 1 Mohm in parallel with 0.5 pF |
| Enable | CMOS level, driven through 500 ohm with a 100 ps edge in the benches |
| Tuning voltage | 0.2 to 1.6 V |
| Coil | 4 nH differential, two 2 nH halves with 3.066 ohm each (Q 10 at 2.44 GHz), centre tap on `vdd` |
| LO load | 100 fF of mixer gate and 30 fF of wiring on each output |

The benches run at three corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |

## Characteristics

The figures below come from this run:

> {{label}}

Each table names the bench that printed it and the netlist it was taken from. Figures
marked as extracted layout are simulated on {{netlist tetlo}}. Figures marked as model come
from `tetlo_vco` in Icarus, with its parameters taken from the model bench's block runs at
the same corner. The phase noise figures are estimates. Unless a table says otherwise,
"band 0, 0.2 V" is the run at `band` low and `vtune` 0.2 V.

### Tuning

![Frequency against vtune](tuning.png)

The lines are the model, the dots the settled block transients of the model bench at
{{modelcorners}}, and the squares the whole circuit at the band ends at every corner.
Band 0 is the upper pair of curves.

| Band | vtune | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) |
|---|---|---|---|---|
| 0 | 0.2 V | {{corners osc band_0_vtune_0.2 freq_ghz 4}} |
| 0 | 1.6 V | {{corners osc band_0_vtune_1.6 freq_ghz 4}} |
| 1 | 0.2 V | {{corners osc band_1_vtune_0.2 freq_ghz 4}} |
| 1 | 1.6 V | {{corners osc band_1_vtune_1.6 freq_ghz 4}} |

Source: {{origin tetlo}}, osc bench, whole circuit from `en` to a settled oscillation.

| Band coverage | tt | ss_cold | ff_hot |
|---|---|---|---|
| Lowest frequency of the two bands (GHz) | {{corners tune - bottom_ghz 4}} |
| Highest frequency of the two bands (GHz) | {{corners tune - top_ghz 4}} |
| Overlap of the two bands (MHz) | {{corners tune - overlap_mhz 3}} |

Source: {{origin tetlo}}, tune bench, settled transients at both bands and `vtune` ends.

At tt, `vtune` 0.9 V and band 0 the whole circuit runs at {{fig osc tt freq_ghz 4}} GHz
(osc bench, {{origin tetlo}}).

The block transients of the model bench give the frequency at each tuning point.

{{points block}}

Source: {{origin tetlo}}, model bench, settled block transients.

### VCO gain

![VCO gain against vtune](vco_gain.png)

The gain is the difference between adjacent block points, given at the middle of each
step. Most of the tuning lies between 0.4 and 1.0 V, and the gain falls nearly to zero
toward 1.6 V. The varactor gate tap sits low so that the gate oxide stays within 1.98 V at
`vtune` 1.6 V, which moves the capacitance step to the lower half of the range.

{{points gain}}

Source: {{origin tetlo}}, model bench, settled block transients.

### Supply current

| Supply current, enabled (mA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| band 0, 0.2 V | {{corners osc band_0_vtune_0.2 idd_ma 3}} |
| band 0, 1.6 V | {{corners osc band_0_vtune_1.6 idd_ma 3}} |
| band 1, 0.2 V | {{corners osc band_1_vtune_0.2 idd_ma 3}} |
| band 1, 1.6 V | {{corners osc band_1_vtune_1.6 idd_ma 3}} |

With `en` low the reference branch still conducts the bench current. The IP then draws the
following, read before `en` rises.

| Disabled state | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current beyond the reference branch (uA) | {{corners osc - idd_off_ua 3}} |
| Level of `ibias` (V) | {{corners osc - ibias_off_v 3}} |

Source: {{origin tetlo}}, osc bench.

### Start-up

Start-up is the time from the `en` edge to 90% of the final LO amplitude.

| Start-up (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| band 0, 0.2 V | {{corners osc band_0_vtune_0.2 startup_ns 3}} |
| band 0, 1.6 V | {{corners osc band_0_vtune_1.6 startup_ns 3}} |
| band 1, 0.2 V | {{corners osc band_1_vtune_0.2 startup_ns 3}} |
| band 1, 1.6 V | {{corners osc band_1_vtune_1.6 startup_ns 3}} |

Source: {{origin tetlo}}, osc bench.

### Output swing and harmonics

| Differential LO swing (Vpp) | tt | ss_cold | ff_hot |
|---|---|---|---|
| band 0, 0.2 V | {{corners osc band_0_vtune_0.2 lo_vpp 3}} |
| band 0, 1.6 V | {{corners osc band_0_vtune_1.6 lo_vpp 3}} |
| band 1, 0.2 V | {{corners osc band_1_vtune_0.2 lo_vpp 3}} |
| band 1, 1.6 V | {{corners osc band_1_vtune_1.6 lo_vpp 3}} |

| Tank amplitude, peak, smaller of the two nodes (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| band 0, 0.2 V | {{corners osc band_0_vtune_0.2 tank_amp_v 3}} |
| band 0, 1.6 V | {{corners osc band_0_vtune_1.6 tank_amp_v 3}} |
| band 1, 0.2 V | {{corners osc band_1_vtune_0.2 tank_amp_v 3}} |
| band 1, 1.6 V | {{corners osc band_1_vtune_1.6 tank_amp_v 3}} |

| Harmonics of the LO output (dBc) | tt | ss_cold | ff_hot |
|---|---|---|---|
| second, band 0, 0.2 V | {{corners osc band_0_vtune_0.2 h2_dbc 3}} |
| second, band 0, 1.6 V | {{corners osc band_0_vtune_1.6 h2_dbc 3}} |
| second, band 1, 0.2 V | {{corners osc band_1_vtune_0.2 h2_dbc 3}} |
| second, band 1, 1.6 V | {{corners osc band_1_vtune_1.6 h2_dbc 3}} |
| third, band 0, 0.2 V | {{corners osc band_0_vtune_0.2 h3_dbc 3}} |
| third, band 0, 1.6 V | {{corners osc band_0_vtune_1.6 h3_dbc 3}} |
| third, band 1, 0.2 V | {{corners osc band_1_vtune_0.2 h3_dbc 3}} |
| third, band 1, 1.6 V | {{corners osc band_1_vtune_1.6 h3_dbc 3}} |

Source: {{origin tetlo}}, osc bench.

### Phase noise

ngspice has no periodic noise analysis, so the phase noise is estimated in two ways. The
noise bench runs `.noise` of the tank current and applies Leeson's expression with the
coil's Q to the carrier of a settled transient. The closein bench steps each low-frequency
noise source of the oscillating circuit, reads the frequency shift per unit of the source,
and sums the shifts weighted by each source's own density. That sum holds only the sources
that move the frequency, so the bench adds the carrier's own white noise as a 1/f^2 part,
Leeson's expression with the thermal noise factor from a `.noise` run of its own at the
operating point. The total of the two parts is the close-in figure at audio offsets. The
held figures are the same core with the level node `gl` of each half held at its bias
through a bench-only hold, which stands in for a core without the loop, in the way that the
CCNF paper compares its core with a conventional one (Section III, Table 1). All figures
are at `vtune` 0.9 V.

![Phase noise against offset](phase_noise.png)

The plot is at tt in band 0. Below the loop's crossover the closein total is the figure that
holds, and the Leeson estimate is kept for 1 MHz.

| Total close-in phase noise (dBc/Hz, dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 kHz, band 0, CCNF | {{corners closein band_0_vtune_0.9 pn_total_10khz_dbchz 3}} |
| 10 kHz, band 0, gates held | {{corners closein band_0_vtune_0.9 pn_total_10khz_held_dbchz 3}} |
| 100 kHz, band 0, CCNF | {{corners closein band_0_vtune_0.9 pn_total_100khz_dbchz 4}} |
| 100 kHz, band 0, gates held | {{corners closein band_0_vtune_0.9 pn_total_100khz_held_dbchz 4}} |
| 10 kHz, band 1, CCNF | {{corners closein band_1_vtune_0.9 pn_total_10khz_dbchz 3}} |
| 10 kHz, band 1, gates held | {{corners closein band_1_vtune_0.9 pn_total_10khz_held_dbchz 3}} |
| CCNF benefit in the total at 10 kHz, band 0 | {{corners closein band_0_vtune_0.9 ccnf_total_db 3}} |
| CCNF benefit in the total at 10 kHz, band 1 | {{corners closein band_1_vtune_0.9 ccnf_total_db 3}} |

| Parts of the total (dBc/Hz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Carrier 1/f^2 part at 10 kHz, band 0 | {{corners closein band_0_vtune_0.9 pn_carrier_10khz_dbchz 3}} |
| Carrier 1/f^2 part at 10 kHz, band 1 | {{corners closein band_1_vtune_0.9 pn_carrier_10khz_dbchz 3}} |
| Sensitivity sum at 10 kHz, band 0, CCNF | {{corners closein band_0_vtune_0.9 pn_fm_10khz_dbchz 3}} |
| Sensitivity sum at 10 kHz, band 0, gates held | {{corners closein band_0_vtune_0.9 pn_fm_10khz_held_dbchz 3}} |
| Sensitivity sum at 100 kHz, band 0, CCNF | {{corners closein band_0_vtune_0.9 pn_fm_100khz_dbchz 4}} |
| Sensitivity sum at 100 kHz, band 0, gates held | {{corners closein band_0_vtune_0.9 pn_fm_100khz_held_dbchz 4}} |
| Sensitivity sum at 10 kHz, band 1, CCNF | {{corners closein band_1_vtune_0.9 pn_fm_10khz_dbchz 3}} |
| Sensitivity sum at 10 kHz, band 1, gates held | {{corners closein band_1_vtune_0.9 pn_fm_10khz_held_dbchz 3}} |

| Low-frequency sources at 10 kHz (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| CCNF benefit on the low-frequency sources, band 0 | {{corners closein band_0_vtune_0.9 ccnf_closein_db 3}} |
| CCNF benefit on the low-frequency sources, band 1 | {{corners closein band_1_vtune_0.9 ccnf_closein_db 3}} |
| Varactor-gate bias below the core, band 0 | {{corners closein band_0_vtune_0.9 varactor_below_core_db 3}} |
| Varactor-gate bias below the core, band 1 | {{corners closein band_1_vtune_0.9 varactor_below_core_db 3}} |

Source: {{origin tetlo}}, closein bench, estimates. The carrier part is the same with the
gates held, since the loop barely moves the carrier-band noise. The row ccnf_closein, the
benefit on the low-frequency sources, is {{status ccnf_closein}}, and the row
varactor_bias_share is {{status varactor_bias_share}}. The sources' shares at each corner
are tabled in `doc/phase_noise.rst`.

| Leeson estimate (dBc/Hz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 MHz offset, CCNF | {{corners noise - pn_1mhz_dbchz 4}} |
| 1 MHz offset, gates held | {{corners noise - pn_1mhz_held_dbchz 4}} |
| 10 kHz offset, CCNF | {{corners noise - pn_10khz_dbchz 3}} |
| 10 kHz offset, gates held | {{corners noise - pn_10khz_held_dbchz 3}} |

Source: {{origin tetlo}}, noise bench, band 0, estimates. The stretch row at 1 MHz is
{{status phase_noise_1mhz}}, and the stretch row at 10 kHz is {{status phase_noise_10khz}}.

### CCNF

The ccnf bench injects a slow current staircase into `s` (and into `t`) of both halves and
reads the frequency shift per uA, with the loop and with each level node held. The
suppression is the held shift over the shift with CCNF. Where the held shift lies under
eight times the run's resolution and the CCNF shift above that limit, the suppression is
given as an upper bound, 20 log(8 x resolution / CCNF shift), and the table reads "at
most". A current at `s` reaches Rr as the channel current does, so a loop that samples the
source current cannot hold the channel against it to first order, and both suppression
rows are out of reach. The noise ratio compares the low-frequency tank current noise at
10 kHz with the gates held and with the loop.

| CCNF figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shift for a current at `s`, gates held (Hz/uA) | {{corners ccnf - held_hz_per_ua_s 3}} |
| Shift for a current at `s`, CCNF (Hz/uA) | {{corners ccnf - ccnf_hz_per_ua_s 3}} |
| Suppression at `s` (dB) | {{corners ccnf - suppression_s_db 3 upper_bound_s}} |
| Shift for a current at `t`, gates held (Hz/uA) | {{corners ccnf - held_hz_per_ua_t 3 noted}} |
| Shift for a current at `t`, CCNF (Hz/uA) | {{corners ccnf - ccnf_hz_per_ua_t 3 noted}} |
| Suppression at `t` (dB) | {{corners ccnf - suppression_t_db 3 noted}} |
| Held-over-CCNF noise ratio at 10 kHz (dB) | {{corners noise - ccnf_noise_db 2}} |
| Loop phase margin (deg) | {{corners loop - pm_deg 3}} |
| Low-frequency loop gain (dB) | {{corners loop - t_dc_db 3}} |

Notes printed by the ccnf bench:

{{notes ccnf}}

Source: {{origin tetlo}}, ccnf, noise and loop benches. The suppression row at `s` is
{{status ccnf_suppression}}, the row over the mismatch samples is
{{status ccnf_suppression_mismatch}}, and the noise ratio row is {{status ccnf_noise}}.

| Negative conductance over tank loss | tt | ss_cold | ff_hot |
|---|---|---|---|
| Whole IP, worst of both bands and `vtune` ends | {{corners negres - ratio 3}} |
| Core alone with estimated loads | {{corners core - negres_ratio 3}} |

Source: {{origin tetlo}}, negres bench, and {{origin tetlo_core}} of `tetlo_core`, core bench.

### Device voltages

The thin-oxide devices are held to 1.98 V, the 1.8 V rating plus 10%.

| Largest voltage (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| M1 drain-gate, band 0, 0.2 V | {{corners osc band_0_vtune_0.2 m1_vdg_max_v 3}} |
| M1 drain-gate, band 0, 1.6 V | {{corners osc band_0_vtune_1.6 m1_vdg_max_v 3}} |
| M1 drain-gate, band 1, 0.2 V | {{corners osc band_1_vtune_0.2 m1_vdg_max_v 3}} |
| M1 drain-gate, band 1, 1.6 V | {{corners osc band_1_vtune_1.6 m1_vdg_max_v 3}} |
| M1 drain-source, band 0, 0.2 V | {{corners osc band_0_vtune_0.2 m1_vds_max_v 3}} |
| M1 drain-source, band 0, 1.6 V | {{corners osc band_0_vtune_1.6 m1_vds_max_v 3}} |
| M1 drain-source, band 1, 0.2 V | {{corners osc band_1_vtune_0.2 m1_vds_max_v 3}} |
| M1 drain-source, band 1, 1.6 V | {{corners osc band_1_vtune_1.6 m1_vds_max_v 3}} |
| Varactor oxide, worst of both bands and ends | {{corners tune - var_oxide_max_v 3}} |

The bank plates must not fall far enough below vss to forward-bias the switch junctions.

| Lowest bank plate level (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst of both bands and ends | {{corners tune - plate_min_v 2}} |

Source: {{origin tetlo}}, osc bench (M1) and tune bench (varactor and bank).

### Area

The drawn core `tetlo_core` covers {{report tetlo_core tetlo_core.area_um2 5}} um2 and
carries {{report tetlo_core tetlo_core.wiring_fF 4}} fF of extracted wiring capacitance.
Its DRC reads "{{check tetlo_core drc tetlo_core}}" and its LVS reads
"{{check tetlo_core lvs tetlo_core}}". The bias and the buffer are not drawn.

Source: {{origin tetlo_core}}, the `tetlo_core` configuration.

### Model agreement

The model bench compares `tetlo_vco` in Icarus with the whole circuit at both ends of each
band at tt. The core capacitance is that of the drawn core with its tuning network alone,
read once by AC analysis at the operating point and once from the settled block transient.

| Band end | Model (GHz) | Transistors (GHz) | Core C, AC (fF) | Core C, transient (fF) |
|---|---|---|---|---|
| band 0, 0.2 V | {{fig model tt f_model_b0_lo_ghz 4}} | {{fig model tt f_circuit_b0_lo_ghz 4}} | {{fig model tt c_ac_b0_lo_ff 4}} | {{fig model tt c_tran_b0_lo_ff 4}} |
| band 0, 1.6 V | {{fig model tt f_model_b0_hi_ghz 4}} | {{fig model tt f_circuit_b0_hi_ghz 4}} | {{fig model tt c_ac_b0_hi_ff 4}} | {{fig model tt c_tran_b0_hi_ff 4}} |
| band 1, 0.2 V | {{fig model tt f_model_b1_lo_ghz 4}} | {{fig model tt f_circuit_b1_lo_ghz 4}} | {{fig model tt c_ac_b1_lo_ff 4}} | {{fig model tt c_tran_b1_lo_ff 4}} |
| band 1, 1.6 V | {{fig model tt f_model_b1_hi_ghz 4}} | {{fig model tt f_circuit_b1_hi_ghz 4}} | {{fig model tt c_ac_b1_hi_ff 4}} | {{fig model tt c_tran_b1_hi_ff 4}} |

The worst of the four band ends differs by {{fig model tt error_pct 2}}% from the
transistors, and the model agreement row is {{status model_agreement}}. Linear
interpolation between the tuning points adds an estimated {{fig model tt interp_pct 2}}% at
most.

| Model figure at tt | band 0, 0.2 V | band 0, 1.6 V | band 1, 0.2 V | band 1, 1.6 V |
|---|---|---|---|---|
| Settled differential tank amplitude, peak (V) | {{fig model tt amp_b0_lo_v 3}} | {{fig model tt amp_b0_hi_v 3}} | {{fig model tt amp_b1_lo_v 3}} | {{fig model tt amp_b1_hi_v 3}} |
| Block start-up (ns) | {{fig model tt startup_b0_lo_ns 3}} | {{fig model tt startup_b0_hi_ns 3}} | {{fig model tt startup_b1_lo_ns 3}} | {{fig model tt startup_b1_hi_ns 3}} |
| Supply sensitivity (MHz/V) | {{fig model tt fvdd_b0_lo_mhz_per_v 3}} | {{fig model tt fvdd_b0_hi_mhz_per_v 3}} | {{fig model tt fvdd_b1_lo_mhz_per_v 3}} | {{fig model tt fvdd_b1_hi_mhz_per_v 3}} |
| Temperature sensitivity (kHz/C) | {{fig model tt ftemp_b0_lo_khz_per_c 3}} | {{fig model tt ftemp_b0_hi_khz_per_c 3}} | {{fig model tt ftemp_b1_lo_khz_per_c 3}} | {{fig model tt ftemp_b1_hi_khz_per_c 3}} |

The LO amplitude is {{fig model tt lo_gain 3}} of the tank amplitude (buffer block run).

Source: model bench at tt. The model and transistor frequencies are from the model and from
the {{origin tetlo}}. The capacitances, amplitudes and start-up are from block runs of the
{{origin tetlo}}, and the sensitivities from the model's coefficients.

## Band-select calibration

`tetlo_bandcal` chooses the band by reach. After reset, or on a rising edge of `start`, it
raises `vtune_hold`, so that the PLL's loop filter holds vtune at 0.3 V (`vtune_high` low)
and then at 1.5 V (`vtune_high` high), in band 0 and then in band 1. At each of the four
levels it waits SETTLE reference cycles and counts the divider's output over WINDOW
reference cycles. A band's margin is the smaller of target minus its low count and its high
count minus target. The band with the larger margin is chosen (a tie goes to band 0),
`vtune_hold` falls and `done` rises. `fail` rises with `done` when neither band holds the
target, or when a band's counts are saturated, zero or closer than MIN_SPAN. A `start` edge
during a run drops `done` within three reference cycles and starts again.

The counter is clocked by `div_out` itself, because the divided LO runs about as fast as
the reference, and its window enable crosses into that domain through two flip-flops. The
count is read in the reference domain READ_WAIT cycles after the window closes, when it no
longer moves. `start` and the release of `rst_n` are synchronised in each domain.

| Pin | Direction | Function |
|---|---|---|
| clk_ref | input | reference clock, 32 MHz |
| div_out | input | PLL divider output, asynchronous to `clk_ref` (divider ratio 75 during calibration) |
| rst_n | input | reset, asserted asynchronously, released synchronously in each domain |
| start | input | a rising edge starts a calibration |
| target[12:0] | input | count of the wanted channel, round(f / 585.9375 kHz) |
| band | output | chosen band, to the IP's `band` pin |
| vtune_hold, vtune_high | output | hold request to the loop filter, and which of the two levels |
| done | output | calibration finished |
| fail | output | no band holds the target, or the counts are implausible |

| Parameter | Value |
|---|---|
| WINDOW | 4096 reference cycles (128 us); one count is 585.9375 kHz of LO |
| SETTLE | 2048 reference cycles (64 us), over six time constants of a 10 us loop filter |
| COUNT_WIDTH | 13 bits, saturating (2.8 GHz reads 4779) |
| MIN_SPAN | 16 counts |
| READ_WAIT | 16 reference cycles |
| Run time | 24 643 reference cycles (0.77 ms) from `start` to `done` |

| Logic bench (Icarus) | Value |
|---|---|
| Channel runs (79 channels, 7 parameter sets) | {{fig bandcal tt channels 3}} |
| Failures over the channel sweep | {{fig bandcal tt sweep_failures}} |
| Failures over the sequence cases | {{fig bandcal tt sequence_failures}} |
| Unknown outputs after reset | {{fig bandcal tt unknown_outputs}} |
| Largest counter error against the frequency in its window (counts) | {{fig bandcal tt counter_error_max 3}} |
| Largest settling error at a hold level (counts) | {{fig bandcal tt settle_error_max 3}} |

Source: bandcal bench, `tetlo_bandcal` with the model `tetlo_vco`, a behavioural divider and
an RC loop filter in Icarus, on the model parameters of tt, ss_cold and ff_hot generated by
the model bench of the CI run on commit 65cdd8b and on the tt set with its band ends moved by
-4, -2, +2 and +4%. The row bandcal_failures is {{status bandcal_failures}}.

| Calibration on each corner's model | tt | ss_cold | ff_hot |
|---|---|---|---|
| Channels whose chosen band does not reach them | {{corners model - cal_failures}} |
| Model against transistors at the hold levels (%) | {{corners model - hold_error_pct 2}} |
| Overlap of the bands at the hold levels (MHz) | {{corners model - hold_overlap_mhz 3}} |
| Smallest channel coverage at the hold levels (MHz) | {{corners model - hold_coverage_mhz 3}} |
| Lowest channel vtune (V) | {{corners model - channel_vtune_min_v 3}} |
| Highest channel vtune (V) | {{corners model - channel_vtune_max_v 3}} |
| Smallest VCO gain at a channel (MHz/V) | {{corners model - channel_gain_min_mhz_per_v 3}} |
| Largest VCO gain at a channel (MHz/V) | {{corners model - channel_gain_max_mhz_per_v 3}} |
| Gain spread over the channels | {{corners model - channel_gain_spread 3}} |

Source: model bench at each corner, the calibration logic in Icarus on the parameters that
the same run takes from the {{origin tetlo}}, and whole-circuit runs at vtune 0.3 and 1.5 V.
The row bandcal_corners is {{status bandcal_corners}}, the row model_hold_agreement is
{{status model_hold_agreement}}, and the row channel_vtune is {{status channel_vtune}}.

The channels in the band that the calibration picks, with the vtune where the model's
curve meets each channel and the VCO gain there:

{{channels}}

| Routed logic (sky130_fd_sc_hd, stock OpenROAD flow) | Value |
|---|---|
| Cells, without fill and tap cells | {{fig flow tt cells}} |
| Core area (um2) | {{fig flow tt area_um2 4}} |
| Routing and antenna violations | {{fig flow tt violations}} |
| Worst setup slack, slow corner (ns) | {{fig flow tt setup_slack_slow_ns 3}} |
| Worst hold slack, slow corner (ns) | {{fig flow tt hold_slack_slow_ns 3}} |
| Worst setup slack, fast corner (ns) | {{fig flow tt setup_slack_fast_ns 3}} |
| Worst hold slack, fast corner (ns) | {{fig flow tt hold_slack_fast_ns 3}} |
| Unconstrained endpoints | {{fig flow tt unconstrained_endpoints}} |

Source: flow bench, `flow/run.tcl`, with `clk_ref` at 32 MHz and `div_out` at 50 MHz, a 5%
derate, and one corner's library (ss 100 C 1.60 V, ff -40 C 1.95 V) loaded at a time.

## Specification rows

The verdict of the run is {{verdict tetlo}} for the whole circuit and
{{verdict tetlo_core}} for the drawn core. "tt" gives the figure at tt, over both bands and
`vtune` ends or over the mismatch samples where the row has them. The worst corner is
signoff's own pick over every corner. A stretch row gates nothing and is printed as met or
missed. A binding row that fails is printed as unmet.

{{results}}
