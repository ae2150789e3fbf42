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
-----------------------------------------------------------

With Cx at 1.4 pF the gate followed the opposite tank node almost one to one, and the
drain-gate voltage of M1 reached 2.14 V at tt and 2.40 V at ff_hot in exploration
transients. Cx was cut to 0.66 pF and Rr raised to 337 ohm, which brought it to 1.93 V at
ff_hot in the same exploration. In the whole circuit the osc bench still reads 2.03 V at
ff_hot, band 0, vtune 1.6 V (``signoff sim signoff/tetlo.toml osc --corner ff_hot``). The
corner work below closed it.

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
trim is a MIM, which moves with the MIM corner. The corner work below closed it.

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

Corners and the drawn core
==========================

Drain-gate figure read in the off state
---------------------------------------

The first osc deck took M1's largest drain-gate voltage over the whole record, which with en
low is vdd over a gate at 0 V (1.8 V at tt), so the running stress was hidden under the
supply. The figure is now measured in ``meas/osc.tcl`` from the end of each half's gate ramp,
and the worse half is taken. The off state never exceeds vdd.

Oxide at the cold 1.9 V crossings
---------------------------------

On the first cut M1's drain-gate voltage reached 2.21 V at ff_cold_1v9 and 2.12 V at
ss_cold_1v9_low, where low resistors raise Id1 and the tank amplitude. A smaller Cx or a
larger Rt cost ratio faster than they cut the stress (a 100 ohm Rt raised Id1 through M3's
body effect). Raising the source-divider share from 0.27 to 0.42 cut the amplitude per mA by
about 20% for 4 to 7% of ratio, and a lower Rr bought the ratio back. A first version of
that fix looked better than it was because it also lowered the frequency by 3.7%, which
raises the coil loss. It was judged again at the same frequency.

Gate-load noise plateau
-----------------------

With 20 kohm gate loads and Rr at 271 ohm, M3 ran at about 20 uA and its shot noise raised
the core's current noise from 1 to 40 MHz above twice the carrier-band level. The noise
measurement's flicker-corner rule then read 70.8 MHz and the 1 MHz estimate fell to
-101.9 dBc/Hz. The gate loads are 8.1 kohm, which runs M3 near 50 uA. Below about 8 kohm M3
rectifies too little of the carrier on ``s`` to hold the amplitude at the cold 1.9 V
crossings.

Loop margin read a full turn high
---------------------------------

When T started at +180 deg instead of -180 deg, ``loop::analyse`` read the margin 360 deg
high, and one RC variant printed 388 deg. A positive starting phase is now taken 360 deg
lower, so a lag past the start reads as lost margin, and a test covers that case.

Large feedback device and the loop margin
-----------------------------------------

M3 at 4 to 16 times M1's gate area lowered its flicker noise but took the loop's margin
from 74 deg to 46 deg (1200/0.6 um) and to 15 to 20 deg (280/2.6 um), because the lag grows
with M3's length. ``ccnf_noise`` stays unmet (attempts record).

Varactor gate past the oxide rating
-----------------------------------

The first cut's varactor gate reached 2.01 V from gate to body at vtune 1.6 V in the tuning
block deck, which had checked only gate to channel. With the gate tap at 0.86 of the
enabled rail and the varactor depleted, about 0.78 of the tank swing sits on the gate. The
tap is 0.70, and the tune bench prints both gate-to-channel and gate-to-body voltages.

Overlap at the slow hot crossing
--------------------------------

With the varactor tap at 0.65 the overlap fell to 17.7 MHz at ss_hot_1v7_high, because the
bank MIM grows about 14% at high capacitance while the varactor swing does not, and at ss the
varactor is not fully inverted at the trough of the swing. The tap went back to 0.70 and the
bank was cut.

Extracted parasitics far above the estimates
--------------------------------------------

The first extraction of the drawn core put the bands 4.7% (bottom) to 7.6% (top) below the
schematic at tt, and the negres ratio fell from 2.88 to 2.46. The first cut's estimates
(120 fF a tank node, 25 to 40 fF on the inner nodes) missed M1's interleaved source and
drain straps (about 100 fF from ``s`` to the tank), the varactor-gate routing (about 67 fF to
vss) and the MIM bottom plates. A larger source divider (Cf 1.37 pF) had added 0.155 pF a
side as well. The fix came from three sides: the varactor-gate and plate bias resistors were
moved next to their capacitors (about 30 fF less on each), the fixed trim was removed, and M1
was narrowed from 300 to 160 um, which removes its share of Cgs, Cgd, the drain junction and
the source straps and raised the band top at tt from 2.504 to 2.637 GHz without losing
ratio.

Extracted core too slow to simulate
-----------------------------------

