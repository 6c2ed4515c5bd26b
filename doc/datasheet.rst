Guiska datasheet
================

Guiska is a differential impulse-radio UWB pulse generator in SKY130, hard IP for the transmit side of a short-range radio chip. Each rising edge of a 1.8 V data input makes exactly one carrier burst of about a nanosecond in the 3.1 to 5.0 GHz band at a 100 ohm antenna feed. Between bursts the block draws only leakage, so its supply current follows the data rate. It is delivered as one drawn block, guiska_macro, which holds its own supply decoupling and is placed beside the coil and the antenna pad.

Design
------

A six-transistor Schmitt trigger squares the data edge, and a two-inverter buffer drives sb. On a rising edge sb falls, and a PMOS steering switch dumps a 22 x 22 um MIM capacitor (Cspk) through a res_high_po resistor (Rspk) into a diode-connected NMOS. The recharge PMOS, whose gate follows sb through an inverter, is still on for that inverter's delay, so a part of the packet comes straight from vdd through both switches. The tail NMOS mirrors the current spike 6.25 times into the sources of a cross-coupled NMOS pair on an LC tank. The mirrored spike peaks at 8.3 to 23.5 mA over the corners (14.3 mA at tt), five to sixteen times the pair's oscillation threshold of about 1.5 mA, so the oscillation grows by 4.0 to 5.5 e-folds before the tail current falls back through the threshold (burst bench with the whole macro extracted, tail current at the coil's centre tap, in the CI run of commit 4d53168). A res_high_po bleed of about 8 kohm on the mirror gate drains the slow end of the charge packet, so the tail current falls back through the threshold soon after the envelope peaks and the tank rings down through its own losses and a res_generic_po quench resistor of about 4.2 kohm.

The pair's gate resistors differ in length (about 26 and 153 ohm), so the rising tail current is steered to one side and every burst starts from a large seed of fixed phase. The tank holds anti-parallel MIM capacitors, two switched trim units and the tap capacitors to the feed. The coil is a lumped centre-tapped model of 2.0 nH differential with a Q of 10 at 4 GHz, placed outside the drawn block, and its centre tap lands on the block's decoupled rail ct.

The polarity input pol selects which of two pairs of lvt NMOS switches joins the tap capacitors to the feed. With pol low the straight pair joins lp's tap to outp and ln's to outn. With pol high the crossed pair joins them the other way round, so the burst at the feed is the negative of the pol-low burst, while the tank, its seed and its timing stay as they are. Each tap node and each feed pin sees one conducting and one open switch in either state, so lp, ln, outp and outn are loaded alike. The switch gates are driven from a rail one lvt threshold below ct, which a follower, a leaker and a 3.4 pF MOS reservoir hold, so that the channel of a conducting switch can swing below vss inside the 1.98 V rating. A three-stage buffer takes pol to the two drivers. A res_high_po bleed of 0.35 by 7.5 um (8.4 kohm in the kit's model at tt) holds each tap node at vss, so the feed needs no DC path of its own.

On a falling edge sb rises within 0.6 ns. A small NMOS clamps the mirror gate to vss, which cuts the tail, and the recharge PMOS refills Cspk from vdd within the 1 ns low half-bit of 500 Mb/s. The block then holds no bias current at either input level. The trigger's feedback devices are thick-oxide (g5v0d10v5), because its inner nodes pass the rails by about 0.3 V when din switches, and each trim switch takes its gate from a follower one threshold below its trim pin, so that its channel can swing below vss.

The trigger and the core run from ct, a rail inside the block that 56 MIM units of 30 by 30 um (about 100 pF) hold to vss and that a res_generic_po filter of about 5 ohm (48 by 5 um) feeds from the vdd pin. The burst's tail current flows from ct through the coil into the pair and returns through vss, so it closes through the decoupling and not through the package.

.. image:: burst_tt.png
   :alt: burst and spectrum at tt

The burst and its spectrum above are the last period of the 100 MHz train at tt with the whole macro extracted from its layout. The run is named in the plot's title.

Ports
-----

========  =========  ==============================================================================
Port      Direction  Description
========  =========  ==============================================================================
vdd       supply     1.62 to 1.98 V, into the supply filter
vss       ground
din       input      data, 1.8 V CMOS from 50 ohm with 100 ps edges, one burst for each rising edge
pol       input      polarity, 1.8 V CMOS from 50 ohm with 100 ps edges, high inverts the burst at the feed
trim0     input      static band trim, switches one trim unit onto both tank sides when high
trim1     input      as trim0, a second equal unit
outp      output     differential feed through the tap capacitors, held at vss at DC inside the block
outn      output     differential feed through the tap capacitors, held at vss at DC inside the block
lp        inout      the coil's terminal on the p side
ln        inout      the coil's terminal on the n side
ct        inout      the decoupled rail inside the block, for the coil's centre tap
========  =========  ==============================================================================

Mid code is trim0 high and trim1 low. Every figure of the electrical characteristics is taken at mid code. The coil's centre tap must land on ct, and nothing else may be connected to ct. The pins are on metal at the block's edge, as the table below gives them, written by ``make datasheet`` from the LEF of the same run.

.. include:: tables/pins.rst

lp, ln and ct face the coil on the west edge. The feed pins leave on the north edge and the other pins on the east edge, so that no signal or supply has to pass under the coil's winding.

Operating conditions
--------------------

======================  ==================================================================
Condition               Range
======================  ==================================================================
supply                  1.62 to 1.98 V
temperature             -20 to 85 C
data level              1.8 V at every supply, 100 ps edges, 50 ohm source
trim pins               static levels at vss or vdd
pol                     CMOS levels, changed only between bursts (see Polarity mode)
feed                    100 ohm differential with 0.3 pF from each side to vss, no DC path needed
power-up                first din edge at least 100 ns after the supply reaches 1.62 V (see Power-up)
coil                    2.0 nH differential, Q of 10 at 4 GHz, centre tap on ct
package                 a bond wire of at most 1.3 nH in each of vdd and vss (shown with 1 nH and 0.1 ohm)
data rate               up to 250 Mb/s return-to-zero, pulses half a bit wide (500 Mb/s in the stretch rows)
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

23 more crossings of process, supply, temperature and passives, every combination of supply, temperature and passives at ff and fs among them, were run outside CI with the whole macro extracted, with pol low and high (``make crossings`` on commit 50c6b34, with the inversion bench run again on commit 1e06693) and are listed in the crossings document. Every row holds there except the energy row, which the specification states at tt (41.6 pJ at ff, 1.98 V, 85 C, passives high), and the idle current with din low at fs, 1.98 V, 85 C (2.27 uA), which it states at the fast corner.

Supply and package
------------------

The block holds all the decoupling that its bursts need: 56 MIM units of 30 by 30 um from ct to vss, about 100 pF at typical and 90 to 112 pF over the capacitor corners, and a res_generic_po filter of about 5 ohm from the vdd pin to ct. The MIM capacitors leak nothing in the kit's model, and the idle rows are taken with them in place. A burst draws its charge from the decoupling, and the filter refills it between bursts. The filter also damps the resonance of the decoupling with the bond wires, whose loop through vdd and vss holds 2 nH, so that sqrt(L/C) is about 4.5 ohm and the loop's Q stays near 1. The kit's model of res_generic_po gives the body's resistance alone, so the contacts of its heads add a little to it in silicon, which only adds damping.

The block was shown with one bond wire of 1 nH and 0.1 ohm in each of vdd and vss, from a supply held ideal on the board (benches/package.spice). Through that package the 250 Mb/s pattern of the package bench keeps its ones and zeros, its smallest burst and its latest peak inside the specification's limits at every corner, and the rail at the block stays within 100 mV of the supply. The figures are those of the bench's own pol sequence. A one that follows a pol change is smaller, so another sequence can give a smaller one than the table.

.. include:: tables/package.rst

The impedance from ct to vss inside the block, from 1 MHz to 1 GHz through the same package, stays under an 8 ohm target at every locked corner, at 6.5 ohm at most (ff_hot, supply bench). At low frequency it is the filter and the wires, 4.8 to 6.3 ohm over the corners, and where the loop resonates, at 150 to 300 MHz, it rises above that at tt, ss_cold and ff_hot only. The filter drops about 20 mV at ff_hot under a run of ones at 250 Mb/s, whose average current is about 4.1 mA (package bench at ff_hot, extracted layout, ``signoff sim`` on commit e828743, with the same filter and decoupling).

The integrator must add nothing inside or beside the block, but must keep the bond wire or package inductance at most 1.3 nH in each of vdd and vss, for example with two wires in parallel where one is longer. With 1.5 nH the impedance reaches 8.6 ohm at ff_hot and with 2 nH 10.8 ohm, and the rail then rings further. Every package row still held from 0.5 to 2 nH at ss_hot and ff_hot in one sweep outside CI (extracted layout, ``signoff sim`` with ``--at lbond=...`` on commit 4373f5d), which the design notes give, but no row is held above 1 nH.

Power-up and the feed at DC
---------------------------

The feed needs no DC path. Inside the block each tap node is held at vss by its bleed, and each feed pin by the conducting switch of the crossover, so the tap capacitors cannot hold the feed above vss when lp and ln rise with the supply. Where the feed does have a DC path, it must go to vss, because a feed held at another level would drive current through the bleeds and lift the switches' sources.

The power-up bench ramps the supply from 0 V to the corner's level in 2 us with no initial condition, into the feed as specified with 10 Mohm from each pin to vss standing in for no DC path, and sends the first din edge 200 ns after the ramp. The same deck first runs the lone burst from the operating point at that corner. The rows powerup_first_burst and powerup_amplitude of the electrical characteristics hold the first burst to at least half the lone burst and to 100 mV pp at every corner. At each corner, from the CI run of the electrical characteristics below with the whole macro extracted, where the carrier shift is that of the first burst's carrier from the lone burst's and the rail and tap levels are read at the din edge:

.. include:: tables/powerup.rst

After the supply reaches its range, the first din edge gives a whole burst, at least 0.9 of the lone burst with its carrier within 1% of the lone burst's, from 100 ns after a 1 ns ramp and from 10 ns after a 2 us ramp at the slow corners, and at tt from 20 ns after a 1 ns ramp. Sooner after a fast ramp the burst is smaller, 0.78 of the lone burst 10 ns after the ramp at ss_cold, and its carrier up to 4.6% high, because the tap nodes and the trim switches' gates are still settling. The rest of the shortfall follows the crossover's gate rail, which its follower charges in weak inversion. At the slow corners the first burst reads about 0.94 of the lone burst 200 ns after the ramp and 0.96 after 1 us, gaining less than 1% for each doubling of the wait between them, and the longer waits were not run. The table below is the power-up bench swept in ramp and wait (``make wakeup`` on commit 98c3df9, whole macro extracted):

.. include:: tables/wakeup.rst

Electrical characteristics
--------------------------

The tables of this section and of the burst model come from ``bash .ci/run`` on a clean clone of commit 894d34b. guiska/datasheet.py (``make datasheet``) wrote them from the sign-off's spec/values.csv and reports, and from the model bench's results in the same run. Each row gives its limit, its worst value over the corners where it is held and that corner, and its source. Extracted layout means the whole macro, guiska_macro, extracted from its layout (capacitance only), with the coil's model outside it. Model means the burst model fitted to the lone burst of that circuit at the same corner. The energy row is held at tt and the idle rows at ff_hot, as the specification states them. The mismatch row is the least of 20 fixed-seed samples at tt. The pattern rows compare each bit with the lone burst that opens the same run at the same corner, in bit windows shifted by that burst's delay from din to 1% of its envelope peak. Through the package a one with pol high is compared with the run's lone pol-high burst instead, and the windows follow the pol-low lone burst that opens the run. The last rows are the project's own: the pattern, burst, droop and device voltage through the package and the rail's impedance, the start-up and decay budgets, the fs_cross crossing at 1.98 V, the rating of the 1.8 V devices with the two rows that hold its best figures, the rating of the thick-oxide devices, the trigger's hysteresis, the model's band and amplitude at every corner, the polarity mode and the first burst after power-up.

.. include:: tables/guiska.rst

The device-voltage row is missed at 2.12 V and is out of reach. At ff_hot the supply equals the 1.98 V rating, so every CMOS stage at rest already holds the full rating across its off device and its on device's gate, and each fast edge kicks its output past the rail through the gate-drain capacitance. The largest figures are on the recharge PMOS and the driver, as s dips below vss when sb falls, and on the buffer's first NMOS, as the din edge lifts t. The kit's own sky130_fd_sc_hd inverters, inv_1, inv_4 and inv_16 driving four inv_16 from a 100 ps edge, put 2.029 V across an off device at ff_hot (``signoff sim signoff/guiska.toml inverters --corner ff_hot`` on commit f7858fd, the kit's cells from their netlists). The row keeps its limit and carries out_of_reach with the records of three of the seven attempts that the design notes describe. Two held rows keep the design at its best figures, 2.13 V at ff_hot and 2.16 V at ff_hot moved to -20 C, where the kick is larger. The stretch bandwidth row is printed and gates nothing.

With din low the idle current is 1.97 uA at fs, 1.62 V, 85 C and 2.27 uA at fs, 1.98 V, 85 C, where the lvt dump switch leaks most, against 0.80 uA at ff_hot (idle bench in ``make crossings`` on commit 50c6b34, outside CI). The specification states the idle current at the fast corner.

.. image:: spectrum_corners.png
   :alt: train spectrum at the five corners

The spectra above are the last period of the 100 MHz train at each locked corner, in dB relative to the peak at tt, from the same CI run.

Polarity mode
-------------

With pol high the burst at the feed is the negative of the pol-low burst. The inversion is made after the tank, so the two bursts come from the same seed, the same tank and the same timing, and differ only through the crossover's two states, which load the tank and the feed alike. The inversion bench sends one burst to bring the block from its operating point to a running state, then one burst with pol low and one with pol high, and compares the last two, each timed from its own din crossing at half the supply. The correlation is the normalized correlation of the two bursts over the window where the pol-low envelope exceeds 10% of its peak, and the phase is that of the sum of z_high times the conjugate of z_low over the same window, z being the analytic signal, so that an exact negative reads -1 and 180 degrees. The rows are those of the electrical characteristics above: the correlation at most -0.98, the peak delays within 20 ps, the amplitude ratio from 0.95 to 1.05, and the pol-high burst within the specification's bandwidth, band, amplitude and peak-delay limits. At each corner:

.. include:: tables/polarity.rst

pol must be steady around each rising din edge. It may change only between bursts, from the end of the hold time after one din edge to the start of the setup time before the next:

===========================  =======  ======================================================
Timing                       Minimum  Held at every corner, on the inversion bench
===========================  =======  ======================================================
setup, pol to din rising     1.2 ns   0.2 ns with pol rising, 1.2 ns with pol falling
hold, din rising to pol      2.0 ns   2.0 ns with pol rising
===========================  =======  ======================================================

The limits are the least times, of those tried, at which every inversion row holds at all five corners, the peak delay and amplitude of the burst on either side of the change included (``signoff sim signoff/guiska.toml inversion --at ...`` on the circuits of commit 50c6b34, whole macro extracted, 2 ps step). With pol rising, 0.2 ns of setup and 2.0 ns of hold sufficed, where 1.6 ns of hold left -0.964 at ff_hot. With pol falling, ss_cold read -0.888 at 1.0 ns of setup and -0.9992 at 1.2 ns. The hold with pol falling was not swept on these circuits. pol falling is the slower edge, because the first stage of the pol buffer lifts its output through a small hvt pfet, which is slowest at ss_cold. The inversion rows hold the two minimums in every CI run, because the inversion bench lets pol fall 1.2 ns before its pol-low burst and rise 2.0 ns after that burst's din edge. At 250 Mb/s the two leave a window from 2.0 to 2.8 ns after each din edge. The package bench changes pol 1.5 ns before each din edge, from a PRBS9 independent of the data, and its pattern keeps every one of the right polarity at every corner (package table above, least correlation of a one with the lone burst of its own polarity, and count of ones of wrong polarity).

With pol held between its levels the first stage of the pol buffer conducts from rail to rail. With din low at ff_hot the block draws 1.88 uA with pol at half the supply and 89.7 uA with pol at 0.72 V, near its threshold, against 0.81 uA with pol at either level (idle bench with pol held at a level, ``signoff sim`` on commit 50c6b34, whole macro extracted). pol must therefore be driven to its levels, as din must. With pol at either level the idle current and the energy per burst are those of the block without the mode: 0.806 and 0.103 uA at ff_hot with pol high (rows pol_high_idle_low and pol_high_idle_high) and 20.0 pJ at tt with pol high or low (100 MHz train, ``signoff sim`` on commit eaca5d0).

The devices of the crossover see at most 1.89 V between gate and channel at ff_hot, inside their 1.98 V rating, and the pol buffer's devices 2.09 V, as its first stage's output passes the rails by about 0.1 V on a pol edge (the package bench at ff_hot in the CI run of commit 601e0cb, the largest figure over the polarity devices alone, read from its record). The row package_device_voltage holds the whole block to 2.13 V at ff_hot over the 250 Mb/s pattern with pol scrambled, so in both pol states and across its changes.

Drawn blocks
------------

guiska_macro and each of its three blocks has its own configuration of kind analog, which holds it to zero DRC errors in KLayout's deck and Magic's full rules, an LVS match and one locked row on its extracted netlist. The macro's configuration also checks its LEF. The blocks' configurations take the other blocks and the macro's own devices as schematics (in guiska_tank's, the core is extracted too, because its wiring loads lp and ln as much as the tank's own).

guiska_macro, the bandwidth of the 100 MHz train on the whole block:

.. include:: tables/guiska_macro.rst

guiska_schmitt, the function on the 100 MHz train:

.. include:: tables/guiska_schmitt.rst

guiska_core, the peak delay of a lone burst:

.. include:: tables/guiska_core.rst

guiska_tank, the lower band edge of the 100 MHz train:

.. include:: tables/guiska_tank.rst

The verdicts in the next table are those of the plain ``signoff run`` in that CI run. With ``signoff run --release``, run afterwards on each configuration in the same clone, the configurations of the four drawn blocks end SIGNOFF PASS and signoff/guiska.toml ends SIGNOFF OPEN, because the device-voltage row, which carries out_of_reach, stands as unmet. No other row is open.

.. include:: tables/summary.rst

Burst model
-----------

The model describes one burst as

   v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi)

