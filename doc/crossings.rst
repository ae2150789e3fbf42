Crossings
=========

The three corners of the sign-off (tt; ss, -20 C, 1.7 V with high resistors and
capacitors; ff, 85 C, 1.9 V with low ones) do not reach every combination that the
specification's ranges allow. ``make crossings`` runs the shortest bench of each block once,
outside CI, at six more corners from ``crossings/tetlo.toml``. That file includes the
sign-off configuration, so each crossing is judged on the same rows.

=================  =======  ===========  ======  ============  ============================
Crossing           Process  Temperature  Supply  R and C       What it probes
=================  =======  ===========  ======  ============  ============================
ss_cold_1v9        ss       -20 C        1.9 V   high          slow and cold at high supply
ff_hot_1v7         ff       85 C         1.7 V   low           fast and hot at low supply
ff_cold_1v9        ff       -20 C        1.9 V   low           largest tank amplitude
ff_hot_1v7_high    ff       85 C         1.7 V   high          lowest Id1 (ratio)
ss_cold_1v9_low    ss       -20 C        1.9 V   low           oxide, MIM and MOS apart
ss_hot_1v7_high    ss       85 C         1.7 V   high          lowest band bottom
=================  =======  ===========  ======  ============  ============================

First cut
---------

The first cut was run at the crossings before anything was re-sized, with
``signoff sim crossings/tetlo.toml negres --corner NAME`` and ``signoff sim
crossings/tetlo.toml osc --corner NAME --samples 0`` on commit b31fbaa (schematic with
estimated wire loads). Amplitude, drain-gate voltage, start-up, swing and H3 are the worst
over vtune 0.9 V and the four tuning ends. Id1 is from a hand operating-point deck at vtune
0.9 V, band 0, without oscillation.

===============  =====  ===============  ==========  =============  ===========  ========  ========
Crossing         Ratio  Tank (V a side)  M1 Vdg (V)  Start-up (ns)  Swing (Vpp)  H3 (dBc)  Id1 (mA)
===============  =====  ===============  ==========  =============  ===========  ========  ========
ss_cold_1v9      3.46   0.47 to 0.56     1.900       26.1           0.776        -39.0     1.58
ff_hot_1v7       3.01   0.55 to 0.64     1.784       18.7           0.618        -38.4     1.58
ff_cold_1v9      4.74   0.70 to 0.80     2.214       15.8           0.969        -27.9     2.05
ff_hot_1v7_high  2.34   0.34 to 0.42     1.698       28.5           0.470        -41.5     1.17
ss_cold_1v9_low  4.32   0.73 to 0.82     2.122       17.3           0.869        -31.6     2.12
ss_hot_1v7_high  2.47   0.36 to 0.44     1.700       32.2           0.550        -44.0     1.21
===============  =====  ===============  ==========  =============  ===========  ========  ========

The drain-gate figure of that run is the largest over the whole record of the p half, so
at 1.9 V it includes the off state (1.900 V at ss_cold_1v9 is vdd over a gate at 0 V). The
cold 1.9 V crossings with low resistors and capacitors carry M1's oxide past 1.98 V, and
the hot 1.7 V crossing with high ones has the least ratio. Both cases led to the core's
re-size (larger source-divider share and lower Rr, in the design review as R14).

Present design
--------------

The crossing benches were run as ``make crossings`` runs them, on a copy of the working tree
whose netlists, layout and osc, tune and negres benches are those of commit 7591bd2 (the
slow loop with the 0.43 kohm varactor-gate bias), with the drawn core extracted and its
fingers merged, as in the sign-off. Every row of the sign-off
configuration that applies at a crossing is met at all six. Frequencies and M1's
drain-gate voltage are the worst over the four tuning ends.

=================  =====  ===========  ========  =========  ==========  ========  =====  ======
Crossing           Ratio  Bottom       Top       Overlap    M1 Vdg (V)  Start-up  Swing  H3
                          (GHz)        (GHz)     (MHz)                  (ns)      (Vpp)  (dBc)
=================  =====  ===========  ========  =========  ==========  ========  =====  ======
ss_cold_1v9        3.01   2.165        2.545     44.0       1.252       79.0      0.552  -43.2
ff_hot_1v7         2.65   2.339        2.698     50.3       1.415       52.7      0.448  -42.8
ff_cold_1v9        4.50   2.350        2.722     61.9       1.832       41.1      0.769  -33.5
ff_hot_1v7_high    2.04   2.164        2.538     32.3       1.063       76.9      0.324  -44.1
ss_cold_1v9_low    3.74   2.341        2.707     62.2       1.707       52.8      0.656  -37.2
ss_hot_1v7_high    2.13   2.161        2.529     34.2       0.974       93.6      0.375  -47.9
=================  =====  ===========  ========  =========  ==========  ========  =====  ======

The hot 1.7 V crossings with high resistors are now the tightest: the ratio at
ff_hot_1v7_high is 2.04 against 2 and its swing 0.324 against 0.3 Vpp, where the fast loop
read 2.21 and 0.368 (commit 40129ce). The lower varactor-gate bias takes about 14% of the
ratio at tt through tank loss (doc/attempts.rst, varactor_bias_share), and the hot, high-R
crossing has the least current in M1. The band bottom at ff_cold_1v9 (2.350 against 2.38
GHz), the band top at ss_hot_1v7_high (2.529 against 2.50 GHz) and M1's drain-gate voltage
at ff_cold_1v9 (1.832 against 1.98 V) keep margins like those of the fast loop. The supply
current beyond the reference with en low is at most 3.4 uA (ff_hot_1v7). No case failed,
so no crossing is kept as a row of its own.

The fast loop's crossing run on commit 40129ce read:

=================  =====  ===========  ========  =========  ==========  ========  =====  ======
Crossing           Ratio  Bottom       Top       Overlap    M1 Vdg (V)  Start-up  Swing  H3
                          (GHz)        (GHz)     (MHz)                  (ns)      (Vpp)  (dBc)
=================  =====  ===========  ========  =========  ==========  ========  =====  ======
ss_cold_1v9        3.13   2.163        2.552     43.7       1.440       15.8      0.595  -41.2
ff_hot_1v7         2.90   2.337        2.705     50.7       1.506       12.6      0.476  -40.7
ff_cold_1v9        4.74   2.353        2.733     58.6       1.896       9.6       0.779  -33.1
ff_hot_1v7_high    2.21   2.161        2.542     33.5       1.227       18.3      0.368  -41.9
ss_cold_1v9_low    3.94   2.341        2.717     61.7       1.746       11.3      0.668  -37.2
ss_hot_1v7_high    2.29   2.155        2.530     35.9       1.129       20.1      0.426  -45.1
=================  =====  ===========  ========  =========  ==========  ========  =====  ======
