Guiska datasheet
================

Guiska is a differential impulse-radio UWB pulse generator in SKY130, hard IP for the transmit side of a short-range radio chip. Each rising edge of a 1.8 V data input makes exactly one carrier burst of about a nanosecond in the 3.1 to 5.0 GHz band at a 100 ohm antenna feed. Between bursts the block draws only leakage, so its supply current follows the data rate.

Design
------

A six-transistor Schmitt trigger squares the data edge and drives sb. On a rising edge sb falls, and a PMOS steering switch dumps a 22 x 22 um MIM capacitor (Cspk) through a res_high_po resistor (Rspk) into a diode-connected NMOS. The tail NMOS mirrors that current spike 6.25 times into the sources of a cross-coupled NMOS pair on an LC tank. The mirrored spike peaks at 6.7 to 17 mA over the corners, four to eleven times the pair's oscillation threshold of about 1.5 mA, so the oscillation grows by 4.5 to 5.3 e-folds before the tail current falls back through the threshold (burst bench on the extracted core, tail current at the coil's centre tap, in the release run of commit 2e98e23). A res_high_po bleed of about 8 kohm on the mirror gate drains the slow end of the charge packet, so the tail current falls back through the threshold soon after the envelope peaks and the tank rings down through its own losses and a res_generic_po quench resistor of about 4.2 kohm.

The pair's gate resistors differ in length (about 26 and 153 ohm), so the rising tail current is steered to one side and every burst starts from a large seed of fixed phase. The tank holds anti-parallel MIM capacitors, two switched trim units and the tap capacitors to the feed. The coil is a lumped centre-tapped model of 2.0 nH differential with a Q of 10 at 4 GHz, placed outside the drawn core, and its centre tap is the supply.

On a falling edge sb rises. A small NMOS clamps the mirror gate to vss, which cuts the tail, and a second PMOS refills Cspk from vdd. The block then holds no bias current at either input level.

.. image:: burst_tt.png
   :alt: burst and spectrum at tt

The burst and its spectrum above are the last period of the 100 MHz train at tt with guiska_core extracted from its layout. The run is named in the plot's title.

Ports
-----

========  =========  ==============================================================================
Port      Direction  Description
========  =========  ==============================================================================
vdd       supply     1.62 to 1.98 V, also the coil's centre tap
vss       ground
din       input      data, 1.8 V CMOS from 50 ohm with 100 ps edges, one burst for each rising edge
trim0     input      static band trim, switches one trim unit onto both tank sides when high
trim1     input      as trim0, a second equal unit
outp      output     differential feed through the tap capacitors
outn      output     differential feed through the tap capacitors
========  =========  ==============================================================================

Mid code is trim0 high and trim1 low. Every figure of the electrical characteristics is taken at mid code.

Operating conditions
--------------------

======================  ==================================================================
Condition               Range
======================  ==================================================================
supply                  1.62 to 1.98 V
temperature             -20 to 85 C
data level              1.8 V at every supply, 100 ps edges, 50 ohm source
trim pins               static levels at vss or vdd
feed                    100 ohm differential with 0.3 pF from each side to vss
coil                    2.0 nH differential, Q of 10 at 4 GHz, centre tap at vdd
data rate               up to 250 Mb/s return-to-zero, pulses half a bit wide
======================  ==================================================================

The rows below are held at five corners of process, supply, temperature and passives.

========  =======  ==========  ===========  ====================
Corner    Process  Supply (V)  Temperature  Resistors, capacitors
========  =======  ==========  ===========  ====================
tt        tt       1.80        27 C         typical
ss_cold   ss       1.62        -20 C        high
ss_hot    ss       1.62        85 C         high
ff_hot    ff       1.98        85 C         low
fs_cross  fs       1.62        85 C         high
========  =======  ==========  ===========  ====================

Eleven more crossings of process, supply, temperature and passives were run outside CI and are listed in the crossings document, where no row is missed.