Magic writes every finger as its own transistor, so the whole circuit on the extracted core
ran an osc transient in about 8 minutes against 40 s on the schematic. ``make extract`` now
merges the parallel fingers of the extracted netlist into multi-finger devices
(``scripts/merge_fingers.tcl``), which the models configuration simulates. The merged and
unmerged netlists gave 2.4101 and 2.4074 GHz at tt.

Slow varactor-gate bias
-----------------------

With 7.7 kohm at the varactor gate and the larger coupling capacitor, the gate bias settled
with about 25 ns, and the ccnf bench's first zero-level window (80 to 160 ns) read 224 kHz
above the later ones. Its resolution at ``s`` became 4 kHz/uA and the held shift failed the
8 x resolution rule. The bias resistors were halved (3.9 kohm at the gate), which brought
the resolution to 168 Hz/uA for 0.6% of negres ratio.

Choke hold off its bias on the schematic
----------------------------------------

On the schematic with the first cut's estimated wire loads, the held gate settled 5.5 mV
below the level measured with CCNF at tt, so the ccnf bench stopped with its hold check
there and at ff_hot. A trial on a scratch copy corrected each hold source once by its own
error, and the gate moved further off (from -5.5 to -9.9 mV): raising the hold source lowers
the gate, because the loop still acts through the hold's 400 ohm. The bench was left as it
is. The extracted core, on which the rows are judged, passes the check at every corner and
mismatch sample. A stiffer hold would change the reference of the ccnf row, so it is left
for a later review.

Layout
------

- The kit's MIM generator draws a metal4 strip for the bottom plate on the cell's +x side
  for a single capacitor, whatever ``bconnect`` says, and the bank's top-plate tap crossed
  it and shorted the bank to the tank. Top-plate taps now leave over the upper edge.
- The pfet ring's via stack was 0.27 um, under via2's 0.28 um minimum. It connected in the
  .mag, but no cut reached the GDS, and LVS on the GDS found the n-well open. The stack is
  0.5 um.
- A switch track with the wrong mirror sign, a band gate track short of its strap, and the
  n-side tail channel stopping at the p side's track height each left an open, found by LVS.
- Re-running the script loaded the previous run's cell and placed every device twice. The
  script now clears its output folder first.
- A trial with Rr drawn 46 um long shorted ``g_p`` to ``s_p``, found by LVS. That size was
  not used, and the script was not mended for it. Runs of the script at other sizes (M1 100
  to 360 um, M3 length 0.15 to 2 um, caps 8 to 30 um) found and fixed five more
  collisions.

Close-in noise and the slow loop
================================

Flicker corner set by a white plateau
-------------------------------------

The noise bench took as flicker corner the highest frequency below f0/10 where the
low-frequency tank current density exceeded twice the density near the carrier. With CCNF the
density between 1 and 40 MHz is a white plateau (M3's shot noise and the loop's peaking), and
that plateau set the corner, so the Leeson estimate charged the loop for white noise as if it
were flicker. The corner is now where the power-law part of a fit A f^-a + W below 1 MHz
meets the carrier density, and the white level (the fitted W or the mean excess between 1 and
40 MHz, whichever is larger) multiplies the noise factor by 1 + S_white/S_carrier. Both
definitions read the same raw files of ``signoff sim signoff/tetlo.toml noise --corner C -j 2``
on the drawn core before the slow loop (estimates in dBc/Hz):

==============  ==========  ========  =========  ==========  ============  ========  =========
Corner, mode    Old corner  Old 1MHz  Old 10kHz  New corner  White factor  New 1MHz  New 10kHz
==============  ==========  ========  =========  ==========  ============  ========  =========
tt CCNF         2512 kHz    -114.19   -55.62     1273 kHz    3.87 dB       -112.21   -54.69
tt held         1122 kHz    -116.35   -59.08     2232 kHz    1.26 dB       -113.27   -54.86
ss_cold CCNF    6310 kHz    -111.06   -51.69     994 kHz     4.49 dB       -112.22   -55.20
ss_cold held    1122 kHz    -116.42   -59.15     2333 kHz    1.10 dB       -113.36   -54.89
ff_hot CCNF     1995 kHz    -114.74   -56.49     1400 kHz    3.66 dB       -112.05   -54.36
ff_hot held     1000 kHz    -116.47   -59.44     1881 kHz    1.41 dB       -113.48   -55.31
==============  ==========  ========  =========  ==========  ============  ========  =========

With the old definition the 10 kHz estimate put CCNF 3.5 to 7.5 dB behind the held core; with
the fit the two differ by less than 1 dB on that core, and the CCNF penalty moves into the
white factor at 1 MHz, where it belongs.

Stiff hold on an oscillating core
---------------------------------

