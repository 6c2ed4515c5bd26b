# Guiska

Guiska is a differential impulse-radio UWB pulse generator in SKY130, hard IP for the transmit side of a short-range radio chip. Each rising edge of a 1.8 V data input makes exactly one carrier burst in the 3.1 to 5.0 GHz band at a 100 ohm antenna feed. Between bursts the block draws only leakage.

A charge packet from a MIM capacitor is dumped through a poly resistor into a diode-connected NMOS, and the mirrored current spike switches a cross-coupled NMOS pair on an LC tank for about a nanosecond. A bleed resistor on the mirror's gate drains the slow end of the packet, so the tail current falls through the pair's oscillation threshold soon after the envelope peaks. Two gate resistors of different value steer the rising tail current to one side, so every burst starts from a large seed of fixed phase. The tank then rings down through its own losses and a quench resistor. This is the pulsed-oscillator technique of the differential impulse generator in the SiGe UWB chipset paper (section IV.A, "Differential impulse generator"), moved to CMOS.

```
              vdd                         vdd (coil centre tap)
               |                                 |
din --[schmitt]-- sb --[spike]-- tail --[pair]-- lp/ln --[coil]
  50 ohm     6T      driver, steering     |      |
  100 ps             pair, clamp, Cspk,   |   [tank]-- outp/outn --> feed
                     Rspk, bleed, diode,  |    MIM, trim,   100 ohm diff,
                     tail                 |    tap          0.3 pF a side
                 \_______ guiska_core (drawn) _/
trim0, trim1 ---------------------------------> [tank]
```

![Burst and spectrum at tt](doc/burst_tt.png)

The plot is the last period of the 100 MHz train at tt with guiska_core extracted from its layout, drawn by `make datasheet` from the sign-off run named in its title.

A Python burst model (guiska/model.py) describes each burst as v(t) = A (exp(-t/td) - exp(-t/tr)) sin(2 pi f0 t + phi) from its onset t0, fitted to the lone burst of the transistors at the same corner. It gives the spectrum, the patterns and the power spectral density of long PRBS9 streams, and it is held to the transistors' 10-dB bandwidth at tt. doc/datasheet.rst is the reference manual, with every figure's limit, worst corner, source and run.

## Results

The figures below come from `signoff run signoff/guiska.toml` (its spec/table.md), run by `bash .ci/run` on a clean clone of commit 2e98e23, with guiska_core extracted from its layout (capacitance only) and the Schmitt trigger and tank as schematics with estimated wire loads, all with the kit's corner models. The sign-off's table calls every row "on the schematic", because two of the three blocks are schematics. The core's netlist in each run is the extracted one (build/signoff/guiska/netlists/guiska_core.spice). Model rows come from the burst model fitted to that circuit's lone burst at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source |
|---|---|---|---|---|---|---|---|
| 10-dB bandwidth, 100 MHz train | at least 0.8 | 0.958 | GHz | fs_cross | 0.958 | 1.169 | extracted core |
| lowest frequency within 10 dB | at least 3.1 | 3.21 | GHz | ss_cold | 3.21 | 3.53 | extracted core |
| highest frequency within 10 dB | at most 5.0 | 4.57 | GHz | tt | 4.18 | 4.57 | extracted core |
| feed amplitude, smallest burst | at least 100 | 154.6 | mV pp | ss_hot | 154.6 | 424.9 | extracted core |
| input to envelope peak, latest burst | at most 1.2 | 1.061 | ns | ss_hot | 0.722 | 1.061 | extracted core |
| smallest one at 250 Mb/s | at least 0.5 | 0.637 | | ss_cold | 0.637 | 0.983 | extracted core |
| largest zero at 250 Mb/s | at most 0.1 | 0.0070 | | fs_cross | 0.0016 | 0.0070 | extracted core |
| energy per burst at 100 MHz | at most 35 | 16.6 | pJ | tt | | | extracted core |
| idle current, input low | at most 2 | 0.95 | uA | ff_hot | | | extracted core |
| idle current, input high | at most 2 | 0.10 | uA | ff_hot | | | extracted core |
| lone-burst amplitude, 20 mismatch samples | at least 80 | 331 | mV pp | tt | 331 | 365 | extracted core |
| periods without exactly one burst | 0 | 0 | | all | 0 | 0 | extracted core |
| model against transistor bandwidth | at most 15 | 1.79 | % | tt | | | model |
| 10-dB bandwidth (stretch) | at least 1.5 | 0.958 | GHz | fs_cross | 0.958 | 1.169 | extracted core, missed |
| smallest one at 500 Mb/s (stretch) | at least 0.5 | 0.0014 | | ss_cold | 0.0014 | 0.944 | extracted core, missed |
| largest zero at 500 Mb/s (stretch) | at most 0.1 | 0.091 | | fs_cross | 0.044 | 0.091 | extracted core |

