# Guiska

Guiska is a differential impulse-radio UWB pulse generator in SKY130, hard IP for the transmit side of a short-range radio chip. Each rising edge of a 1.8 V data input makes exactly one carrier burst in the 3.1 to 5.0 GHz band at a 100 ohm antenna feed. Between bursts the block draws only leakage.

A Schmitt trigger with a two-inverter buffer squares the data edge into sb. A charge packet from a MIM capacitor is then dumped through a poly resistor into a diode-connected NMOS, and the mirrored current spike switches a cross-coupled NMOS pair on an LC tank for about a nanosecond. A bleed resistor on the mirror's gate drains the slow end of the packet, so the tail current falls through the pair's oscillation threshold soon after the envelope peaks. Two gate resistors of different value steer the rising tail current to one side, so every burst starts from a large seed of fixed phase. The tank then rings down through its own losses and a quench resistor. This is the pulsed-oscillator technique of the differential impulse generator in the SiGe UWB chipset paper (section IV.A, "Differential impulse generator"), moved to CMOS.

```
              vdd                         vdd (coil centre tap)
               |                                 |
din --[schmitt]-- sb --[spike]-- tail --[pair]-- lp/ln --[coil]
  50 ohm   trigger,    driver, steering   |      |
  100 ps   buffer      pair, clamp, Cspk, |   [tank]-- outp/outn --> feed
                       Rspk, bleed,       |    MIM, trim,   100 ohm diff,
                       diode, tail        |    tap          0.3 pF a side
       (drawn)     \____ guiska_core (drawn) _/   (drawn)
trim0, trim1 ---------------------------------> [tank]
```

![Burst and spectrum at tt](doc/burst_tt.png)

The plot is the last period of the 100 MHz train at tt with every block extracted from its layout, drawn by `make datasheet` from the sign-off run named in its title.

A Python burst model (guiska/model.py) describes each burst as v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi) from its onset t0, fitted to the lone burst of the transistors at the same corner. It gives the spectrum, the patterns and the power spectral density of long PRBS9 streams, and it is held to the transistors' 10-dB bandwidth at tt. doc/datasheet.rst is the reference manual, with every figure's limit, worst corner, source and run.

## Status

| Block | Schematic | Schematic simulation | Layout | DRC | LVS | Extracted simulation |
|---|---|---|---|---|---|---|
| guiska_schmitt (trigger and buffer) | done | done | done | done | done | done |
| guiska_core (spike generator and pair) | done | done | done | done | done | done |
| guiska_tank (tank, trim, tap) | done | done | done | done | done | done |
| guiska_coil | model | done | never drawn | | | |
| guiska (the whole macro) | done | done | not yet | not yet | not yet | not yet (the blocks are extracted one by one, wired in the top-level schematic) |

Each drawn block has a configuration of kind analog (signoff/guiska_schmitt.toml, guiska_core.toml, guiska_tank.toml) with zero DRC errors in KLayout's deck and Magic's full rules, an LVS match and one locked row on its extracted netlist. signoff/guiska.toml, of kind models, holds every row of the specification with the three blocks extracted and the wires between them estimated in cells/guiska.spice, each estimate with the route length it assumes.

## Results

The figures below come from `signoff run signoff/guiska.toml` (its spec/table.md), run by `bash .ci/run` on a clean clone of commit f612fd7, with every block (guiska_schmitt, guiska_core and guiska_tank) extracted from its layout (capacitance only) and the wires between them estimated in the top level, all with the kit's corner models. Model rows come from the burst model fitted to that circuit's lone burst at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source |
|---|---|---|---|---|---|---|---|
| 10-dB bandwidth, 100 MHz train | at least 0.8 | 0.968 | GHz | fs_cross | 0.968 | 1.166 | extracted layout |
| lowest frequency within 10 dB | at least 3.1 | 3.23 | GHz | ss_cold | 3.23 | 3.41 | extracted layout |
| highest frequency within 10 dB | at most 5.0 | 4.52 | GHz | tt | 4.21 | 4.52 | extracted layout |
| feed amplitude, smallest burst | at least 100 | 219.5 | mV pp | ss_hot | 219.5 | 553.8 | extracted layout |
| input to envelope peak, latest burst | at most 1.2 | 1.014 | ns | ss_hot | 0.678 | 1.014 | extracted layout |
| smallest one at 250 Mb/s | at least 0.5 | 0.963 | | fs_cross | 0.963 | 0.981 | extracted layout |
| largest zero at 250 Mb/s | at most 0.1 | 0.0079 | | fs_cross | 0.0012 | 0.0079 | extracted layout |
| energy per burst at 100 MHz | at most 35 | 20.2 | pJ | tt | | | extracted layout |
| idle current, input low | at most 2 | 0.80 | uA | ff_hot | | | extracted layout |
| idle current, input high | at most 2 | 0.14 | uA | ff_hot | | | extracted layout |
| lone-burst amplitude, 20 mismatch samples | at least 80 | 415 | mV pp | tt | 415 | 441 | extracted layout |
| periods without exactly one burst | 0 | 0 | | all | 0 | 0 | extracted layout |
| model against transistor bandwidth | at most 15 | 3.03 | % | tt | | | model |
| 10-dB bandwidth (stretch) | at least 1.5 | 0.968 | GHz | fs_cross | 0.968 | 1.166 | extracted layout, missed |
| smallest one at 500 Mb/s (stretch) | at least 0.5 | 0.779 | | ss_hot | 0.779 | 0.985 | extracted layout |
| largest zero at 500 Mb/s (stretch) | at most 0.1 | 0.086 | | fs_cross | 0.045 | 0.086 | extracted layout |