from its onset t0 after din crosses half the supply, with the difference of exponentials scaled to 1 at its own peak, so that A is the envelope peak. Its six parameters are fitted by least squares to the lone burst at the feed, simulated at the same corner with the whole macro extracted. At every corner the fit sets tr equal to td, which is the limit A (t/td) exp(1 - t/td) of the equation. The envelope of these bursts grows and decays at about the same rate, because the burst ends when the bleed takes the tail current back through the threshold, about as long after the peak as the growth took before it.

From the fitted burst the model gives the spectrum of the 100 MHz train from the burst's own Fourier transform, the patterns at 250 and 500 Mb/s by superposing bursts on a PRBS9 return-to-zero stream, and the power spectral density at the feed. It is compared with the transistors on one figure, the 10-dB bandwidth of the 100 MHz train at tt, which must agree within 15%. The 100 MHz train is a separate simulation that the fit never sees. The spread document gives the fit and the agreement at every locked corner and crossing (``make spread`` on commit f7858fd), where the two bandwidths agree within 6.2% at every one of the 28 corners.

.. include:: tables/model.rst

.. image:: pattern_tt.png
   :alt: 250 Mb/s pattern, transistors and model

The pattern above is the 250 Mb/s PRBS7 pattern bench of the transistors at tt beside the model's bursts superposed on the same bits.

