Design review
=============

The plan was reviewed twice before and during the first cut, by hand calculation and without simulation. The table keeps each finding that held, its fix and the test or run that covers it. Findings 1 to 13 come from the first review of the plan. Findings 14 to 16 come from the second review and were each checked here with the shortest simulation that shows them. Findings 17 to 20 come from a review of the first cut, read from its netlists and its own benches. Findings 21 and 22 come from the review of the dm bleed resistor, a change of architecture, by a reviewer who had only the specification and the changed part of the plan and who worked by hand and with small decks on the kit's devices. Figures up to finding 16 are from the schematic. From finding 17 on, a figure named extracted comes from ``signoff run signoff/guiska.toml`` with guiska_core extracted from its layout, and the others from ``signoff sim`` of the bench named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Runs
   * - 1
     - Too little envelope growth after start-up at ss_cold: with a spike only three times the oscillation threshold the feed reaches 20 to 40 mV pp.
     - high
     - Spike well above threshold at the slow corners and a large seed from the gate asymmetry. The first cut reaches 3.7 to 4.4 e-folds at the slow corners with a spike about 3.5 times its 1.5 mA threshold (tail current at the coil's centre tap, averaged over one carrier period), because the seed and the growth rate are larger than the plan assumed.
     - Project row startup_growth (burst bench at ss_cold and ss_hot). Halving the asymmetry at tt and ss_hot moved the amplitude by +7% and +11% but the ss_hot peak delay from 1.03 to 1.28 ns (one run of signoff sim burst, recorded in the design notes).
     - yes
   * - 2
     - Slow and hot is worse than slow and cold for start-up and the edge path, and CI did not run it.
     - high
     - Corner ss_hot in the locked limits.
     - Every row runs at ss_hot.
     - yes
   * - 3
     - The MIM share of the tank is about 90%, so the cap corners move the carrier by -12% to +13% and the upper 10-dB edge nears 5.0 GHz at ff_hot.
     - medium
     - Carrier centred near 3.95 GHz. The first cut spans 3.20 to 4.47 GHz at the 10-dB edges over the corners.
     - band_low and band_high rows at every corner.
     - yes
   * - 4
     - Dump and recharge PMOS leakage reaches the diode and is mirrored into the tail.
     - medium
     - NMOS clamp on dm gated by sb; dump switch pfet_01v8_lvt at 0.6 um length and recharge PMOS at 0.25 um, which cut the leakage at ff_hot from 12 to under 1.1 uA.
     - idle bench at ff_hot, saving v(dm).
     - yes
   * - 5
     - Pattern windows shifted to the 10% point put the next burst's lead-in into the zero before it, and the 300 ns record cut the last window.
     - medium
     - Windows shifted to the 1% point; records of 310 and 160 ns; a record that does not cover every window is refused.
     - tests/test_measure.py: planted 5% residue at eight carrier phases, record cut inside the last window.
     - yes
   * - 6
     - The pair's residual gain stretches the decay, so the 250 Mb/s zero reads high.
     - medium
     - dm clamp ends the tail at every falling edge; decay bounded at 3.5 ns.
     - Project row burst_decay at every corner; pattern_zeros at every corner.
     - yes
   * - 7
     - The idle bench at a few-picosecond step would take half an hour, and the CPU estimate left out several runs.
     - medium
     - Idle bench with a 1 ns maximum step; CPU time of every bench recorded.
     - Design notes, CPU times.
     - yes
   * - 8
     - The pair's drains and gates sit at vdd plus the swing, so no terminal pair can be held to 1.98 V.
     - medium
     - The rule covers Vgs, Vgd and Vds of every 1.8 V device; junctions to the substrate are a stated exception.
     - Project row device_voltage on the stress bench, which reads every 1.8 V MOSFET of the flattened schematic at ff_hot.
     - yes, missed at 2.24 V (pending)
   * - 9
     - A loaded Q of 7 to 9 cannot be reached with the coil and tap alone at 8.1 to 8.4.
     - low
     - Loaded Q 6.5 to 8 and trim switches for a unit Q of 20 or more. The tank block bench, with the running pair as 0.46 pF a side, reads a loaded Q of 7.4 to 8.5 over the corners at mid code before the quench resistor, and 3.95 GHz at tt.
     - tank_ac block bench; model fit of the decay. The burst's end follows the bleed-set threshold (finding 22), so the fitted td (0.41 ns at tt, 0.42 to 0.49 ns at the other locked corners) is not the tank's ring-down.
     - yes
   * - 10
     - The .noise point for the jitter estimate lies inside the hysteresis band.
     - low
     - Upper threshold found by a rising sweep, sb set high by .nodeset, din 10 mV below, state checked. The sweep itself also needs sb set high by .nodeset, because a point that fails to converge restarts from gmin stepping and can land on the low branch.
     - Model command, which prints the threshold, sb at the point and the estimate at 10 and 20 mV at every corner. The check that 20 mV moves the estimate by less than a factor of 2 is missed at four of the five locked corners (factor 1.5 at ff_hot, 2.4 to 3.1 elsewhere), so the estimate is reported with that uncertainty.
     - yes, the offset check missed
   * - 11
     - The idle window for din high was ambiguous.
     - low
     - Windows in simulation time: 0.5 to 1.0 us low, 3.0 to 3.5 us high.
     - idle bench; tests/test_measure.py.
     - yes
   * - 12
     - At 500 Mb/s the next window opens while the slow-corner burst is still 10 to 18% of its peak.
     - low
     - None now, because it is a stretch row. A switched tank quench is the mode for it.
     - pattern500 rows, printed.
     - yes
   * - 13
     - The pattern ratios hide a corner-wide amplitude shift.
     - medium
     - Not adopted. The amplitude row holds the level at every corner, and the bench prints the ones and zeros in mV.
     - amplitude row; pattern bench mV figures.
     - yes
   * - 14
     - The first burst after a long idle, which starts from drifted pair sources and a silent tank, was judged at typical only.
     - medium
     - All eight train periods, the first edge from idle among them, are judged for amplitude, peak delay and function; energy keeps periods 3 to 8.
     - amplitude, peak_delay and function rows at every corner; tests/test_measure.py picks the worst period in either order.
     - yes
   * - 15
     - A standard-threshold dump PMOS stops conducting once cs falls to its own threshold, so growth falls short at the slow corners.
     - high
     - Dump switch pfet_01v8_lvt, its leakage budgeted through a 0.6 um length. A standard-threshold dump gave 40 mV pp at ss_cold and 67 mV at ss_hot against 132 and 106 mV with the lvt switch (one train run at each corner).
     - amplitude and startup_growth rows at the slow corners; idle_low at ff_hot.
     - yes
   * - 16
     - Blocks that stay schematic carried no wire loads, and the tank's would vanish with the core's once the core is drawn.
     - medium
     - Wire and bottom-plate estimates in guiska_tank (cw_lp, cw_ln, cw_outp, cw_outn) and guiska_schmitt (cw_sb). Only the core's own estimates go when it is extracted.
     - Every bench simulates them.
     - yes
   * - 17
     - fs, 1.62 V, 85 C, passives high: 99.4 mV pp, 1.293 ns and 0.767 GHz on the train, three binding rows missed. The bandwidth also missed at every 85 C crossing with passives high (0.730 to 0.797 GHz). The tail current lingered near the oscillation threshold for 1 to 2 ns after the envelope peaked.
     - high
     - Locked corner fs_cross. A bleed resistor on dm (about 8 kohm) drains the slow end of the packet, Rspk falls to about 50 ohm, the mirror ratio rises to 6.25 and the tank capacitors were set again on the extracted core. Extracted, fs_cross gives 169 mV, 1.04 ns and 0.958 GHz.
     - Every row at fs_cross; make crossings (doc/crossings.rst); design notes, burst length over process.
     - yes
   * - 18
     - Thin margins at the locked corners before extraction (105.8 mV at ss_hot, 0.835 GHz at ff_hot, a band edge at 3.20 GHz), which the core's wiring would shrink.
     - medium
     - Schematic design targets of 120 mV, 0.9 GHz, 1.05 ns and 3.2 to 4.9 GHz. Extracted, the worst figures are 155 mV, 0.958 GHz, 1.061 ns and 3.21 to 4.57 GHz. The peak delay misses its 1.05 ns target by 0.011 ns at ss_hot.
     - signoff run of both configurations with the core extracted.
     - yes
   * - 19
     - The burst bench read the tail current by the kit device's internal name, which an extracted netlist does not have.
     - medium
     - The tail current is read at the coil's centre tap, from the drops across its two halves, and averaged over one carrier period. The coil stays a model outside the drawn core.
     - burst bench and the startup_growth row on the extracted core; tests/test_measure.py.
     - yes
   * - 20
     - sb overshoots to 2.09 V for a few tens of picoseconds at ff_hot, above 1.98 V on the driver, dump and clamp gates.
     - low
     - Schmitt trigger resized (sb peak 2.040 V). The inner nodes of both stacks still pass the rails when din switches (xmn3 sees 2.24 V), and no six-transistor sizing tried removed it.
     - Project row device_voltage (stress bench at ff_hot).
     - no, pending at 2.24 V
   * - 21
     - ss, 1.98 V, -20 C, passives low, with the bleed at 5 kohm: 10-dB band 1.52 GHz wide with its upper edge at 5.06 GHz (reviewer's stand-in tank), 5.13 GHz in the crossings run. Low passives raise the carrier and the cold burst is the shortest, so the band edges span about 1.84 GHz of the 1.9 GHz allowed.
     - high
     - Bleed raised to about 8 kohm, and the tank capacitors set on the extracted core so that ss_cold keeps 3.2 GHz at the lower edge and this crossing stays under 5.0 GHz. The 3.2 and 4.9 GHz targets cannot both hold at every crossing, and the locked rows are 3.1 and 5.0 GHz.
     - make crossings (doc/crossings.rst); band_low and band_high rows.
     - yes
   * - 22
     - The burst's end does not follow the tank. The bleed moves the threshold that ends the tail, so the time above 1.5 mA still varies from 0.84 ns (ss, 1.98 V, -20 C, passives low) to 1.48 ns (ff, 1.98 V, 85 C, passives high), and the bandwidth from 0.97 to 1.52 GHz over the corners and crossings.
     - medium
     - None in the circuit. The design notes describe the bleed as shortening the tail rather than handing the burst to the tank, and the spread is judged over every crossing, not at fs_cross alone.
     - make crossings (doc/crossings.rst).
     - yes

Review of the input stage and the drawn tank
--------------------------------------------

Findings 23 to 29 restate the open points of the review of the drawn core, with what became of each. Findings 30 to 34 come from a review of the new input stage and the drawn tank by a reviewer who had only the specification, the changed part of the plan and the sources, and who ran the benches on them. That reviewer first saw an intermediate version whose recharge gate was nand(t, sb) in the input stage (finding 34). Figures come from ``bash .ci/run`` on a clean clone of commit f612fd7, with every block extracted, unless a run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Runs
   * - 23
     - The device-voltage row is missed at 2.24 V at ff_hot: the trigger's inner nodes pass the rails (xmn3, xmp3), sb dips below vss during the dump (driver PMOS 2.05 V) and a trim switch's gate sees 2.05 V.
     - high
     - Thick-oxide feedback devices (2.19 V against their 5 V rating), a buffer whose pull-down holds sb, and trim switch gates from a follower one threshold below the pin (1.64 V). The row is still missed at 2.123 V, because at 1.98 V every thin-oxide CMOS node that an edge kicks past a rail exceeds the rating; seven attempts and the reasoning are in the design notes.
     - Project rows device_voltage and device_voltage_thick (stress bench at ff_hot); the cold crossings at 1.98 V outside CI.
     - no, pending at 2.123 V
   * - 24
     - The lower band edge was 3.21 GHz at ss_cold with the tank and the lp, ln wiring estimated (25 fF a side); drawn, the tank's wiring is 60.6 fF a side and the edge fell to 3.14 GHz.
     - high
     - Tank capacitors set again to 8.6 um with every block extracted: 3.23 GHz at ss_cold, and 4.81 GHz at the ss, 1.98 V, -20 C, passives low crossing (make crossings on commit a771cc6).
     - Row band_low of guiska_tank.toml and guiska.toml; make crossings.
     - yes
   * - 25
     - The quench fault was caught by one 10 MHz bin, and after the retune its model band edge reads 3.10 GHz at ss_cold, on the limit, so it is no longer caught.
     - medium
     - Replaced by another slip: the tank capacitors entered 12.6 um square for 8.6 um in the schematic and the layout table, which puts the model's lower band edge at 2.69 GHz at ss_cold.
     - Fault tests/faults/tank_size.patch against model_band_low, in CI.
     - yes
   * - 26
     - sb rose 0.59 to 1.13 ns after din fell, so at 500 Mb/s the smallest one read 0.0014 at ss_cold.
     - medium
     - Buffer on sb (0.33 to 0.58 ns), and a recharge switch of 60 um with a driver of 4 and 10 um: 0.78 at least at the slow corners with every block extracted.
     - Stretch rows pattern500_ones and pattern500_zeros, printed.
     - yes
   * - 27
     - The core's layout script was 615 lines with its own drawing helpers and a fixed trunk coordinate.
     - low
     - layout/primitives.tcl holds the drawing primitives for the three block scripts. The core's script is 362 lines and places the vss trunk east of the widest of its rows, which the tail-width fault's short mirror showed to hold.
     - make layout; DRC and LVS in each drawn block's configuration.
     - yes
   * - 28
     - The peak delay was the argmax of the raw envelope, which hops between near-equal crests a carrier period apart.
     - high
     - The envelope is averaged over one carrier period before its peak is taken, and peak_late_ns gives the latest time within 5% of the peak. With every block extracted the latest peak is 1.014 ns and the latest 5% point 1.173 ns, both at ss_hot.
     - tests/test_measure.py (flat-topped bursts with harmonic ripple); train and burst benches.
     - yes
   * - 29
     - Through a package the burst current closes through the bond wires, and the block holds no decoupling of its own.
     - high
     - None here: the decoupling belongs to the drawn macro, which is listed in signoff/pending.
     - none yet
     - no
   * - 30
     - The input stage still misses device_voltage (2.19 V on the nand version): the nand's series node floated to -0.22 V, the din edge lifts t to vdd + 0.11 V, and the falling sb pushes rs below vss before the dump switch conducts.
     - high
     - The nand was dropped, so its floating node is gone. The kicks on t, s and rs remain (finding 23).
     - device_voltage row.
     - no, pending
   * - 31
     - The recharge and dump switches conduct together at every rising edge: in the nand version s crossed half supply 40 to 76 ps after sb, and 126 fC, a tenth of the packet, flowed through both at ff_hot.
     - medium
     - Kept with the driver in the core. The overlap adds charge from vdd to the packet: amplitude at ss_hot 219.5 mV pp, energy 20.2 pJ at tt (35 pJ allowed), tail peak 24 mA at ff_hot, for which the core's wires were widened. A non-overlapping gate was tried and delayed the burst past 1.2 ns at ss_hot (design notes).
     - energy row; burst bench tail_peak_ma.
     - yes
   * - 32
     - With din low the idle current is 2.26 uA at fs, 1.98 V, 85 C, and 1.96 uA at fs_cross, against 2 uA. The lvt dump switch leaks most at fs.
     - medium
     - Listed, not mended: a 0.7 um dump switch gave 1.33 uA but moved the latest 5% point at ss_hot to 1.224 ns. The specification states the idle current at the fast corner (0.80 uA at ff_hot).
     - idle bench at fs_cross, 1.98 V (signoff sim, outside CI); signoff/pending.
     - no, listed
   * - 33
     - The trigger had 22 mV of hysteresis at ff_hot, and a slow din edge that dips by 40 mV near the threshold gives two bursts.
     - medium
     - Feedback devices at 6 um: 68 mV at ff_hot, 119 to 317 mV elsewhere.
     - Project row schmitt_hysteresis (schmitt block bench, every corner).
     - yes
   * - 34
     - signoff/pending and a comment in the trigger described the old trigger and an sb rise time that the drawn stage does not meet.
     - low
     - Both rewritten from this design's runs.
     - signoff/pending printed by CI.
     - yes

Review of the whole macro
-------------------------

Findings 35 to 39 come from a review of the drawn macro, its supply network and its routing by a reviewer who had only the specification, the changed part of the plan and the sources, and who ran the benches on the extracted macro of commit e828743, one corner at a time. Findings 40 to 45 restate the points that the plan for the macro carried, with what became of each. Figures come from ``bash .ci/run`` on a clean clone of commit 32ba954, with the whole macro extracted, unless a run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Runs
   * - 35
     - The held device-voltage figure is passed cold. At ff, 1.98 V, -20 C, passives low the stress bench read 2.151 V, against 2.121 V at ff_hot and the 2.13 V that device_voltage_held holds at ff_hot alone, on xrech and xdrvp as s dips below vss.
     - medium
     - A second held row, device_voltage_held_cold, at 2.16 V at ff_hot moved to -20 C, its best figure rounded up. The kick on s grows cold, and slower edges cost the peak delay (attempts 5 to 7 in the design notes), so the figure itself was not lowered.
     - Project row device_voltage_held_cold (stress bench, ff_hot at -20 C): 2.15 V.
     - yes
   * - 36
     - The supply network is damped for the bench's 1 nH bond wires only. The supply bench at ff_hot read 8.63 ohm at 1.5 nH and 10.77 ohm at 2 nH against the 8 ohm target, and a run with 3 nH put 2.150 V across the 1.8 V devices, while no row held the device voltage under the package.
     - medium
     - The datasheet states bond wires of at most 1.3 nH in each supply for the impedance target. Outside CI every package row held from 0.5 to 2 nH at ss_hot and ff_hot (the sweep in the design notes). The project row package_device_voltage holds 2.13 V at ff_hot through the package. More capacitance, for example MOS capacitance under the MIM array, was not added in this revision.
     - Project rows supply_impedance (6.53 ohm at ff_hot) and package_device_voltage (2.12 V); bond-wire sweep outside CI.
     - yes at 1 nH
   * - 37
     - The vdd pin and its wire to the filter were 3 um of met2 and carried the whole supply current, 4.1 mA on average over a run of ones at 250 Mb/s at ff_hot and 13 mA at the peak, about 1.4 mA/um. The vss lane was 3 um of met3 with the same current.
     - medium
     - vdd enters the filter's head on a 47.9 um plate of met3 and met4, and vss leaves the core's trunk on an 8 um plate of met3 and met4, both on the east edge (commit 4373f5d).
     - guiska_macro.toml (DRC, LVS, LEF); the pin table from the LEF.
     - yes
   * - 38
     - Every pin lay on the west edge, in the shadow of the coil, which is about 180 um across and centred on the lp and ln axis. The feed, the 100 ps data edge, the trims and both supplies would have had to run under the winding to reach the chip.
     - medium
     - Only lp, ln and ct stay on the west edge. outp and outn leave on the north edge as a pair of equal length, and din, trim0, trim1, vdd and vss on the east edge (commit 4373f5d). The feed wires are now 33.1 fF each, against 15.1 fF before.
     - The pin table in the datasheet, written from the LEF; guiska_macro.toml.
     - yes
   * - 39
     - The impedance row claimed to bound a droop that it does not bound. The droop is set by each burst's charge against the decoupling: the rail fell by 81 mV at ff_hot with 1 nH and by 99 mV with 3 nH, while the impedance row passed.
     - low
     - Project row package_rail_droop, at most 100 mV below the supply at every corner, and the impedance row's reason removed.
     - Project row package_rail_droop: 81.9 mV at ff_hot.
     - yes
   * - 40
     - The device-voltage row is missed at 2.12 V at ff_hot after seven attempts. The kit's own sky130_fd_sc_hd inverters (inv_1, inv_4 and inv_16 driving four inv_16 from a 100 ps edge) put 2.029 V across an off device at ff_hot, and dip to -27 mV.
     - high
     - Out of reach for any CMOS logic of the kit at the top supply. The row keeps its limit and carries out_of_reach with the records of attempts 5 to 7, and device_voltage_held and device_voltage_held_cold hold the best figures.
     - device_voltage (printed, unmet, may stand at a release); bench inverters (``signoff sim signoff/guiska.toml inverters --corner ff_hot``).
     - yes
   * - 41
     - With din low the idle current is 1.96 uA at fs, 1.62 V, 85 C and 2.26 uA at fs, 1.98 V, 85 C, against the 1.6 uA design target with the decoupling, through the lvt dump switch. ff_hot reads 0.80 uA.
     - medium
     - Not mended. A 0.7 um dump switch meets it (1.33 uA) but moves the latest time within 5% of the envelope peak at ss_hot by about 50 ps. The decoupling is MIM and leaks nothing in the kit's model. The crossing is listed in signoff/pending.
     - Idle bench at the crossings (``make crossings``).
     - listed
   * - 42
     - CI took 135 CPU-minutes before the macro, and the macro and the package bench add to it, against a budget of 160 CPU-minutes and 30 minutes wall.
     - medium
     - The train, pattern, pattern500 and package benches take a 4 ps maximum step for 2 ps, which moved the train's figures at tt by 0.2% at most for half its CPU time. CI took 14 min 39 s wall and 80.4 CPU-minutes.
     - ``time bash .ci/run`` on a clean clone of commit 32ba954.
     - yes
   * - 43
     - The latest time within 5% of the envelope peak was 1.173 ns at ss_hot, 27 ps from 1.2 ns, and the sb route across the macro adds delay.
     - medium
     - The tank capacitors at 8.15 um raised the carrier by about 2% and took the figure to 1.159 ns at ss_hot, 9 ps over the 1.15 ns design target. The envelope peak itself is at 1.01 ns there.
     - Train bench at ss_hot (peak_late_ns printed).
     - yes
   * - 44
     - A decoupling sized on one burst's droop resonates with the bond wires near 200 to 350 MHz with a Q near 2 to 10, inside the spectrum of a 250 Mb/s stream. With a 2 ohm filter the supply bench read 9.9 ohm at 347 MHz at tt, and the rail at ff_hot rose 47 mV over the supply.
     - high
     - A 5 ohm filter in series with the vdd pin damps the loop (Q about 1 with 1 nH in each supply), and about 100 pF of MIM holds the rail at ct, where the coil's centre tap lands.
     - Project rows supply_impedance, package_rail_droop and the package rows at every corner.
     - yes
   * - 45
     - The power spectral density was a Welch estimate, whose maximum over the band's bins sits a few dB above the continuous level and which loses up to 1.4 dB on a line between bins.
     - medium
     - The emission figures are computed in closed form from the fitted burst's spectrum, with the continuous part and the lines apart and each line counted whole in its 1 MHz. The Welch estimate is kept only as a cross-check in the tests.
     - tests/test_emission.py; the emission table in the datasheet.
     - yes

Review of the polarity mode
---------------------------

Findings 46 to 50 come from a review of the polarity path by a reviewer who had not seen the design, who read its netlist, benches, rows and measurement and ran the benches and variants of them on the extracted macro of commit a0a4d8f (copies of the decks where named). The circuit of that commit differs from the one delivered only in the first stage's hvt pfet, 0.42 um wide there and 0.55 um now (design notes, kit model bins).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Runs
   * - 46
     - pol falling 0.8 ns before din, the setup then given, left a correlation of -0.983 at fs_cross and -0.931 at fs_cross moved to -20 C, and 0.6 ns left -0.946 at tt with 26 ps between the peaks. A 250 Mb/s stream of ones with pol alternating 0.8 ns before din read -0.977 and 37 ps at fs, -20 C. The first stage lifts pola through its small hvt pfet, and the crossover was still switching 0.5 ns after din.
     - high
     - The setup is 1.2 ns. fs_cross at -20 C read -0.99998 at 1.0 ns and the alternating stream -0.9988, but once the first stage's pfet had left the kit's failing model bin (design notes), ss_cold needed 1.2 ns (-0.888 at 1.0 ns, -0.9992 at 1.2 ns). The package bench changes pol 1.5 ns before din. The first stage is kept small to hold the current with pol between levels (finding 49).
     - Inversion rows at every corner, with pol falling 1.2 ns before the pol-low burst; ``make timing``.
     - yes
   * - 47
     - No row tested pol near din. The inversion rows saw pol rise 4 ns before din, and the package bench changes pol 1 ns before din. With pol moved to 0.5 ns before din in a copy of the package bench at tt, every pol-low one after a falling edge correlated only 0.79 to 0.81 with the negated lone pol-high burst, and every package row still passed. The package's least correlation (0.935 at ss_hot) is also set by its pol-low lone burst, the first after the operating point.
     - medium
     - The inversion bench now starts pol high, lets it fall 1.2 ns before the pol-low burst (the setup on the slower edge) and rise 2 ns after that burst's din edge (the hold), so that its rows hold both limits at every corner. The package's first lone burst is not preceded by another, so its correlation figure stays a record with no row.
     - Inversion rows at every corner; package polarity row.
     - yes
   * - 48
     - The gate rail sags when pol changes often. With pol alternating 1 ns before din at 250 Mb/s, the rail fell from 1.33 to 0.89 V at ss_hot and the ones to 0.834 of the lone burst (0.774 at fs, -20 C). The crossover itself costs about 20% of the amplitude (178 mV pp at ss_hot on the train, against 224 mV before the mode).
     - medium
     - Not mended. The follower's source rides well above its body, so it refills the rail only once the rail has fallen by about a threshold, and a stiffer rail needs a static current that the idle rows do not allow. The inversion stays exact from burst to burst because both pairs take their gates from the same rail, and the amplitude rows (100 mV) and package rows keep their margins.
     - Package rows (pattern with pol from a PRBS9) at every corner.
     - yes
   * - 49
     - pol's input threshold lies between 0.71 and 0.88 V over the corners, and with pol held there the first stage conducts from rail to rail: 102.5 uA at 0.71 V at ff_hot, against 1.74 uA at half the supply.
     - low
     - Not mended. pol is a CMOS input like din and must be driven to its levels. The datasheet gives the current at the threshold.
     - Idle bench with pol held at 0.71 V at ff_hot, a copy of the deck.
     - no
   * - 50
     - The pol buffer's devices reach 2.07 V at ff_hot (2.09 V in the CI run of commit 601e0cb), above the 1.98 V rating of the 1.8 V devices, when pola is kicked about 0.09 V past a rail on a pol edge. The rows see the whole block at 2.12 V, which the core sets, so they would not notice this figure growing.
     - low
     - Not mended. The figure lies under the 2.13 V to which the block is held. The crossover's own switches reach 1.89 V.
     - package_device_voltage, over the pattern with pol scrambled (the whole block); the figure for the polarity devices alone is in the datasheet.
     - yes
   * - 51
     - Into the specified feed (no DC path), the first burst after power-up read 0.005 of the lone burst at ss_cold (commit fdc5abb, extracted).
     - high
     - Each tap node bled to vss through about 8.4 kohm.
     - Power-up rows at every corner.
     - yes