A bench hold with near zero resistance at low frequency (1.5 uH with 500 ohm across it, then
300 nH to the gate) makes the loop and noise benches' held reference clean: the held loop gain
at 10 kHz fell from 0.38, 0.19 and 0.60 with the old 400 ohm hold to under 0.002% of the free
one. In the oscillating ccnf transient the same hold stopped the bench at ss_cold (the hold
moved the gate by 3.6 mV) and, in hand runs of that deck at tt and ff_hot, the differential
peak grew from about 0.9 V to about 2.7 V within 200 ns while the hold sank 3 to 4.7 mA. The
core has no amplitude control of its own: with its gate bias fixed, M1's mean current
follows the source level, which follows the peak of the drive, so the fundamental grows with
the amplitude. CCNF is what holds the mean current. A series resistance restores a little
loop gain and with it a settled amplitude, but the held figure then depends on it (hand runs
of the ccnf deck at tt, site ``s``, on the drawn core before the slow loop):

=================  ====================  ==========  ===========
Series resistance  Held shift (Hz/uA)    Resolution  Suppression
=================  ====================  ==========  ===========
1 mohm             no settled state
100 ohm            under 8 x resolution
200 ohm            54904                 3484        15.9 dB
400 ohm            23588                 411         8.59 dB
=================  ====================  ==========  ===========

The transients (ccnf and closein) therefore closed the same hold through 400 ohm for a
while, which left 3.5% of the free loop gain in the held core at tt. With the hold moved to
the level node ``gl`` of the slow loop, behind Rd and the MOS capacitor, runs of
``signoff sim`` on scratch copies at tt settled through 100 ohm (0.86% left) and through 1
mohm, and the closein bench settled through 1 mohm at ss_cold and ff_hot too. Every bench
now closes the hold through 1 mohm. The held figures move with the series resistance (ccnf
at tt, site ``s``, slow-loop core with the first varactor bias): +3.0 dB through 400 ohm,
+8.3 dB through 100 ohm and +10.3 dB through 1 mohm.

Bench faults of the close-in work
---------------------------------

- A hold step tried in the loop deck started the tank, so the whole-circuit transient
  oscillated. Only the scratch copy was used, with 20 ohm across the tank.
- Gate means over a fixed 30 ns window carried 0.8 mV of carrier ripple at ff_hot, too much
  for a 1 mV hold check. Means over whole carrier cycles carry a few uV.
- The first closein windows of 10 ns beat the 5 ps time step against the carrier period into
  a 3 to 4 kHz ripple at tt, band 1, vtune 0.7 V, which read as an unsettled M1 step. The
  windows are 20 ns, and 5 ps against 2 ps agreed within 1% on the rail step.
- Segments of 70 to 110 ns left the varactor-gate tail in the next window at ff_hot, band 0.
  They are 80 to 140 ns, each zero level is held to the larger shift beside it, and a step or
  zero that still moves fails the run with its segment named.
- A Tcl concat split ``.options sparse`` over two lines of the operating-point deck, and
  ngspice stopped on the loose line.
- signoff empties its run folders on each run, so the first noise raw files of the corner
  comparison were lost; they were copied out after each later run.
- The datasheet first took any ``word: text`` line of a post log as the reason a run stopped,
  so a stray line such as a warning no longer failed the parse. It now takes only a line under
  the bench's own name (``ccnf: ...``), and a test holds a stray one to failing.

Slow-loop layout
----------------

- With the MOS capacitor at 80/20 um in two 40 um fingers, Magic's full rules reported
  "N-diff distance to P-tap must be < 15.0um": the shared middle strip lay about 20 um from the
  ring's taps. Each MOS-capacitor finger is now a one-finger part in its own ring, and the
  script stops on an M1 or M3 finger wider than 29 um.
- The new devices moved the Cx lines, so the planted fault's patch applied only with an
  offset. It was regenerated at the new lines with the same slip.

First slow-loop sizes
---------------------

