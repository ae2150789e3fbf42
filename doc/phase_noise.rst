Close-in phase noise
====================

The Doppler beat lies at audio offsets, so the sensor's floor is set by the oscillator's
phase noise from about 1 to 100 kHz. Below the loop's crossover every low-frequency noise
source in the core acts on the carrier as a slow modulation of its frequency, and CCNF is
there to keep the switching devices' own flicker noise from doing so. The carrier's own
white noise adds a 1/f^2 part at every offset. The close-in figure is the total of the two,
both estimated by the closein bench. The noise bench's Leeson estimate is kept for 1 MHz.
None of these is a phase-noise simulation of the oscillating circuit.

Sensitivity estimate
--------------------

The closein bench runs the whole circuit with the core oscillating and settled, and steps
each low-frequency source slowly, one at a time, with zero levels between the steps. The
settled frequency of each level gives the shift per unit of the source, K_j, first with
the loop free and then with each level node ``gl`` held through the bench hold. Each source
has its own density S_j at the offset:

=====================  ===================================  ================================
Source                 Step                                 Density
=====================  ===================================  ================================
M1, M3                 threshold shift (delvto) of every    S_id/gm^2 of the device alone at
                       finger, found by its nets            its operating point
Gate load, Rd, Rr, Rt  current across the resistor          4kT/R
Varactor-gate bias     current across the tap's resistors   4kT/R of the tap
Bank-plate bias        current across the plate dividers    4kT/R of the divider
Enabled rail           voltage                              .noise of the rail at the op
=====================  ===================================  ================================

A MOSFET's flicker noise is a fluctuation of its threshold, which acts only while the channel
conducts, so M1 and M3 are stepped as thresholds. A drain-to-source current at M1 also flows
while M1 is cut off and does not act like flicker noise; it is printed as a cross-check and
enters no sum. The phase noise is

    L(df) = sum over j of n_j K_j^2 S_j(df) / (2 df^2)

with n_j = 2 for a source that sits in each half. A shift below the run's resolution (the
spread of the zero levels) is floored at it and marked with ``bound_<source> = 1``. The
estimate holds below the loop's crossover (8 to 23 MHz over the corners) and below the settling of
the bias nodes, which covers 10 and 100 kHz. The bench prints each source's share of the
10 kHz sum, ``pn_fm_10khz_dbchz`` and ``pn_fm_100khz_dbchz`` in both modes, the benefit
``ccnf_closein_db`` (held over CCNF at 10 kHz, row ccnf_closein) and how far the
varactor-gate bias lies below the core's own sources (row varactor_bias_share). It runs at
both bands at vtune 0.9 V.

Sources at the three corners
----------------------------

Shares of the 10 kHz sum in band 0 at vtune 0.9 V, with the loop free (CCNF) and with the
level nodes held, from the closein runs of the CI run on a clean clone of commit f71bdb2
(``.ci/run``, the same figures as ``signoff sim signoff/tetlo.toml closein --corner C``).
The CI run on commit 65cdd8b printed the same sums in every mode, corner and band.

==================  =======  =======  =======  =======  =======  =======
Source (%)          tt                ss_cold           ff_hot
------------------  ----------------  ----------------  ----------------
\                   CCNF     held     CCNF     held     CCNF     held
==================  =======  =======  =======  =======  =======  =======
M1 threshold        31.1     92.3     34.8     89.7     10.3     90.9
M3 threshold        55.7     7.1      62.5     9.9      25.6     6.7
Gate load           0.87     0.00     1.09     0.00     0.28     0.00
Rd                  0.11     0.33     0.14     0.35     0.04     0.34
Rr                  0.79     0.00     0.78     0.00     0.40     0.00
Rt                  0.02     0.01     0.02     0.01     0.01     0.01
Bank-plate bias     1.23     0.02     0.59     0.02     1.03     0.03
Varactor-gate bias  9.54     0.17     0.02     0.00     58.9     1.90
Enabled rail        0.64     0.01     0.02     0.00     3.40     0.10
Sum (dBc/Hz)        -84.9    -67.4    -81.0    -65.6    -85.4    -70.4
==================  =======  =======  =======  =======  =======  =======

With the loop free M3's threshold noise is now the largest core source, as the loop trades
M1's flicker noise for M3's. Its gate area is 25 times M1's, so M3's gate-referred noise
at 10 kHz is about a quarter of M1's (15 against 65 nV/rtHz at tt), while the loop cuts M1's
sensitivity by 19 to 25 dB over the corners and bands. A drain-to-source current at M1, the
cross-check, reads 6 to 16 dB worse with the loop than held, which is why it enters no
sum. The benefit ``ccnf_closein_db`` is 17.6, 15.4 and 15.0
dB in band 0 and 15.1, 14.0 and 11.9 dB in band 1 at tt, ss_cold and ff_hot. At ff_hot the
varactor's C-V step lies near vtune 0.9 V, the bias shifts the frequency by 66 kHz/uA
against 33 kHz/uA at tt and 2.8 kHz/uA at ss_cold, and the varactor-gate bias leads the sum
(row varactor_bias_share, pending). The gate load's held shift at ss_cold lies under the
run's resolution and is floored there.