Electrical characteristics
--------------------------

The tables of this section and of the burst model come from ``bash .ci/run`` on a clean clone of commit 2e98e23. guiska/datasheet.py (``make datasheet``) wrote them from the sign-off's spec/values.csv and report, and from the model bench's results in the same run. Each row gives its limit, its worst value over the corners where it is held and that corner, and its source. Extracted core means the guiska_core netlist extracted from the layout (capacitance only) with the Schmitt trigger and tank as schematics with estimated wire loads. Model means the burst model fitted to the lone burst of that circuit at the same corner. The energy row is held at tt and the idle rows at ff_hot, as the specification states them. The mismatch row is the least of 20 fixed-seed samples at tt. The last rows are the project's own: the start-up and decay budgets, the fs_cross crossing at 1.98 V, the rating of the 1.8 V devices, and the model's band and amplitude at every corner.

.. include:: tables/guiska.rst

The device-voltage row is missed. The Schmitt trigger's inner nodes pass the rails while din switches, and the driver PMOS and a trim switch reach 2.05 V. Four recorded attempts on the trigger (a resize, 88 sizings with hvt pull-ups, the feedback drains moved to the other stack, and a series resistor at its input) brought the inner nodes no lower than 2.12 V. The stretch rows are printed and gate nothing. At 500 Mb/s the refill of Cspk does not finish within the 1 ns low half-bit at the slow corners.

.. image:: spectrum_corners.png
   :alt: train spectrum at the five corners

The spectra above are the last period of the 100 MHz train at each locked corner, in dB relative to the peak at tt, from the same CI run.

Drawn core
----------

guiska_core holds the spike generator, the mirror and the pair. Its own configuration holds the drawn core to zero DRC errors in KLayout's deck and Magic's full rules, an LVS match and the locked peak delay of a lone burst on the extracted netlist.

.. include:: tables/guiska_core.rst

The verdicts in the next table are those of the plain ``signoff run`` in that CI run. With ``signoff run --release``, run afterwards on the same clone, signoff/guiska.toml ends SIGNOFF FAIL, because the device-voltage row is still open, and signoff/guiska_core.toml ends SIGNOFF PASS.

.. include:: tables/summary.rst

Burst model
-----------

The model describes one burst as

   v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi)

from its onset t0 after din crosses half the supply, with the difference of exponentials scaled to 1 at its own peak, so that A is the envelope peak. Its six parameters are fitted by least squares to the lone burst at the feed, simulated at the same corner with guiska_core extracted. At every corner the fit sets tr equal to td, which is the limit A (t/td) exp(1 - t/td) of the equation. The envelope of these bursts grows and decays at about the same rate, because the burst ends when the bleed takes the tail current back through the threshold, about as long after the peak as the growth took before it.

From the fitted burst the model gives the spectrum of the 100 MHz train from the burst's own Fourier transform, the patterns at 250 and 500 Mb/s by superposing bursts on a PRBS9 return-to-zero stream, and the power spectral density at the feed. It is compared with the transistors on one figure, the 10-dB bandwidth of the 100 MHz train at tt, which must agree within 15%. The 100 MHz train is a separate simulation that the fit never sees. The spread document gives the fit and the agreement at every locked corner and crossing (``make spread`` on commit d88118e), where the two bandwidths agree within 4.8%.

.. include:: tables/model.rst

.. image:: pattern_tt.png
   :alt: 250 Mb/s pattern, transistors and model

The pattern above is the 250 Mb/s PRBS7 pattern bench of the transistors at tt beside the model's bursts superposed on the same bits. The power spectral density below is computed from the model alone, for a PRBS9 on-off stream into the 100 ohm feed, by Welch's method with Hann segments of 1.5 us (a noise bandwidth of 1 MHz). The record, three PRBS9 periods, is far too long for a transistor run. The peak of each curve is a spectral line of the on-off keying at a multiple of the bit rate, about 20 dB above the continuous part of the spectrum, because every burst starts from the same seed and so with the same phase.