The slow loop was first drawn at the sizes that the review's schematic copy used (M3 400/2 um,
a 50/20 um MOS capacitor, Rd 3.9 kohm, with the old Cf 1.37 pF, C2 0.72 pF and Rr 271 ohm).
M3's gate then loaded ``s`` with about 5 pF on top of C2, and without M3's RF current at the
gate the amplitude rose. The band top fell short at ss_cold and M1's drain-gate peak reached
2.14 V at ff_hot. M3 was cut to 300/2 um, C2 to 5/5 um (M3's gate now does its work), Cf to
1.17 pF, Rd to about 0.6 kohm, and Rr raised to 305 ohm. The runs of that search were lost
with the machine that made them, so the figures of the present core in these documents all
come from later runs.

Bench records too short for the slow loop
-----------------------------------------

The slow loop settles the amplitude over tens of nanoseconds, where the fast one took a few.
On the extracted core at tt (``signoff sim signoff/tetlo.toml closein --corner tt`` and
``model --corner tt``):

- The closein bench stopped in band 1 with the gates held because the M1 drain-to-source
  step moved 238 Hz between its last two windows against 98 Hz allowed. That segment is now
  120 ns long.
- The model bench stopped because its start-up record (80 ns) ended with the amplitude still
  moving 1.49% between the last two windows against 0.5%. The record is now 160 ns long,
  since start-up takes up to 101 ns at ss_cold. At ss_cold its 60 ns block runs then ended
  with the amplitude moving 0.55% (``model --corner ss_cold``), so the block, supply,
  temperature and whole-circuit runs are now 100 ns long.

Varactor-gate bias above the core
---------------------------------

The first closein run of the slow loop at tt (extracted core, band 0, vtune 0.9 V) put 73%
of the 10 kHz sum on the varactor-gate bias and 25% on M1 and M3: once the loop worked, the
bias's 3.9 kohm set the close-in noise, 4.5 dB above the core's own sources. Its thermal
noise moves each varactor as vtune does, so only a lower resistance helps. The bias is now
0.43 kohm at the same tap (attempts in doc/attempts.rst), for 1.2 mA of supply current and
1.6 dB at 1 MHz at tt. At ff_hot the varactor's C-V step lies nearer vtune 0.9 V and the bias
still leads (row varactor_bias_share, pending).

CI over its time
----------------

The first CI run of the slow loop (``.ci/run`` on a clean clone of commit 7591bd2) took 23.0
minutes against 20. Its sign-off kept all 8 cores busy for 17.7 minutes, and the ccnf
bench's 13 runs at a 2 ps step took 3284 s of the 7046 s of run time, the closein bench's 6
runs 1402 s on two threads each. The ccnf deck now steps at 5 ps, as the closein deck does,
and a run takes 95 s against about 250 s (``signoff sim signoff/tetlo.toml ccnf --corner C
--samples 0`` on a scratch copy, against the CI run). At tt and ss_cold the shifts at ``s``
moved by under 0.5% (held 2389.5 against 2401.3 Hz/uA, CCNF -13094 against -13119 Hz/uA at
tt; held -3519 against -3533 Hz/uA at ss_cold). At ff_hot, where the held shift is a small
difference of large amplitude and capacitance terms, it moved from 2392 to 2595 Hz/uA, 3.4
times the run's resolution, and the row from -10.3 to -9.4 dB. That row is out of reach in
the lock, and the step's error stays far inside its distance from the limit. The CI run on
a clean clone of commit f71bdb2, with the 5 ps step, took 17.5 minutes.

First ccnf segment read during start-up
---------------------------------------

The ccnf bench read each zero level over the second half of its segment. The first segment
also holds the start-up, 160 ns long, so its window began at 80 ns, and at ss_cold the slow
loop was still settling there. With CCNF its frequency read 1.75 MHz above the later zero
levels, which set the resolution at 35 kHz/uA, and with the gates held 31 kHz above them,
which set it at 629 Hz/uA. The held shift at ``s`` (-3519 Hz/uA) then lay under eight times
that resolution, and the bench gave no figure at ss_cold nor in any of ten mismatch samples
run there (``signoff sim signoff/tetlo.toml ccnf --corner ss_cold``). Every segment is now
read over the same window at its end, half the shortest segment (27.5 ns). The slopes do not
change, since the zero levels carry no weight in them. Read again from the raw files of
that run, the resolution at ss_cold is 148 Hz/uA, the held shift is resolved, and the row
reads -16.5 dB there and -15.8 to -18.4 dB over the ten samples. A tcltest holds a
staircase whose first segment starts 2 MHz high to its settled zero level.

Band-select calibration
=======================

Settle wait too short for the count check
-----------------------------------------

The first calibration waited 1024 reference cycles (32 us) at each hold level. With the
bench's 10 us loop filter the step from 1.5 to 0.3 V left up to 1.9 counts of settling error
in the low count, and 146 of 553 channel runs missed the check that each count lies within
one count of the model's frequency at its hold level, although every chosen band reached its
channel (``signoff sim signoff/tetlo.toml bandcal`` on the first cut). The wait is now 2048
cycles (64 us), and the largest settling error is 0.08 count.

Model between its table points at the hold levels
-------------------------------------------------

The model's capacitance table was taken every 0.2 V, so the hold level 0.3 V lay between two
points where the curve bends. At ss_cold the model read 0.385% above the transistors there
(``signoff sim signoff/tetlo.toml model --corner ss_cold``), against 0.4% allowed. The
table is now taken every 0.1 V, which puts both hold levels on table points, and the error at
ss_cold fell to 0.21%. The model bench takes 15 block runs per band instead of 8.