The project's own rows, in the same run:

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| envelope growth at the slow corners | at least 3 | 5.20 | e-folds | ss_cold | extracted layout |
| envelope below 10% after the edge | at most 3.5 | 2.64 | ns | fs_cross | extracted layout |
| 10-dB bandwidth at fs_cross, 1.98 V | at least 0.8 | 0.960 | GHz | fs_cross | extracted layout |
| largest Vgs, Vgd or Vds of a 1.8 V device | at most 1.98 | 2.12 | V | ff_hot | extracted layout, missed |
| largest Vgs, Vgd or Vds of a thick-oxide device | at most 5.0 | 2.19 | V | ff_hot | extracted layout |
| trigger hysteresis | at least 50 | 68 | mV | ff_hot | extracted layout |
| lower 10-dB band edge of the model | at least 3.1 | 3.27 | GHz | ss_hot | model |
| upper 10-dB band edge of the model | at most 5.0 | 4.54 | GHz | tt | model |
| model amplitude | at least 100 | 228 | mV pp | ss_hot | model |

The train bench also prints the latest time at which the envelope, averaged over one carrier period, is still within 5% of its peak: 1.173 ns at worst (ss_hot). The model bench prints a timing-jitter estimate from .noise at the trigger's output with din 10 mV below its upper threshold, 16.8 fs rms at tt (9.2 to 33.6 fs over the locked corners). It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient, and it grows by 1.6 to 3.6 times when the operating point is moved 20 mV below the threshold. The planted faults are caught in the same run: the tail entered with 4 fingers by function_typical (8 wrong periods at tt), the tank capacitors entered 12.6 um square for 8.6 um by model_band_low (2.69 GHz at ss_cold), and both gate resistors drawn at one length by the core's peak_delay (1.76 ns at ss_hot).

Each drawn block's own configuration ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match and its locked row on its extracted netlist, with the other blocks as schematics. guiska_schmitt holds the function on the train (no wrong period at any corner), guiska_core the peak delay of a lone burst (0.980 ns at worst, ss_hot) and guiska_tank the lower band edge (3.23 GHz at ss_cold, with the core extracted as well). signoff/guiska.toml ends SIGNOFF OPEN, because the device-voltage row is missed. `signoff run --release`, run on each configuration in the same clone after CI, ends SIGNOFF PASS on the three drawn blocks and SIGNOFF FAIL on signoff/guiska.toml, because a release allows nothing open. No release is cut while the device-voltage row stands.

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 C, high), ff_hot (ff, 1.98 V, 85 C, low) and fs_cross (fs, 1.62 V, 85 C, high). doc/crossings.rst holds eleven more crossings of process, supply, temperature and passives, run outside CI with every block extracted, where every row holds except the energy row, which the specification states at tt (42.3 pJ at ff, 1.98 V, 85 C). What is not met or not built yet is listed in signoff/pending, which the test command prints: the device-voltage row at 2.12 V, the idle current with din low at fs, 1.98 V, 85 C (2.26 uA, where the specification states it at the fast corner), the bandwidth stretch row and the macro, which is not drawn yet.

## Layout

| guiska_schmitt | guiska_core | guiska_tank |
|---|---|---|
| ![guiska_schmitt layout](doc/guiska_schmitt_layout.png) | ![guiska_core layout](doc/guiska_core_layout.png) | ![guiska_tank layout](doc/guiska_tank_layout.png) |

