# Guiska

Guiska is a differential impulse-radio UWB pulse generator in SKY130, hard IP for the transmit side of a short-range radio chip. Each rising edge of a 1.8 V data input makes exactly one carrier burst in the 3.1 to 5.0 GHz band at a 100 ohm antenna feed. Between bursts the block draws only leakage. It is delivered as one drawn block, guiska_macro, which an integrator places beside the coil and the antenna pad.

A Schmitt trigger with a two-inverter buffer squares the data edge into sb. A charge packet from a MIM capacitor is then dumped through a poly resistor into a diode-connected NMOS, and the mirrored current spike switches a cross-coupled NMOS pair on an LC tank for about a nanosecond. A bleed resistor on the mirror's gate drains the slow end of the packet, so the tail current falls through the pair's oscillation threshold soon after the envelope peaks. Two gate resistors of different value steer the rising tail current to one side, so every burst starts from a large seed of fixed phase. The tank then rings down through its own losses and a quench resistor. This is the pulsed-oscillator technique of the differential impulse generator in the SiGe UWB chipset paper (section IV.A, "Differential impulse generator"), moved to CMOS.

A pol input inverts the burst at the feed, so that a stream whose polarity is scrambled by a second PRBS carries no spectral lines. Two pairs of lvt NMOS switches after the tap capacitors join lp's tap to outp and ln's to outn with pol low, and the other way round with pol high. The tank, its seed and its timing are the same in both states, so the pol-high burst is the negative of the pol-low burst by construction, and each state loads lp, ln, outp and outn alike. The switch gates come from a rail one lvt threshold below ct, so that a conducting switch's channel can swing below vss inside the 1.98 V rating. A poly bleed (8.4 kohm in the kit's model at tt) holds each tap node at vss, so the feed needs no DC path of its own, and the first burst after power-up no longer depends on one.

The trigger and the core run from ct, a rail inside the block that about 100 pF of MIM decoupling holds to vss and that a 5 ohm poly filter feeds from the vdd pin. The coil's centre tap lands on the ct pin, so the burst's tail current, up to 23.5 mA for about a nanosecond at ff_hot (burst bench, extracted layout, CI run of commit 4d53168), closes through the decoupling and not through the package.

```
 vdd --[filter, 5 ohm]--+-- ct (pin) ------------------------- coil centre tap
                        |     |            |                        |
                   [decoupling, 100 pF]    |                  lp/ln (pins) --[coil]
                        |     |            |                        |
din --[schmitt]-- sb --[spike]-- tail --[pair]-- lp/ln --[tank]-- outp/outn --> feed
  50 ohm   trigger,   driver, steering pair,      MIM, trim,   100 ohm diff,
  100 ps   buffer     Cspk, Rspk, bleed,          tap          0.3 pF a side
                      diode, tail
trim0, trim1, pol --------------------------------> [tank: trim units, polarity crossover]
 \_______________________ guiska_macro (drawn) ______________________/
```

![Burst and spectrum at tt](doc/burst_tt.png)

The plot is the last period of the 100 MHz train at tt with the whole macro extracted from its layout, drawn by `make datasheet` from the sign-off run named in its title.

A Python burst model (guiska/model.py) describes each burst as v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi) from its onset t0, fitted to the lone burst of the transistors at the same corner. It gives the spectrum, the patterns and, in closed form, the power spectral density of a PRBS stream at the feed, and it is held to the transistors' 10-dB bandwidth at tt. doc/datasheet.rst is the reference manual, with every figure's limit, worst corner, source and run.