.. include:: tables/stream.rst

Note that superposed bursts do not see the refill of Cspk. The model's ones at 500 Mb/s therefore stay near the lone burst, where the transistors' fall to 0.74 at ss_hot, and its fitted tail decays more slowly than the transistors' after the tail is cut, so its zeros at 500 Mb/s read higher. Neither is a row.

Timing jitter
-------------

The timing jitter is an estimate from .noise, since ngspice devices are silent in transient and it has no periodic noise analysis. The model bench finds the Schmitt trigger's upper threshold by a rising DC sweep of the trigger and its buffer alone, with t and sb held on their high branch. It then places din 10 mV below the threshold in the whole circuit, with the trigger's nodes set on that branch by .nodeset, and fails unless sb stays above 0.9 vdd there. It integrates the output noise at the trigger's output t from 1 MHz to 100 GHz, refers it to the input through the gain at 1 MHz, and divides by the slew of the 100 ps input edge. The noise is taken at t, because this far below the threshold the buffer holds sb at the rail. The table above gives the estimate at each locked corner, and the same at 20 mV below the threshold. The two differ by 1.6 to 3.6 times, because the gain near the threshold grows steeply as the point approaches it, so the estimate carries that uncertainty. The estimate was not run at the crossings.

Emission
--------

The power spectral density at the feed is computed from the burst model in closed form. The stream is on-off keyed at the bit rate R, and its PRBS is taken as independent bits, each a one with probability p = 1/2. With X(f) the Fourier transform of the fitted burst, the two-sided spectrum of the stream holds a continuous part R p (1 - p) \|X(f)\|^2 and a line of power R^2 p^2 \|X(kR)\|^2 at every multiple kR of the bit rate. The figures are the one-sided power delivered to the 100 ohm feed in 1 MHz, in which the continuous part is integrated over the 1 MHz and each line is counted whole in the 1 MHz that holds it. No window is applied, so the figures carry neither the scatter of a spectral estimate nor the loss of a line that falls between its bins. A Welch estimate of three PRBS9 periods is kept in the tests as a cross-check.