.. image:: psd_tt.png
   :alt: power spectral density from the model

.. include:: tables/stream.rst

Note that superposed bursts do not see the refill of Cspk. The model's ones at 500 Mb/s therefore stay near the lone burst, where the transistors lose them at the slow corners, and its fitted tail decays more slowly than the transistors' after the tail is cut, so its zeros at 500 Mb/s read higher. Neither is a row.

Timing jitter
-------------

The timing jitter is an estimate from .noise, since ngspice devices are silent in transient and it has no periodic noise analysis. The model bench finds the Schmitt trigger's upper threshold by a rising DC sweep of the trigger alone with sb held on its high branch. It then places din 10 mV below the threshold in the whole circuit, with sb and the trigger's inner nodes set on that branch by .nodeset, and fails unless sb stays above 0.9 vdd there. It integrates the output noise at sb from 1 MHz to 100 GHz, refers it to the input through the gain at 1 MHz, and divides by the slew of the 100 ps input edge. The table above gives the estimate at each locked corner, and the same at 20 mV below the threshold. The two differ by up to a factor of three (1.5 at ff_hot), because the gain near the threshold grows steeply as the point approaches it, so the estimate carries that uncertainty. At three cold crossings of the crossings document (ff at 1.62 V, ss at 1.98 V and sf at 1.62 V, all at -20 C) the operating point of the noise deck falls to sb low, which the bench refuses, so the estimate is not given there.

Trim codes
----------

Each code was run at tt on the transistors (100 MHz train) and with the model fitted at the same code, by ``make trim`` on commit d88118e, whose circuits are those of the CI run above. guiska/datasheet.py wrote the table. The two trim units are equal, so codes 01 and 10 give the same burst.

.. include:: tables/trim.rst

Layout and area
---------------

.. image:: guiska_core_layout.png
   :alt: guiska_core layout

guiska_core is drawn in Magic from the kit's device generators. The pair sits in one row of 10-finger chunks, common-centroid and mirror-symmetric about the axis between its halves, with dummies at both ends. The diode and tail are interdigitated with the diode at the centre. The two gate resistors are drawn at the same width and heads and differ only in length, so the asymmetry that seeds each burst is extracted as drawn. The lp, ln, tail and vss wires are sized for the tail current's peak at ff_hot. sb, lp, ln, vdd and vss are labelled on metal in the top cell. The Schmitt trigger, tank and coil are not drawn.

Not run
-------

The following were not run, and no figure above rests on them:

- Guiska has no logic. The trim pins are static levels and the data edge comes from outside, so there is no logic bench, reset test or OpenROAD flow.
- No block is a feedback amplifier or a self-biased circuit, so there is no stability or bias start-up analysis. The oscillator's start-up on every edge is held by the function, amplitude, peak-delay and start-up rows.
- There is no periodic noise analysis and no transient noise. The jitter is an estimate from .noise.
- The Schmitt trigger and the tank are not drawn, and their wire loads are estimates. The coil is a lumped model, and no electromagnetic simulation of coil, tank or feed was run.
- Mismatch is held at tt only, in 20 fixed-seed samples of the lone burst. One run of the same samples at fs_cross outside CI (``signoff sim signoff/guiska.toml burst --corner fs_cross``, core extracted, same circuits) gave 151.3 mV pp at least. The model was not fitted to mismatch samples.
- The core was extracted for capacitance only, so wire resistance is not in its netlist. Antenna and density rules were not run on it.
- The schmitt and tank_ac block benches are not run by the sign-off, because no row uses them.
- The model is compared with the transistors on the 10-dB bandwidth at tt in CI, and at every locked corner and crossing in the spread document. Its pattern and power spectral density have no transistor reference beyond the 250 Mb/s plot above.