Each block is drawn in Magic from the kit's device generators by its own script in layout/, on the drawing primitives of layout/primitives.tcl (boxes, vias, plates, generator cells and tap rings), and `make layout` writes build/layout/NAME.gds for each. The pictures are drawn by KLayout from the GDS with `make layout-png`.

| Block | Area | Floorplan and matching |
|---|---|---|
| guiska_schmitt | 343 um2 | din enters on the west, sb leaves on the east on a 2 um met3 strap. Each column holds an NMOS under the channel and a PMOS over it, in signal order: trigger, thick-oxide feedback (xmp3 in its own n-well), then the two buffer stages. |
| guiska_core | 11,385 um2 | The pair sits in one row of 10-finger chunks, common-centroid and mirror-symmetric about the axis between its halves, with dummies at both ends. The diode and tail are interdigitated from 2-finger chunks with the diode at the centre. The two gate resistors are drawn by one generator at the same width and heads and differ only in length (0.5 and 3 um), so the asymmetry that seeds each burst is extracted as drawn. The lp, ln, tail and vss wires are sized for the 24 mA tail peak at ff_hot. |
| guiska_tank | 3,582 um2 | Mirrored about the axis between lp (west) and ln (east): the anti-parallel tank capacitors, the two trim units (MIMs mirrored, switch, follower and leaker on the axis, pull resistors mirrored) and the tap capacitors. Extracted, lp and ln carry 59.1 and 59.0 fF of wiring. |

Ports are labelled on metal in each top cell: din, sb, vdd and vss in the trigger; sb, lp, ln, vdd and vss in the core; lp, ln, outp, outn, trim0, trim1 and vss in the tank.

## Use

On a fresh machine with the tools below, these commands do everything:

| Command | What it does |
|---|---|
| `make sim` | sets up the Python environment under build/, draws the blocks, simulates the typical burst train, prints its figures and writes build/burst_tt.png |
| `make test` | runs the measurement tests, draws the blocks, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make layout` | draws guiska_schmitt, guiska_core and guiska_tank and writes build/layout/NAME.gds for each |
| `make layout-png` | draws the layout pictures in doc/ from the GDS |
| `make crossings` | outside CI, runs the train, burst, schmitt and tank_ac benches at the crossings of the specified ranges and the locked corners, and writes doc/crossings.rst |
| `make spread` | outside CI, runs the model bench, with its transistor train, at the locked corners and the crossings, and writes doc/spread.rst |
| `make trim` | outside CI, runs the model bench with its transistor train at tt for the four trim codes, and writes doc/tables/trim.rst |
| `make datasheet` | after `make test`, writes the datasheet's tables in doc/tables/ and its plots from the sign-off run in build/signoff, naming the run given as RUN |

CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, also the coil centre tap |
| vss | ground | |
| din | input | data edge, 1.8 V CMOS from 50 ohm with 100 ps edges |
| trim0, trim1 | input | static band trim, each switches one trim unit onto both tank sides; mid code is trim0 high and trim1 low |
| outp, outn | output | differential feed through the tap capacitors, 100 ohm differential with 0.3 pF a side |

## Blocks

| Cell | File | Contents |
|---|---|---|
| guiska_schmitt | cells/guiska_schmitt.spice, layout/guiska_schmitt.tcl | six-transistor CMOS Schmitt trigger with thick-oxide feedback devices (din to t) and a two-inverter buffer (t to u to sb), drawn and extracted |
| guiska_spike | cells/guiska_spike.spice | driver, steering pair, dm clamp, Cspk, Rspk, dm bleed, diode and tail NMOS |
| guiska_pair | cells/guiska_pair.spice | cross-coupled NMOS pair, unequal gate resistors, quench resistor |
| guiska_core | cells/guiska_core.spice, layout/guiska_core.tcl | guiska_spike and guiska_pair, drawn and extracted |
| guiska_tank | cells/guiska_tank.spice, layout/guiska_tank.tcl | anti-parallel MIM tank, two switched trim units with their gate followers, tap capacitors, drawn and extracted |
| guiska_coil | models/guiska_coil.spice | lumped centre-tapped coil, 2.0 nH differential, Q of 10 at 4 GHz |
| guiska | cells/guiska.spice | top level, with the wires between the blocks estimated |

Inner nets keep their names in every netlist: t, u, x and y in the trigger, sb, s, cs, rs, dm, tail, gp, gn, lp and ln. The extracted blocks are flat, so benches probe a net below a block with the rest of the path joined by underscores, as v(xdut.xcore.xspike_dm).

## Benches and measurement

The benches in benches/ are plain ngspice decks. Each drives din from 50 ohm with 100 ps edges and loads the feed with 100 ohm, 0.3 pF a side and a 100 kohm bleed. train.sp, pattern.sp, pattern500.sp and stress.sp are written by `python3 -m guiska.stimulus`, which takes the save list of stress.sp from the schematic netlists and the drawn cells of signoff/guiska.toml, so it must be rerun after a MOSFET is added to or removed from a cell or a cell is drawn. guiska/measure.py reads each record, resamples it to 1 ps, forms the envelope from the analytic signal and prints the figures that the sign-off judges. The peak delay is taken from the envelope averaged over one carrier period, so that it does not hop between near-equal crests, and the latest time within 5% of that peak is printed beside it. A period counts as holding a burst only when its swing reaches 50 mV pp, half the specified minimum amplitude, so feedthrough alone is never taken for a burst. The burst bench reads the tail current at the coil's centre tap and the measurement averages it over one carrier period. guiska/stress.py flattens the netlists in cells/ and models/ to their MOSFETs and prints the largest Vgs, Vgd and Vds of the 1.8 V devices in the stress record, with the device that sets each, and apart from them the largest of the thick-oxide devices, which the project holds to their own 5 V rating. benches/blocks/ holds the block benches of the Schmitt trigger and the tank. The trigger's bench holds the hysteresis row, and the tank's runs under `signoff sim` while designing.

| Bench | Stimulus | Figures |
|---|---|---|
| train | eight 100 MHz periods, 85 ns | bw10_ghz, f_low_ghz, f_high_ghz, amp_mvpp, peak_delay_ns, peak_late_ns, energy_pj, wrong_periods |
| pattern, pattern500 | five zeros, a lone one, five zeros and 64 bits of PRBS7, return to zero at 250 and 500 Mb/s | ones_min_rel, zeros_max_rel, and the same in mV |
| idle | din low to 1 us, then high to 3.5 us | low_ua, high_ua |
| burst | one edge after 5 ns | amp_mvpp, peak_delay_ns, peak_late_ns, tail_peak_ma, growth_efolds, decay10_ns |
| stress | the train stimulus, saving only the drain, gate and source nets of every MOSFET | vgs_max, vgd_max, vds_max, vmax (1.8 V devices), thick_vmax |
| schmitt | a 100 ps edge, then a slow triangle on a second trigger, with the buffer and the core's gates as its load | tpd_rise_ps, tpd_fall_ps, vth_up, vth_down, hysteresis_mv, idle currents |
| model | a command (guiska/model_bench.py): the lone burst, the jitter decks and, at tt, the 100 MHz train, all on signoff's corner header and netlists | the fit (f0_ghz, tr_ns, td_ns, a_mv, t0_ns), the model's band, amplitude, patterns and PSD, jitter_estimate_fs, bw10_error_pct at tt |

The model bench runs its decks through ngspice in its own run folder, from the corner header and the cells netlist that signoff names in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it sees every block extracted. It fits the burst model to the lone burst at the feed by least squares, forms the train spectrum from the fitted burst's Fourier transform, superposes bursts for the PRBS9 patterns and the power spectral density, and at tt compares the model's 10-dB bandwidth with the transistor train, which the fit never sees. guiska/jitter.py writes the jitter decks: a rising DC sweep of the Schmitt trigger alone for its upper threshold, then .noise at the trigger's output t on the whole circuit 10 and 20 mV below it, with t and sb held high. Any failed simulation or fit ends the command with a non-zero exit.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| SKY130 kit (sky130A) under $PDK_ROOT | device models |
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement and plots, installed by make into build/venv |
| Magic and netgen | drawing the blocks; the sign-off's extraction and LVS |
| KLayout | the sign-off's DRC, and the layout pictures |
| make | the commands above |

## Documents

doc/datasheet.rst is the reference manual: design, ports, operating conditions, electrical characteristics, the burst model, the jitter estimate, the trim codes, layout and what was not run. Its tables in doc/tables/ are written by guiska/datasheet.py from the sign-off's spec/values.csv and the model bench's results. doc/spread.rst, written by `make spread`, holds the model's fit and figures against the transistor train at every locked corner and crossing. doc/crossings.rst, written by `make crossings`, holds the train, burst and block figures at each crossing and locked corner, in bold where they miss a limit. doc/design_review.rst keeps the findings of the plan's design reviews and the run that covers each. doc/design_notes.rst records each design failure met while designing, with its cause and fix, and the CPU time of each bench.