With p = 1/2 every line stands 10 log(R / 1 MHz) above the continuous part, 20 dB at 100 Mb/s and 24 dB at 250 Mb/s, because every burst starts from the same seed and so with the same phase. The peak in the 3.1 to 5.0 GHz band is therefore the line nearest the carrier, and it grows nearly as R^2. The compliant rate is the highest bit rate at which that peak stays under the FCC indoor limit of -41.3 dBm/MHz (47 CFR 15.517). It is found by stepping the rate up from 2 Mb/s in 1 Mb/s steps and bisecting the first step over the limit to 1 kb/s. The limit applies to the radiated EIRP, while the figures are taken at the feed, because the antenna gain and the feed loss are left out.

With pol from a PRBS independent of the data, each bit is no burst with probability 1/2, the pol-low burst X_low with probability 1/4 and the pol-high burst X_high with probability 1/4. The continuous part is then R (E\|X\|^2 - \|E X\|^2) and the lines R^2 \|E X(kR)\|^2, with E the mean over the three symbols. The model fits the pol-high lone burst at each corner with its own parameters, beside the pol-low fit, and takes both spectra from the fits. Were the two bursts exact negatives, E X would vanish and no line would remain, so the lines that are left measure how far the inversion falls short. The design target is a highest line at most 3 dB over the continuous part at any rate up to 250 Mb/s (row model_scrambled_line). The continuous part is then 3 dB above that of the on-off stream, and the peak density is no longer set by a line. The scrambled compliant rate is searched up to 250 Mb/s, the highest rate of the mode, and "at least 250" means that the density stays under the limit there.