| Key parameter | Value | Source |
|---|---|---|
| band (10 dB, 100 MHz train) | 3.26 to 4.58 GHz over the locked corners | extracted layout |
| 10-dB bandwidth | 1.01 GHz at least (fs_cross) | extracted layout |
| feed amplitude | 177 mV pp at least (ss_hot) | extracted layout |
| din to envelope peak | 1.00 ns at most (ss_hot) | extracted layout |
| energy per burst | 20.0 pJ at tt, pol low | extracted layout |
| idle current | 0.81 uA (din low) and 0.10 uA (din high) at ff_hot, with pol low or high | extracted layout |
| pol-high burst against the pol-low burst | correlation -0.999 or lower, peaks within 9 ps, amplitudes within 1.0% | extracted layout |
| pol setup and hold around din's rising edge | 1.2 ns and 2.0 ns | extracted layout |
| highest PRBS rate under -41.3 dBm/MHz at the feed | 37.0 Mb/s on-off at tt, at least 250 Mb/s with pol scrambled | model |
| first burst after power-up into a feed with no DC path (2 us ramp, din edge 200 ns later) | 0.94 of the lone burst at least (ss_hot), 171 mV pp | extracted layout |
| block size | 307.3 by 327.5 um (100,620 um2) | layout |

The figures are the worst over the five locked corners in `bash .ci/run` on a clean clone of commit 894d34b, with the whole macro extracted, and the compliant rates come from the model fitted in the same run. The rates leave out the antenna's gain and the feed's loss. The setup and hold are the least times that held every inversion row at the five corners in the sweeps that the datasheet names, and the inversion rows hold them in every CI run.

## Status

| Block | Schematic | Schematic simulation | Layout | DRC | LVS | Extracted simulation |
|---|---|---|---|---|---|---|
| guiska_schmitt (trigger and buffer) | done | done | done | done | done | done |
| guiska_core (spike generator and pair) | done | done | done | done | done | done |
| guiska_tank (tank, trim, tap, polarity crossover) | done | done | done | done | done | done |
| guiska_macro (the three blocks, supply filter, decoupling and wiring) | done | done | done | done | done | done |
| guiska_coil | model | done | never drawn | | | |

guiska_macro has a configuration of kind analog (signoff/guiska_macro.toml) with zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, a LEF check and its locked row, the 10-dB bandwidth of the train, on its extracted netlist. Each of the three blocks keeps its own configuration (signoff/guiska_schmitt.toml, guiska_core.toml, guiska_tank.toml) with its DRC, LVS and one locked row. signoff/guiska.toml, of kind models, holds every row of the specification and the project's own rows, and simulates the macro's extracted netlist, so that every row judges the whole drawn block. There are no wire estimates left in the netlists.

## Results

The figures below come from `signoff run signoff/guiska.toml` (its spec/table.md), run by `bash .ci/run` on a clean clone of commit 894d34b, with the whole macro extracted from its layout (capacitance only), all with the kit's corner models. Model rows come from the burst model fitted to that circuit's lone burst at each corner. Worst is the value nearest the limit over the corners where the row is held. Every locked row is run with pol low. The pattern rows compare each bit with the lone burst that opens the same run at the same corner, in bit windows shifted by that burst's delay from din to 1% of its envelope peak. Through the package a one with pol high is compared with the run's lone pol-high burst instead, and the windows follow the pol-low lone burst that opens the run.

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| 10-dB bandwidth, 100 MHz train | at least 0.8 | 1.01 | GHz | fs_cross | extracted layout |
| lowest frequency within 10 dB | at least 3.1 | 3.26 | GHz | ss_cold | extracted layout |
| highest frequency within 10 dB | at most 5.0 | 4.58 | GHz | tt | extracted layout |
| feed amplitude, smallest burst | at least 100 | 177 | mV pp | ss_hot | extracted layout |
| input to envelope peak, latest burst | at most 1.2 | 1.00 | ns | ss_hot | extracted layout |
| smallest one at 250 Mb/s | at least 0.5 | 0.955 | | fs_cross | extracted layout |
| largest zero at 250 Mb/s | at most 0.1 | 0.0074 | | fs_cross | extracted layout |
| energy per burst at 100 MHz | at most 35 | 20.0 | pJ | tt | extracted layout |
| idle current, input low | at most 2 | 0.806 | uA | ff_hot | extracted layout |
| idle current, input high | at most 2 | 0.103 | uA | ff_hot | extracted layout |
| lone-burst amplitude, 20 mismatch samples | at least 80 | 344 | mV pp | tt | extracted layout |
| periods without exactly one burst | 0 | 0 | | every corner | extracted layout |
| model against transistor bandwidth | at most 15 | 3.06 | % | tt | model |
| 10-dB bandwidth (stretch) | at least 1.5 | 1.01 | GHz | fs_cross | extracted layout, missed |
| smallest one at 500 Mb/s (stretch) | at least 0.5 | 0.766 | | ss_cold | extracted layout |
| largest zero at 500 Mb/s (stretch) | at most 0.1 | 0.070 | | fs_cross | extracted layout |
| 10-dB bandwidth of the whole macro (guiska_macro.toml) | at least 0.8 | 1.01 | GHz | fs_cross | extracted layout |