The project's own rows, in the same run:

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| envelope growth at the slow corners | at least 3 | 5.14 | e-folds | ss_hot | extracted core |
| envelope below 10% after the edge | at most 3.5 | 2.66 | ns | fs_cross | extracted core |
| 10-dB bandwidth at fs_cross, 1.98 V | at least 0.8 | 0.951 | GHz | fs_cross | extracted core |
| largest Vgs, Vgd or Vds of a 1.8 V device | at most 1.98 | 2.24 | V | ff_hot | extracted core, missed |
| lower 10-dB band edge of the model | at least 3.1 | 3.27 | GHz | ss_hot | model |
| upper 10-dB band edge of the model | at most 5.0 | 4.63 | GHz | ff_hot | model |
| model amplitude | at least 100 | 158.8 | mV pp | ss_hot | model |

The model bench also prints a timing-jitter estimate from .noise at the Schmitt trigger's upper threshold, 8.9 fs rms at tt (4.6 to 19.8 fs over the locked corners). It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient, and it grows by up to three times when the operating point is moved from 10 to 20 mV below the threshold. The planted faults are caught: the tail entered with 4 fingers by function_typical, the quench resistor entered a decade short by model_band_low (3.09 GHz at ss_cold), and both gate resistors drawn at one length by the core's peak_delay.

`signoff run --release` was run on each configuration in the same clone after CI. signoff/guiska.toml ends SIGNOFF FAIL, because the device-voltage row is still open (2.24 V against 1.98 V at ff_hot) and a release allows nothing open. Every other binding row is met, the stretch rows are printed, and both circuit faults are caught. signoff/guiska_core.toml ends SIGNOFF PASS. No release is cut while the device-voltage row stands.

`signoff run signoff/guiska_core.toml`, of kind analog, holds the drawn core to zero DRC errors in KLayout's deck and Magic's full rules, an LVS match and the locked peak delay of a lone burst, which is 1.061 ns at worst (ss_hot) against 1.2 ns with the core extracted. The core's area is 10,940 um2, the sign-off's guiska_core.area_um2.

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 C, high), ff_hot (ff, 1.98 V, 85 C, low) and fs_cross (fs, 1.62 V, 85 C, high). doc/crossings.rst holds eleven more crossings of process, supply, temperature and passives, run outside CI, where no row is missed. What is not met or not built yet is listed in signoff/pending, which the test command prints. The device-voltage row is missed there at 2.24 V, set by the Schmitt trigger's inner nodes while din switches.

## Layout

![guiska_core layout](doc/guiska_core_layout.png)

layout/guiska_core.tcl draws guiska_core in Magic from the kit's device generators, and `make layout` writes build/layout/guiska_core.gds. The pair sits in one row of 10-finger chunks, common-centroid and mirror-symmetric about the axis between its halves, with dummies at both ends and its own substrate ring. The diode and tail are interdigitated from 2-finger chunks of one 5 um unit finger with the diode at the centre, inside a second ring. The two gate resistors are drawn by one generator at the same width and heads and differ only in length (0.5 and 3 um), so the asymmetry that seeds each burst is extracted as drawn. The lp, ln, tail and vss wires are sized for the tail current's peak at ff_hot. sb, lp, ln, vdd and vss are labelled on metal in the top cell. The picture is drawn by KLayout from the GDS with `make layout-png`.

## Use

On a fresh machine with the tools below, these commands do everything:

| Command | What it does |
|---|---|
| `make sim` | sets up the Python environment under build/, draws the core, simulates the typical burst train, prints its figures and writes build/burst_tt.png |
| `make test` | runs the measurement tests, draws the core, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make layout` | draws guiska_core and writes build/layout/guiska_core.gds |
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
| guiska_schmitt | cells/guiska_schmitt.spice | six-transistor CMOS Schmitt trigger, din to sb |
| guiska_spike | cells/guiska_spike.spice | driver, steering pair, dm clamp, Cspk, Rspk, dm bleed, diode and tail NMOS |
| guiska_pair | cells/guiska_pair.spice | cross-coupled NMOS pair, unequal gate resistors, quench resistor |
| guiska_core | cells/guiska_core.spice, layout/guiska_core.tcl | guiska_spike and guiska_pair, drawn and extracted |
| guiska_tank | cells/guiska_tank.spice | anti-parallel MIM tank, two switched trim units, tap capacitors |
| guiska_coil | models/guiska_coil.spice | lumped centre-tapped coil, 2.0 nH differential, Q of 10 at 4 GHz |
| guiska | cells/guiska.spice | top level |

Inner nets keep their names in every netlist: sb, s, cs, rs, dm, tail, gp, gn, lp and ln. The extracted core is flat, so benches probe its inner nets with the rest of the path joined by underscores, as v(xdut.xcore.xspike_dm).

## Benches and measurement

The benches in benches/ are plain ngspice decks. Each drives din from 50 ohm with 100 ps edges and loads the feed with 100 ohm, 0.3 pF a side and a 100 kohm bleed. train.sp, pattern.sp, pattern500.sp and stress.sp are written by `python3 -m guiska.stimulus`, which takes the save list of stress.sp from the schematic netlists and the drawn cells of signoff/guiska.toml, so it must be rerun after a MOSFET is added to or removed from a cell or a cell is drawn. guiska/measure.py reads each record, resamples it to 1 ps, forms the envelope from the analytic signal and prints the figures that the sign-off judges. A period counts as holding a burst only when its swing reaches 50 mV pp, half the specified minimum amplitude, so feedthrough alone is never taken for a burst. The burst bench reads the tail current at the coil's centre tap and the measurement averages it over one carrier period. guiska/stress.py flattens the netlists in cells/ and models/ to the 1.8 V MOSFETs and prints the largest Vgs, Vgd and Vds in the stress record, with the device that sets each. benches/blocks/ holds the block benches of the Schmitt trigger and the tank, which run under `signoff sim` while designing.

| Bench | Stimulus | Figures |
|---|---|---|
| train | eight 100 MHz periods, 85 ns | bw10_ghz, f_low_ghz, f_high_ghz, amp_mvpp, peak_delay_ns, energy_pj, wrong_periods |
| pattern, pattern500 | five zeros, a lone one, five zeros and 64 bits of PRBS7, return to zero at 250 and 500 Mb/s | ones_min_rel, zeros_max_rel, and the same in mV |
| idle | din low to 1 us, then high to 3.5 us | low_ua, high_ua |
| burst | one edge after 5 ns | amp_mvpp, peak_delay_ns, tail_peak_ma, growth_efolds, decay10_ns |
| stress | the train stimulus, saving only the drain, gate and source nets of every MOSFET | vgs_max, vgd_max, vds_max, vmax |
| model | a command (guiska/model_bench.py): the lone burst, the jitter decks and, at tt, the 100 MHz train, all on signoff's corner header and netlists | the fit (f0_ghz, tr_ns, td_ns, a_mv, t0_ns), the model's band, amplitude, patterns and PSD, jitter_estimate_fs, bw10_error_pct at tt |

The model bench runs its decks through ngspice in its own run folder, from the corner header and the cells netlist that signoff names in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it sees guiska_core extracted. It fits the burst model to the lone burst at the feed by least squares, forms the train spectrum from the fitted burst's Fourier transform, superposes bursts for the PRBS9 patterns and the power spectral density, and at tt compares the model's 10-dB bandwidth with the transistor train, which the fit never sees. guiska/jitter.py writes the jitter decks: a rising DC sweep of the Schmitt trigger alone for its upper threshold, then .noise on the whole circuit 10 and 20 mV below it with sb held high. Any failed simulation or fit ends the command with a non-zero exit.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| SKY130 kit (sky130A) under $PDK_ROOT | device models |
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement and plots, installed by make into build/venv |
| Magic and netgen | drawing the core; the sign-off's extraction and LVS |
| KLayout | the sign-off's DRC, and the layout picture |
| make | the commands above |

## Documents

doc/datasheet.rst is the reference manual: design, ports, operating conditions, electrical characteristics, the burst model, the jitter estimate, the trim codes, layout and what was not run. Its tables in doc/tables/ are written by guiska/datasheet.py from the sign-off's spec/values.csv and the model bench's results. doc/spread.rst, written by `make spread`, holds the model's fit and figures against the transistor train at every locked corner and crossing. doc/crossings.rst, written by `make crossings`, holds the train, burst and block figures at each crossing and locked corner, in bold where they miss a limit. doc/design_review.rst keeps the findings of the plan's design reviews and the run that covers each. doc/design_notes.rst records each design failure met while designing, with its cause and fix, and the CPU time of each bench.