.. image:: psd_tt.png
   :alt: power spectral density from the model, on-off and scrambled

The plot above gives, for the on-off stream and for the scrambled stream at tt, the continuous part and, at each multiple of the bit rate, the level of the 1 MHz that holds the line. The antenna's gain and the feed's loss are left out.

.. include:: tables/emission.rst

Trim codes
----------

Each code was run at tt on the transistors (100 MHz train, the whole macro extracted) and with the model fitted at the same code, by ``make trim`` on commit f7858fd. guiska/datasheet.py wrote the table. The two trim units are equal, so codes 01 and 10 give the same burst.

.. include:: tables/trim.rst

Views
-----

=====================  ==========================================  ==========================================================
View                   File                                        Made by
=====================  ==========================================  ==========================================================
schematic netlist      cells/guiska_macro.spice and its blocks     written by hand, one block a file
bench netlist          cells/guiska.spice                          written by hand: guiska_macro and the coil's model
coil model             models/guiska_coil.spice                    written by hand
layout                 build/layout/guiska_macro.gds               ``make layout`` (Magic, layout/guiska_macro.tcl)
abstract               build/lef/guiska_macro.lef                  ``make lef`` (Magic's lef write from the same script)
symbol                 symbols/guiska_macro.sym                    xschem symbol, written by hand
extracted netlist      build/signoff/guiska_macro/netlists/        ``signoff run signoff/guiska_macro.toml`` (Magic,
                                                                   capacitance only, flat)
burst model            guiska/model.py                             fitted at each corner by the model bench
=====================  ==========================================  ==========================================================

The symbol's pins and the LEF's pins follow the schematic's port order, which tests/test_views.py checks. The GDS, LEF and extracted netlist are built, not committed.

Layout and area
---------------

Each block is drawn in Magic from the kit's device generators and extracted for capacitance only. The ports are labelled on metal in each top cell. The pictures are drawn by ``make layout-png`` from the layouts of commit 894d34b.

.. image:: guiska_macro_layout.png
   :alt: guiska_macro layout

guiska_macro (100,620 um2, 307.3 by 327.5 um) places the other three blocks from their own sizes. The tank sits at the west end, turned so that its spines run east, and the lp and ln links to the core are mirror images about the pair's axis. In the extracted netlist of ``signoff run signoff/guiska_macro.toml`` on commit eaca5d0, lp and ln carry 166.3 and 164.6 fF and outp and outn 57.0 and 56.9 fF. pol runs on met2 under the band to its pin on the east edge, and its wire and the tank's supply drop each pass under lp's pin wire, which gives lp about 1.2 fF more than ln. The trigger sits under the lp link, so sb reaches the core without crossing it. The decoupling array of 8 by 7 MIM units lies under the blocks, with a band along its top that carries ct on met4 and met5 over vss on met3. Every block drops its ct and vss straps onto that band, and the core's tail and vss wires reach it at the shortest distance, so the tail current's loop through the coil, the pair and the decoupling stays inside the block. The supply filter stands upright east of the core. The core's two gate resistors are still extracted at their drawn lengths, 0.5 and 3 um.

.. image:: guiska_core_layout.png
   :alt: guiska_core layout

guiska_core (11,385 um2) holds the pair in one row of 10-finger chunks, common-centroid and mirror-symmetric about the axis between its halves, with dummies at both ends. The diode and tail are interdigitated with the diode at the centre. The two gate resistors are drawn at the same width and heads and differ only in length, so the asymmetry that seeds each burst is extracted as drawn. The lp, ln, tail and vss wires are sized for the 24 mA tail peak at ff_hot as if it were DC.

.. image:: guiska_tank_layout.png
   :alt: guiska_tank layout

guiska_tank (6,158 um2) is mirrored about the axis between lp and ln: the anti-parallel tank capacitors, the two trim units with their switches, followers and leakers on the axis, and the tap capacitors. Under each tap capacitor stands its side of the polarity crossover, the straight switch over the crossed one, with the gatel and gateh buses between them across the axis, so that each bus reaches its two switches by mirror-image wires. outp and outn change lanes at the axis, where one short met3 bridge is the only part of the crossover that the two sides do not share. Each tap node's bleed resistor stands beside its switches, inside their ring. The pol buffer, the two drivers (mirror images about the axis), the rail follower and leaker and the reservoir lie in a row under the crossover. In the tank's extracted netlist (``signoff run signoff/guiska_tank.toml`` on commit eaca5d0) tapp and tapn carry 32.6 fF each, outp and outn 31.7 and 31.6 fF, and gatel and gateh 20.4 fF each.

.. image:: guiska_schmitt_layout.png
   :alt: guiska_schmitt layout

guiska_schmitt (343 um2) places each NMOS under and each PMOS over a shared channel in signal order, from din on the west edge to sb on the east, with the thick-oxide PMOS in its own n-well.

Runs
----

The runs that the figures above name are these. The delivered netlists are those of commit 894d34b, and its layout scripts draw the same GDS as the delivered ones (``make layout`` on commits 894d34b and 4d53168, the one change of a layout script since, with the four blocks compared by KLayout's LayoutDiff). The runs on other commits were made on earlier circuits, which differ from the delivered ones as the last column gives.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - What comes from it
     - Its circuits against the delivered ones
   * - ``bash .ci/run`` on a clean clone of commit 894d34b, and ``signoff run --release`` in the same clone
     - the tables of the electrical characteristics, package, power-up, polarity, drawn blocks and verdicts, burst model and emission, the pin table, and the plots of the burst, the spectra, the pattern and the power spectral density
     - the same
   * - ``make layout-png`` on commit 894d34b
     - the layout pictures
     - the same
   * - ``bash .ci/run`` on a clean clone of commit 4d53168
     - the tail current's peak and the envelope's growth under Design
     - the same
   * - ``make wakeup`` on commit 98c3df9
     - the wake-up table
     - the same
   * - ``make crossings`` on commit 50c6b34, with its inversion bench on commit 1e06693; ``signoff sim`` on commit 50c6b34
     - the crossings document and the idle currents at the crossings; the pol timing sweeps and the current with pol between its levels
     - without the tap nodes' bleeds
   * - ``bash .ci/run`` on a clean clone of commit 601e0cb
     - the voltages across the polarity devices
     - without the tap nodes' bleeds
   * - ``signoff sim`` and ``signoff run`` on commit eaca5d0
     - the energy with pol high, the extracted capacitances under Layout
     - also with the pol buffer's first pull-up 0.42 um wide (now 0.55 um), and the two-finger devices of the trigger's buffer, the core's driver and the switch drivers entered in the netlists as one multi-finger device each (now as m=2 or m=4)
   * - ``make spread``, ``make trim`` and ``signoff sim`` on commit f7858fd
     - the spread document, the trim table; the kit's inverters
     - before the polarity mode: no crossover, pol buffer, gate rail or pol pin, the tap capacitors joined straight to the feed, and neither change above; the inverters bench holds only the kit's cells
   * - ``signoff sim`` on commit 4373f5d
     - the sweep of the bond-wire inductance
     - before the polarity mode, as on commit f7858fd
   * - ``signoff sim`` on commit e828743
     - the filter's drop under a run of ones
     - as on commit f7858fd, and also with the tank capacitors 8.6 um square (now 8.15 um) and the macro's pins placed as before commit 4373f5d

Not run
-------

The following were not run, and no figure above rests on them:

- Guiska has no logic. The trim pins are static levels and the data edge comes from outside, so there is no logic bench, reset test or OpenROAD flow.
- No block is a feedback amplifier or a self-biased circuit, so there is no stability or bias start-up analysis. The oscillator's start-up on every edge is held by the function, amplitude, peak-delay and start-up rows.
- There is no periodic noise analysis and no transient noise. The jitter is an estimate from .noise.
- The coil is a lumped model, and no electromagnetic simulation of coil, tank, feed or the coil's coupling to the block's wires was run. The package is one bond wire in each supply, with no pad capacitance, no mutual inductance and no bond wire on din, the trims or the feed.
- The power-up bench ramps vdd with din and pol low and trim0 rising with the supply. Power-up with din or pol high, with a ramp slower than 2 us, or through the package was not run.
- Every bench but the package and supply benches feeds vdd and vss from ideal sources. The package rows are held at 1 nH in each supply only. The sweep from 0.5 to 2 nH ran once outside CI, at ss_hot and ff_hot.
- Mismatch is held at tt only, in 20 fixed-seed samples of the lone burst. The model was not fitted to mismatch samples.
- The blocks were extracted for capacitance only, so wire resistance is not in their netlists, and the supply filter's contacts are not in the kit's model of res_generic_po. Antenna and density rules were not run on them, and electromigration was judged by hand from the wire widths.
- Gate tunnelling through the thin oxides is not in the kit's models, so the idle rows leave it out.
- The tank_ac and inverters benches are not run by the sign-off, because no row uses them.
- The model is compared with the transistors on the 10-dB bandwidth at tt in CI, and at every locked corner and crossing in the spread document. Its pattern and power spectral density have no transistor reference beyond the 250 Mb/s plot above.
