# Guiska

Guiska is a differential impulse-radio UWB pulse generator in SKY130, hard IP for the transmit side of a short-range radio chip. Each rising edge of a 1.8 V data input makes exactly one carrier burst in the 3.1 to 5.0 GHz band at a 100 ohm antenna feed. Between bursts the block draws only leakage.

A charge packet from a MIM capacitor is dumped through a poly resistor into a diode-connected NMOS, and the mirrored current spike switches a cross-coupled NMOS pair on an LC tank for about a nanosecond. Two gate resistors of different value steer the rising tail current to one side, so every burst starts from a large seed of fixed phase. The tank then rings down through its own losses and a quench resistor. This is the pulsed-oscillator technique of the differential impulse generator in the SiGe UWB chipset paper (section IV.A, "Differential impulse generator"), moved to CMOS.

```
              vdd                         vdd (coil centre tap)
               |                                 |
din --[schmitt]-- sb --[spike]-- tail --[pair]-- lp/ln --[coil]
  50 ohm     6T      driver, steering     |      |
  100 ps             pair, clamp, Cspk,   |   [tank]-- outp/outn --> feed
                     Rspk, diode, tail    |    MIM, trim,   100 ohm diff,
                 \_______ guiska_core ____/      tap       0.3 pF a side
trim0, trim1 ---------------------------------> [tank]
```

![Burst and spectrum at tt](doc/burst_tt.png)

The plot comes from the schematic at tt (`make sim`, which runs `signoff sim signoff/guiska.toml train --corner tt`).

## Results

Every figure below is from the schematic, simulated with estimated wire loads, junction areas and the kit's corner models. It is the spec/table.md of `signoff run signoff/guiska.toml` on the first-cut circuit. The core is not drawn yet, so no figure comes from an extracted layout, and the model figure does not exist yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source |
|---|---|---|---|---|---|---|---|
| 10-dB bandwidth, 100 MHz train | at least 0.8 | 0.835 | GHz | ff_hot | 0.835 | 0.932 | schematic |
| lowest frequency within 10 dB | at least 3.1 | 3.20 | GHz | ss_hot | 3.20 | 3.64 | schematic |
| highest frequency within 10 dB | at most 5.0 | 4.47 | GHz | ff_hot | 4.03 | 4.47 | schematic |
| feed amplitude, smallest burst | at least 100 | 105.8 | mV pp | ss_hot | 105.8 | 353.9 | schematic |
| input to envelope peak, latest burst | at most 1.2 | 1.031 | ns | ss_hot | 0.890 | 1.031 | schematic |
| smallest one at 250 Mb/s | at least 0.5 | 0.839 | | ss_cold | 0.839 | 0.986 | schematic |
| largest zero at 250 Mb/s | at most 0.1 | 0.0082 | | ss_hot | 0.0051 | 0.0082 | schematic |
| energy per burst at 100 MHz | at most 35 | 17.0 | pJ | tt | | | schematic |
| idle current, input low | at most 2 | 0.93 | uA | ff_hot | | | schematic |
| idle current, input high | at most 2 | 1.06 | uA | ff_hot | | | schematic |
| lone-burst amplitude, 20 mismatch samples | at least 80 | 233 | mV pp | tt | 233 | 281 | schematic |
| periods without exactly one burst | 0 | 0 | | all | 0 | 0 | schematic |
| model against transistor bandwidth | at most 15 | | % | | | | not built |
| 10-dB bandwidth (stretch) | at least 1.5 | 0.835 | GHz | ff_hot | 0.835 | 0.932 | schematic, missed |
| smallest one at 500 Mb/s (stretch) | at least 0.5 | 0.078 | | ss_cold | 0.078 | 0.991 | schematic, missed |
| largest zero at 500 Mb/s (stretch) | at most 0.1 | 0.128 | | ss_hot | 0.067 | 0.128 | schematic, missed |

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 C, high) and ff_hot (ff, 1.98 V, 85 C, low). What is not met or not built yet is listed in signoff/pending, which the test command prints.

## Use

On a fresh machine with the tools below, these commands do everything:

| Command | What it does |
|---|---|
| `make sim` | sets up the Python environment under build/, simulates the typical burst train, prints its figures and writes build/burst_tt.png |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make crossings` | outside CI, runs the train, burst, schmitt and tank_ac benches at the crossings of the specified ranges and the locked corners, and writes doc/crossings.rst |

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
| guiska_spike | cells/guiska_spike.spice | driver, steering pair, dm clamp, Cspk, Rspk, diode and tail NMOS |
| guiska_pair | cells/guiska_pair.spice | cross-coupled NMOS pair, unequal gate resistors, quench resistor |
| guiska_core | cells/guiska_core.spice | guiska_spike and guiska_pair, the unit to be drawn |
| guiska_tank | cells/guiska_tank.spice | anti-parallel MIM tank, two switched trim units, tap capacitors |
| guiska_coil | models/guiska_coil.spice | lumped centre-tapped coil, 2.0 nH differential, Q of 10 at 4 GHz |
| guiska | cells/guiska.spice | top level |

Inner nets keep their names in every netlist, so benches probe them as v(xdut.xcore.xspike.dm): sb, s, cs, dm, tail, gp, gn, lp and ln.

## Benches and measurement

The benches in benches/ are plain ngspice decks. Each drives din from 50 ohm with 100 ps edges and loads the feed with 100 ohm, 0.3 pF a side and a 100 kohm bleed. train.sp, pattern.sp, pattern500.sp and stress.sp are written by `python3 -m guiska.stimulus`, which takes the save list of stress.sp from the schematic netlists, so it must be rerun after a MOSFET is added to or removed from a cell. guiska/measure.py reads each record, resamples it to 1 ps, forms the envelope from the analytic signal and prints the figures that the sign-off judges. A period counts as holding a burst only when its swing reaches 50 mV pp, half the specified minimum amplitude, so feedthrough alone is never taken for a burst. The burst bench reads the tail current at the coil's centre tap and the measurement averages it over one carrier period. guiska/stress.py flattens the netlists in cells/ and models/ to the 1.8 V MOSFETs and prints the largest Vgs, Vgd and Vds in the stress record, with the device that sets each. benches/blocks/ holds the block benches of the Schmitt trigger and the tank, which run under `signoff sim` while designing.

| Bench | Stimulus | Figures |
|---|---|---|
| train | eight 100 MHz periods, 85 ns | bw10_ghz, f_low_ghz, f_high_ghz, amp_mvpp, peak_delay_ns, energy_pj, wrong_periods |
| pattern, pattern500 | five zeros, a lone one, five zeros and 64 bits of PRBS7, return to zero at 250 and 500 Mb/s | ones_min_rel, zeros_max_rel, and the same in mV |
| idle | din low to 1 us, then high to 3.5 us | low_ua, high_ua |
| burst | one edge after 5 ns | amp_mvpp, peak_delay_ns, tail_peak_ma, growth_efolds, decay10_ns |
| stress | the train stimulus, saving only the drain, gate and source nets of every MOSFET | vgs_max, vgd_max, vds_max, vmax |

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| SKY130 kit (sky130A) under $PDK_ROOT | device models |
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement and plots, installed by make into build/venv |
| make | the two commands above |

## Documents

doc/crossings.rst, written by `make crossings`, holds the train, burst and block figures at each crossing and locked corner, in bold where they miss a limit. doc/design_review.rst keeps the findings of the plan's design reviews and the run that covers each. doc/design_notes.rst records each design failure met while designing, with its cause and fix, and the CPU time of each bench.