The project's own rows, in the same run:

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| correlation of the pol-high with the pol-low burst | at most -0.98 | -0.999 | | ss_cold | extracted layout |
| peak-delay difference, pol high against pol low | at most 20 | 9 | ps | ss_cold | extracted layout |
| amplitude ratio, pol high over pol low | 0.95 to 1.05 | 0.990 | | fs_cross | extracted layout |
| 10-dB bandwidth, lone pol-high burst | at least 0.8 | 1.02 | GHz | fs_cross | extracted layout |
| lower and upper 10-dB band edges, lone pol-high burst | 3.1 to 5.0 | 3.26 to 4.59 | GHz | ss_cold, tt | extracted layout |
| feed amplitude, lone pol-high burst | at least 100 | 175 | mV pp | ss_hot | extracted layout |
| din to envelope peak, lone pol-high burst | at most 1.2 | 1.00 | ns | ss_hot | extracted layout |
| idle current with pol high, din low and din high | at most 2 | 0.806, 0.103 | uA | ff_hot | extracted layout |
| ones of wrong polarity at 250 Mb/s through the package, pol scrambled | 0 | 0 | | every corner | extracted layout |
| smallest one at 250 Mb/s through the package | at least 0.5 | 0.858 | | ss_cold | extracted layout |
| largest zero at 250 Mb/s through the package | at most 0.1 | 0.0069 | | fs_cross | extracted layout |
| smallest burst through the package | at least 100 | 155 | mV pp | ss_hot | extracted layout |
| latest envelope peak through the package | at most 1.2 | 0.998 | ns | ss_hot | extracted layout |
| rail droop at the block through the package | at most 100 | 82.1 | mV | ff_hot | extracted layout |
| largest 1.8 V device voltage through the package | at most 2.13 | 2.12 | V | ff_hot | extracted layout |
| rail impedance at the block, 1 MHz to 1 GHz | at most 8 | 6.52 | ohm | ff_hot | extracted layout |
| envelope growth at the slow corners | at least 3 | 5.12 | e-folds | ss_cold | extracted layout |
| envelope below 10% after the edge | at most 3.5 | 2.56 | ns | fs_cross | extracted layout |
| 10-dB bandwidth at fs_cross, 1.98 V | at least 0.8 | 0.997 | GHz | fs_cross | extracted layout |
| largest Vgs, Vgd or Vds of a 1.8 V device | at most 1.98 | 2.12 | V | ff_hot | extracted layout, out of reach |
| the same, held at its best | at most 2.13 | 2.12 | V | ff_hot | extracted layout |
| the same at ff_hot moved to -20 C, held at its best | at most 2.16 | 2.15 | V | ff_hot, -20 C | extracted layout |
| largest Vgs, Vgd or Vds of a thick-oxide device | at most 5.0 | 2.19 | V | ff_hot | extracted layout |
| trigger hysteresis | at least 50 | 68.1 | mV | ff_hot | extracted layout |
| lower 10-dB band edge of the model | at least 3.1 | 3.32 | GHz | ss_hot | model |
| upper 10-dB band edge of the model | at most 5.0 | 4.61 | GHz | tt | model |
| model amplitude | at least 100 | 186 | mV pp | ss_hot | model |
| highest line over the continuum, scrambled PRBS stream up to 250 Mb/s | at most 3 | -38.4 | dB | ff_hot | model |
| first burst after power-up, relative to the lone burst | at least 0.5 | 0.940 | | ss_hot | extracted layout |
| feed amplitude, first burst after power-up | at least 100 | 171 | mV pp | ss_hot | extracted layout |