At the peak VCO gain (tt, vtune 0.7 V, ``signoff sim signoff/tetlo.toml closein --corner tt
--at vtune=0.7`` as ``make closein-peak`` runs it, on the working tree then committed as
7591bd2) the sum is -82.4 dBc/Hz at 10 kHz in band 0 and -83.6 in band 1 with the
loop free, with 59% and 54% on the varactor-gate bias, and the CCNF benefit is 15.1 and 13.0
dB.

Total close-in phase noise
--------------------------

The sensitivity sum holds only the low-frequency sources that move the frequency. The
carrier's own white noise near the carrier gives a 1/f^2 part, which the closein bench takes
from a ``.noise`` run of its own at the operating point, with the coil cut off and 1 ohm
shunts across the tank as in the noise bench, with CCNF and with ``gl`` held. It uses the
noise measurement's own procedures: the coil's loss G and Q at the carrier, the
carrier-band current density S_c within 10% of the carrier, and the power of the settled
differential amplitude of its own transient across G. The part is Leeson's expression

    L_c(df) = 2 F k T / P_s (f0 / (2 Q df))^2,   F = 1 + S_c / (4 k T G)

with the thermal noise factor alone. The white floor's factor 1 + W/S_carrier and Leeson's
flicker factor 1 + f_c/df are left out, because the sum already holds the low-frequency
sources, their white parts included. The total is L_c + L_fm in power. The bench prints
both parts (``pn_carrier_*`` and ``pn_fm_*``), the total (``pn_total_10khz_dbchz``,
``pn_total_100khz_dbchz``, and the ``_held`` forms) and CCNF's benefit in the total at
10 kHz (``ccnf_total_db``). ``ccnf_closein_db`` (row ccnf_closein) keeps its meaning, the
benefit on the low-frequency sources.

Figures at 10 kHz and vtune 0.9 V in dBc/Hz, from the closein runs of the CI run on a clean
clone of commit 65cdd8b (``.ci/run``):

=======  ====  =======  =========  =========  ===========  ===========  =====================  ===================
Corner   Band  Carrier  Sum, CCNF  Sum, held  Total, CCNF  Total, held  Benefit in total (dB)  Benefit on sum (dB)
=======  ====  =======  =========  =========  ===========  ===========  =====================  ===================
tt       0     -76.9    -84.9      -67.4      -76.3        -66.9        9.4                    17.6
tt       1     -77.3    -85.9      -70.8      -76.7        -69.9        6.8                    15.1
ss_cold  0     -76.7    -81.0      -65.6      -75.3        -65.3        10.0                   15.4
ss_cold  1     -77.1    -82.4      -68.5      -76.0        -67.9        8.1                    14.0
ff_hot   0     -77.1    -85.4      -70.4      -76.5        -69.5        7.0                    15.0
ff_hot   1     -77.3    -86.2      -74.3      -76.8        -72.5        4.2                    11.9
=======  ====  =======  =========  =========  ===========  ===========  =====================  ===================

With CCNF the carrier part leads the total at every corner, 4 to 9 dB above the sum, so the
total with CCNF lies within 1.4 dB of the carrier part. The benefit in the total is
therefore smaller than on the low-frequency sources, and it is least where the held sum
itself lies nearest the carrier part (ff_hot, band 1). The carrier part is the same with
the gates held within 0.001 dB. At 100 kHz the carrier part (-96.7 to -97.3 dBc/Hz) sets
the total in both modes. Lowering the close-in figure further with CCNF would need a lower
carrier-band noise factor (7.0 to 7.9 at these points) or more tank power.

Leeson estimate
---------------

The noise bench runs ``.noise`` of the tank current at the operating point, with the gates
free and held. The low-frequency density below 1 MHz is fitted as A f^-a + W. The flicker
corner is where the power-law part meets the density near the carrier, and the white floor
W multiplies the noise factor by 1 + W/S_carrier, because white low-frequency current
modulates the oscillator at every offset. The 1 MHz estimate is printed with and without
that factor. ``.noise`` at the operating point sees no frequency modulation, so the
varactor-gate bias, the bank-plate bias and the rail do not enter it, and the device
densities reach the tank through the loop's transfer, not through the frequency.

How the two differ
------------------

The Leeson estimate at 10 kHz is the tank-current noise at the operating point times the
resonator's response, with the corner read from the current spectrum. It ranks the loop by
how much low-frequency current reaches the tank, which is what row ccnf_noise holds. The
sensitivity estimate weights every source by how far it moves the settled frequency, which
includes the amplitude and capacitance terms that ``.noise`` cannot see and the sources
outside the core. The two agree on the sign of the CCNF benefit. At 10 kHz the Leeson figure lies about 21 dB
above the sensitivity sum and about 12 dB above the total. Only the total is read for the
sensor's floor at audio offsets. The Leeson estimate is kept for 1 MHz, where the white
noise at the carrier sets the figure. Both benches take kT at the corner's temperature.
