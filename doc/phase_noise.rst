Close-in phase noise
====================

The Doppler beat lies at audio offsets, so the sensor's floor is set by the oscillator's
phase noise from about 1 to 100 kHz. Below the loop's crossover every low-frequency noise
source in the core acts on the carrier as a slow modulation of its frequency, and CCNF is
there to keep the switching devices' own flicker noise from doing so. The project holds two
estimates of that noise. Neither is a phase-noise simulation of the oscillating circuit.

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
estimate holds below the loop's crossover (about 16 MHz at tt) and below the settling of
the bias nodes, which covers 10 and 100 kHz. The bench prints each source's share of the
10 kHz sum, ``pn_fm_10khz_dbchz`` and ``pn_fm_100khz_dbchz`` in both modes, the benefit
``ccnf_closein_db`` (held over CCNF at 10 kHz, row ccnf_closein) and how far the
varactor-gate bias lies below the core's own sources (row varactor_bias_share). It runs at
both bands at vtune 0.9 V.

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
outside the core. The two agree on the sign of the CCNF benefit and differ by about 20 dB in
level at 10 kHz, the Leeson figure being the higher. Only the sensitivity estimate is read
for the sensor's floor at audio offsets. The Leeson estimate is kept for 1 MHz, where the
white noise at the carrier sets the figure.