The package rows come from the 250 Mb/s pattern sent through one bond wire of 1 nH and 0.1 ohm in each supply (benches/package.spice), and the impedance row from an AC run through the same package. The model bench also prints a timing-jitter estimate from .noise at the trigger's output, which is an estimate because ngspice has no periodic noise analysis and its devices are silent in transient. The planted faults are caught in the same run: the tail entered with 4 fingers by function_typical, the tank capacitors entered 12.6 um square for 8.15 um by model_band_low, both gate resistors drawn at one length by the core's peak_delay, and the crossed pair's driver fed from the same side of pol as the straight pair's by inversion_correlation.

The device-voltage row is out of reach for any CMOS logic of the kit at the top supply, where the supply equals the 1.98 V rating. The kit's own sky130_fd_sc_hd inverters put 2.03 V across an off device at ff_hot (benches/blocks/inverters.sp, `signoff sim signoff/guiska.toml inverters --corner ff_hot` on commit f7858fd, the kit's cells from their netlists). The row keeps its limit and carries out_of_reach with the records of three attempts (doc/records/), and the held rows keep the design at its best figure.

guiska_macro, guiska_core, guiska_schmitt and guiska_tank end SIGNOFF PASS. signoff/guiska.toml ends SIGNOFF OPEN, because the device-voltage row, which carries out_of_reach, is open. No other row is open. `signoff run --release`, run afterwards on each configuration in the same clone, gives the same verdicts.

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 C, high), ff_hot (ff, 1.98 V, 85 C, low) and fs_cross (fs, 1.62 V, 85 C, high). doc/crossings.rst holds 23 more crossings (`make crossings` on commit 50c6b34, before the tap nodes' bleeds, with the inversion bench run again on commit 1e06693 at a 2 ps step, when its pol edges moved to the setup and hold limits), every combination of supply, temperature and passives at ff and fs among them, run outside CI with the whole macro extracted, with pol low and high. Every row holds there except the energy row, which the specification states at tt (41.6 pJ at ff, 1.98 V, 85 C, passives high), and the idle current with din low at fs, 1.98 V, 85 C (2.27 uA with pol at either level, where the specification states it at the fast corner). What is not met or not built yet is listed in signoff/pending, which the test command prints.

## Layout

![guiska_macro layout](doc/guiska_macro_layout.png)

guiska_macro is 307.3 by 327.5 um (100,620 um2). The coil's terminals lp and ln and its centre tap ct are on the west edge, where the coil is placed. The feed pins outp and outn leave on the north edge as a pair of equal length, and din, pol, trim0, trim1, vdd and vss on the east edge, away from the coil. The tank sits at the west end, turned so that its spines run east, and the lp and ln links to the core are mirror images about the pair's axis; in the extracted netlist of `signoff run signoff/guiska_macro.toml` on commit eaca5d0, lp and ln carry 166.3 and 164.6 fF and outp and outn 57.0 and 56.9 fF. The decoupling array of 8 by 7 MIM units lies under the blocks, with a band along its top that carries ct on met4 and met5 over vss on met3, onto which every block drops its straps. The pin table with each pin's layer and position is in the datasheet.

| guiska_schmitt | guiska_core | guiska_tank |
|---|---|---|
| ![guiska_schmitt layout](doc/guiska_schmitt_layout.png) | ![guiska_core layout](doc/guiska_core_layout.png) | ![guiska_tank layout](doc/guiska_tank_layout.png) |

Each block is drawn in Magic from the kit's device generators by its own script in layout/, on the drawing primitives of layout/primitives.tcl (boxes, vias, plates, generator cells and tap rings), and `make layout` writes build/layout/NAME.gds for each, the macro last, because its script places the other three from their GDS. The pictures are drawn by KLayout from the GDS with `make layout-png`.

| Block | Area | Floorplan and matching |
|---|---|---|
| guiska_schmitt | 343 um2 | din enters on the west, sb leaves on the east on a 2 um met3 strap. Each column holds an NMOS under the channel and a PMOS over it, in signal order: trigger, thick-oxide feedback (xmp3 in its own n-well), then the two buffer stages. |
| guiska_core | 11,385 um2 | The pair sits in one row of 10-finger chunks, common-centroid and mirror-symmetric about the axis between its halves, with dummies at both ends. The diode and tail are interdigitated from 2-finger chunks with the diode at the centre. The two gate resistors are drawn by one generator at the same width and heads and differ only in length (0.5 and 3 um), so the asymmetry that seeds each burst is extracted as drawn. The lp, ln, tail and vss wires are sized for the 24 mA tail peak at ff_hot. |
| guiska_tank | 6,158 um2 | Mirrored about the axis between lp (west) and ln (east): the anti-parallel tank capacitors, the two trim units (MIMs mirrored, switch, follower and leaker on the axis, pull resistors mirrored), the tap capacitors and, under each, its side of the polarity crossover. The gate buses cross the axis between the straight and the crossed switch, outp and outn change lanes at the axis over one met3 bridge, each tap's bleed resistor stands beside its switches, and the pol buffer, the mirrored drivers, the rail and its reservoir lie in a row below. |
| guiska_macro | 100,620 um2 | The three blocks, the supply filter stood upright east of the core, and the decoupling under them, as described above. |

## Use

On a fresh machine with the tools below, these commands do everything:

| Command | What it does |
|---|---|
| `make sim` | sets up the Python environment under build/, draws the blocks, simulates the typical burst train on the extracted macro, prints its figures and writes build/burst_tt.png |
| `make test` | runs the tests, draws the blocks, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make layout` | draws guiska_schmitt, guiska_core, guiska_tank and guiska_macro and writes build/layout/NAME.gds for each, and the macro's LEF |
| `make lef` | draws the blocks and reports build/lef/guiska_macro.lef, the macro's abstract with its pins on metal and an obstruction over the rest |
| `make layout-png` | draws the layout pictures in doc/ from the GDS |
| `make crossings` | outside CI, runs the train, burst, schmitt, tank_ac, idle, idle_pol and inversion benches at the crossings of the specified ranges and the locked corners, and writes doc/crossings.rst |
| `make spread` | outside CI, runs the model bench, with its transistor train, at the locked corners and the crossings, and writes doc/spread.rst |
| `make trim` | outside CI, runs the model bench with its transistor train at tt for the four trim codes, and writes doc/tables/trim.rst |
| `make timing` | outside CI, sweeps pol's edges on the inversion bench at the locked corners for its setup and hold times, and leaves the runs in build/timing |
| `make wakeup` | outside CI, sweeps the wait after a 1 ns and a 2 us supply ramp on the power-up bench at the slow corners and tt, and writes doc/tables/wakeup.rst |
| `make datasheet` | after `make test`, writes the datasheet's tables in doc/tables/ and its plots from the sign-off run in build/signoff, naming the run given as RUN |

CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, into the supply filter |
| vss | ground | |
| din | input | data edge, 1.8 V CMOS from 50 ohm with 100 ps edges |
| pol | input | polarity, 1.8 V CMOS from 50 ohm with 100 ps edges; high inverts the burst at the feed |
| trim0, trim1 | input | static band trim, each switches one trim unit onto both tank sides; mid code is trim0 high and trim1 low |
| outp, outn | output | differential feed through the tap capacitors, 100 ohm differential with 0.3 pF a side |
| lp, ln | inout | the coil's terminals |
| ct | inout | the decoupled rail inside the block, for the coil's centre tap and nothing else |

## Blocks

| Cell | File | Contents |
|---|---|---|
| guiska_schmitt | cells/guiska_schmitt.spice, layout/guiska_schmitt.tcl | six-transistor CMOS Schmitt trigger with thick-oxide feedback devices (din to t) and a two-inverter buffer (t to u to sb) |
| guiska_spike | cells/guiska_spike.spice | driver, steering pair, dm clamp, Cspk, Rspk, dm bleed, diode and tail NMOS |
| guiska_pair | cells/guiska_pair.spice | cross-coupled NMOS pair, unequal gate resistors, quench resistor |
| guiska_core | cells/guiska_core.spice, layout/guiska_core.tcl | guiska_spike and guiska_pair |
| guiska_tank | cells/guiska_tank.spice, layout/guiska_tank.tcl | anti-parallel MIM tank, two switched trim units with their gate followers, tap capacitors and their bleeds to vss, polarity crossover with its pol buffer, gate rail and drivers |
| guiska_macro | cells/guiska_macro.spice, layout/guiska_macro.tcl, symbols/guiska_macro.sym | the three blocks, the supply filter (res_generic_po, 48 by 5 um) and the decoupling (56 MIM units of 30 by 30 um), drawn and extracted as one block |
| guiska_coil | models/guiska_coil.spice | lumped centre-tapped coil, 2.0 nH differential, Q of 10 at 4 GHz |
| guiska | cells/guiska.spice | guiska_macro and the coil, as the benches use it |

Inner nets keep their names in every netlist: t, u, x and y in the trigger, sb, s, cs, rs, dm, tail, gp, gn, lp, ln and ct. The extracted macro is flat, so benches probe a net below it with the rest of the path joined by underscores, as v(xdut.xmacro.xcore_xspike_dm).

## Benches and measurement

The benches in benches/ are plain ngspice decks. Each drives din from 50 ohm with 100 ps edges and loads the feed as specified, with 100 ohm differential and 0.3 pF a side and no DC path (the power-up bench adds 10 Mohm a side, standing in for none). Most feed vdd and vss from ideal sources (benches/feed.spice). Each deck drives pol itself, and every locked row holds it low. The package and supply benches feed them through one bond wire of 1 nH and 0.1 ohm in each supply from a supply held ideal on the board (benches/package.spice). train.sp, pattern.sp, pattern500.sp, stress.sp and package.sp are written by `python3 -m guiska.stimulus`, which takes the save lists of stress.sp and package.sp from the schematic netlists and the drawn cells of signoff/guiska.toml, so it must be rerun after a MOSFET is added to or removed from a cell or a cell is drawn. guiska/measure.py reads each record, resamples it to 1 ps, forms the envelope from the analytic signal and prints the figures that the sign-off judges. The peak delay is taken from the envelope averaged over one carrier period, so that it does not hop between near-equal crests, and the latest time within 5% of that peak is printed beside it. A period counts as holding a burst only when its swing reaches 50 mV pp, half the specified minimum amplitude, so feedthrough alone is never taken for a burst. The burst bench reads the tail current at the coil's centre tap and the measurement averages it over one carrier period. guiska/stress.py flattens the netlists in cells/ and models/ to their MOSFETs and prints the largest Vgs, Vgd and Vds of the 1.8 V devices in a record, with the device that sets each, and apart from them the largest of the thick-oxide devices, which the project holds to their own 5 V rating. benches/blocks/ holds the block benches of the Schmitt trigger and the tank, and the kit's inverter chain that stands beside the device-voltage row.

| Bench | Stimulus | Figures |
|---|---|---|
| train | eight 100 MHz periods, 85 ns, 4 ps step | bw10_ghz, f_low_ghz, f_high_ghz, amp_mvpp, peak_delay_ns, peak_late_ns, energy_pj, wrong_periods |
| pattern, pattern500 | five zeros, a lone one, five zeros and 64 bits of PRBS7, return to zero at 250 and 500 Mb/s, 4 ps step | ones_min_rel, zeros_max_rel, and the same in mV |
| package | three zeros, a lone one with pol low, three zeros, a lone one with pol high, three zeros and 32 bits of PRBS7 at 250 Mb/s through the package, with pol from a PRBS9 that changes 1.5 ns before a din edge, saving every MOSFET's nets | the pattern figures (each one against the lone burst of its own polarity), polarity_correlation_min, wrong_polarity, burst_min_mvpp, peak_delay_ns, rail_min_v, rail_max_v, rail_droop_mv, rail_rise_mv, and the stress figures |
| supply | din low, 1 A of AC test current from ct to vss through the package, 1 MHz to 2 GHz | z_low_ohm, z_peak_ohm, f_peak_mhz, z_1ghz_ohm |
| idle | din low to 1 us, then high to 3.5 us | low_ua, high_ua |
| idle_pol | the idle stimulus with pol held high | low_ua, high_ua |
| inversion | one burst from the operating point, then a lone burst with pol low and one with pol high (pol falls 1.2 ns before the pol-low burst and rises 2 ns after its din edge), 4 ps step; the timing sweeps move pol's edges with --at | correlation, phase_deg, delay_difference_ps, amplitude_ratio, and the amplitude, peak delay, bandwidth and band of the pol-high burst |
| burst | one edge after 5 ns, 2 ps step | amp_mvpp, peak_delay_ns, peak_late_ns, tail_peak_ma, growth_efolds, decay10_ns |
| powerup | the lone burst from the operating point, then the supply ramped from 0 V in 2 us with no initial condition and one edge 200 ns later, steps of up to 1 ns on the ramp with a truncation tolerance of 0.2; `make wakeup` moves the ramp and the wait with --at | first_mvpp, lone_mvpp, first_rel, carrier_shift_pct, before_edge_mvpp, and the gate rail, tap nodes and feed at the edge |
| stress | the train stimulus at a 2 ps step, saving only the drain, gate and source nets of every MOSFET | vgs_max, vgd_max, vds_max, vmax (1.8 V devices), thick_vmax |
| schmitt | a 100 ps edge, then a slow triangle on a second trigger, with the buffer and the core's gates as its load | tpd_rise_ps, tpd_fall_ps, vth_up, vth_down, hysteresis_mv, idle currents |
| inverters | the kit's inv_1, inv_4 and inv_16 driving four inv_16 from a 100 ps edge, no row | peak_v, dip_mv, vmax |
| model | a command (guiska/model_bench.py): the lone burst with pol low and with pol high, the jitter decks and, at tt, the 100 MHz train, all on signoff's corner header and netlists | the fit of each burst (f0_ghz, tr_ns, td_ns, a_mv, t0_ns, and high_... for pol high), the model's band, amplitude, patterns and emission of the on-off and the scrambled stream, jitter_estimate_fs, bw10_error_pct at tt |

The model bench runs its decks through ngspice in its own run folder, from the corner header and the cells netlist that signoff names in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it sees the whole macro extracted. It fits the burst model to the lone burst at the feed by least squares, once with pol low and once with pol high, forms the train spectrum from the fitted burst's Fourier transform, superposes bursts for the PRBS9 patterns, gives the power spectral density of a PRBS stream in closed form from the fitted burst's spectrum, and at tt compares the model's 10-dB bandwidth with the transistor train, which the fit never sees. guiska/jitter.py writes the jitter decks: a rising DC sweep of the Schmitt trigger's schematic alone for its upper threshold (extraction adds only capacitance, which a DC sweep does not see), then .noise at the trigger's output t on the whole circuit 10 and 20 mV below it, with t and sb held high. Any failed simulation or fit ends the command with a non-zero exit.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| SKY130 kit (sky130A) under $PDK_ROOT | device models and the kit's standard-cell netlists |
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement and plots, installed by make into build/venv |
| Magic and netgen | drawing the blocks and the LEF; the sign-off's extraction and LVS |
| KLayout | the sign-off's DRC, and the layout pictures |
| xschem | reading the block's symbol (not needed by CI) |
| make | the commands above |

## Documents

doc/datasheet.rst is the reference manual: design, ports and pins, operating conditions, supply and package, power-up and the feed at DC, electrical characteristics, the burst model, emission, the jitter estimate, the trim codes, views, layout, the runs behind its figures and what was not run. Its tables in doc/tables/ are written by guiska/datasheet.py from the sign-off's spec/values.csv, the printed figures of the package, inversion and power-up benches, the macro's LEF and the model bench's results, and from the runs of `make trim` and `make wakeup`. doc/spread.rst, written by `make spread`, holds the model's fit and figures against the transistor train at every locked corner and crossing. doc/crossings.rst, written by `make crossings`, holds the train, burst and block figures at each crossing and locked corner, in bold where they miss a limit. Figures from runs on earlier commits name their commit, and the datasheet's Runs section gives how the circuits of each differ from the delivered ones. doc/design_review.rst keeps the findings of the design reviews and the run that covers each. doc/design_notes.rst records each design failure met while designing, with its cause and fix, and the CPU time of the benches. doc/records/ holds the records of the device-voltage attempts that the row's out_of_reach names.
