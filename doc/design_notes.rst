Design notes
============

Each failure met while designing is kept here with its cause and fix. Figures are from the schematic, run with ``signoff sim signoff/guiska.toml BENCH --corner CORNER`` unless stated.

Schmitt trigger
---------------

The first three notes concern the six-transistor trigger that drove sb itself, which the input stage after them replaced.

sb overshoot on the rising din edge
   In the schmitt block bench sb rose to 2.089 V at ff_hot, 0.11 V above the supply, for about 60 ps after din began to rise (1.900 V at tt). The driver, dump switch and clamp gates saw the same. Zero-volt sources on every terminal at sb, in a scratch copy of the bench, showed where the charge came from: 12.9 fC through xmp2 and 2.9 fC through the overlap of xmn2, against about 0.12 pF on sb. The din edge turns the pull-up stack off, and its channel charge and that of y, which is pushed above sb, flow onto sb while the hysteresis still holds the pull-down off. The pull-down conducts only once xmn1 has pulled x down, which took until din reached 1.2 V at ff_hot. xmp2 is now 8 um at 0.15 um. Its length does not set leakage, because with din high its gate sits above its source. xmn1 is 14 um, so x falls sooner, and both feedback devices are longer at their former width-to-length ratio (xmn3 4.7/1 um, xmp3 2/0.6 um), which keeps the thresholds and adds capacitance at x and y. sb now peaks at 2.040 V at ff_hot.

   .. list-table::
      :header-rows: 1

      * - Corner
        - din rising to sb, ps
        - din falling to sb, ns
        - sb peak, V
      * - tt
        - 104 to 96
        - 0.88 to 0.77
        - 1.900 to 1.863
      * - ss_cold
        - 89 to 85
        - 1.30 to 1.13
        - 1.695 to 1.672
      * - ss_hot
        - 115 to 107
        - 1.10 to 0.98
        - 1.714 to 1.681
      * - ff_hot
        - 135 to 117
        - 0.67 to 0.59
        - 2.089 to 2.040
      * - fs_cross
        - 136 to 125
        - 0.94 to 0.82
        - 1.724 to 1.686

   The rest is feedthrough of the 100 ps edge that no sizing of the six transistors removed. Three grids over the widths and feedback lengths, 88 sizings at ff_hot, stayed at 2.024 V or more, and that lowest one needs a 5 um xmp2, which slows din falling to sb to 820 ps at ff_hot. A plain inverter of about equal drive, tried in the same bench, reaches 1.997 V. Tying the feedback drains to the other stack's inner node (xmn3 to y, xmp3 to x) held y to 2.13 V but left sb unchanged and cut the hysteresis at ff_hot to under 15 mV, so it was not kept. Idle current at ff_hot did not rise. In a scratch copy of the idle bench run with gear integration it fell from 0.927 to 0.919 uA with din low and from 1.062 to 1.060 uA with din high.

Inner nodes beyond the rails
   On the schematic, the stress bench read 2.34 V from y to vss (xmp3) and 2.32 V from vdd to x (xmn3, x at -0.34 V) at ff_hot on the first cut, and 2.23 and 2.24 V after the resize. When din switches, both devices of a stack turn off together and leave their channel charge on the small inner node, which the junction to the well or substrate clamps about 0.3 V beyond the rail. y sits at vdd before din rises and x at vss before din falls, so the charge pushes each beyond its rail. Width scales the charge and the node capacitance alike, so y stayed between 2.20 and 2.39 V over every sizing tried, hvt pull-up devices among them. A res_high_po in series with the trigger's input, tried on a scratch copy with the core extracted, slows the edge at the gates and brought xmn3 to 2.16 V with about 1.0 kohm and 2.12 V with about 1.7 kohm, still above 1.98 V and at the cost of input delay, so it was not kept. This is not fixed, and the device_voltage row is pending at 2.24 V with the core extracted, where the driver PMOS (2.05 V, sb below vss) and the trim switch (2.05 V) also pass 1.98 V.

sb below vss while Cspk discharges
   In the stress bench at ff_hot sb falls to -0.067 V about 0.4 ns after din rises, which puts 2.05 V across the driver PMOS gate. The block bench, where cs is an ideal source, dips only to -0.027 V. So the dip comes from cs falling during the dump, coupled into sb through the dump switch's gate capacitance against the on-resistance of the pull-down stack. It is not fixed.

Input stage within the ratings
   The six-transistor trigger that drove sb itself was replaced by a small trigger and a two-inverter buffer (t to u to sb). The buffer's pull-down holds sb at vss while Cspk dumps (sb dips to -0.03 V against -0.07 V before), and its pull-up raises sb within 0.6 ns of din falling (0.59 to 1.13 ns before). Attempts 5 to 7 were run with the stress bench at ff_hot (``signoff sim`` of a scratch copy of signoff/guiska.toml, with the core extracted from its committed layout and the trigger and tank as schematics) and with the schmitt block bench.

Attempt 5, trigger and buffer with thick-oxide feedback
   xmn3 and xmp3 became nfet_g5v0d10v5 and pfet_g5v0d10v5, so the 0.3 V excursions of x and y past the rails fall on devices rated for 5 V (2.27 V at most), and the trim switches got their gate from a follower (below). The buffer was 30 um of nfet_01v8 and 48 um of pfet_01v8_hvt. The largest 1.8 V figure fell from 2.243 to 2.161 V (xdrvn, from s to vss). A first version with 0.15 um pfet_01v8 pull-ups drew 1.75 uA with din high at ff_hot in the block bench, against 0.004 uA for the old trigger, because that device leaks about 50 nA/um there. The pull-ups are hvt, which leak about 0.07 nA/um at the same length.

Attempt 6, a slower sb rising edge
   With the sb pull-up at 16 um, xdrvn fell to 2.104 V but the worst stayed at 2.156 V (xbn1 gate, t pushed above vdd by the din edge through the trigger), and sb rose in up to 0.61 ns.

Attempt 7, a smaller trigger output
   xmn2 and xmp2 at 5 and 6 um cut the kick on t, and xbn1 fell to 2.108 V. With the sb pull-up at 24 um the largest figure was 2.138 V, on xrech and xdrvp, where s dips below vss as sb falls. The burst bench on the schematic core gave peak delays of 0.601, 0.941 and 0.919 ns at tt, ss_hot and fs_cross, against 0.610, 0.935 and 0.923 ns with the old trigger (both read with the measurement before its envelope was averaged). With the wider recharge switch and every block extracted the figure is 2.122 V (``signoff sim signoff/guiska.toml stress --corner ff_hot`` on commit aa3d16d), on xrech, with xbn1 at 2.09 V.

Why the rating is out of reach with 1.8 V logic
   At ff_hot the supply equals the rating, so every CMOS stage at rest already has exactly 1.98 V across its off device and across its on device's gate. At each edge the input couples into the output through the gate-drain capacitance while the holding device turns off, so the node passes the rail by the charge shared before the other device takes over: 50 to 160 mV on s, t, u and sb in these runs. Any such kick exceeds 1.98 V, and it shrinks only with slower edges, which the peak delay does not allow. Thick-oxide logic would remove it, but an FO4 stage of g5v0d10v5 devices takes 420 ps at tt against 65 ps for nfet_01v8 and pfet_01v8 (a scratch inverter chain), which puts the peak delay past 1.2 ns. The row stays pending at 2.122 V.

Trim switch gate
   The trim switch that is on held its gate at the trim pin (1.98 V) while its channel, coupled to lp and ln, dipped to -70 mV, so its gate saw 2.05 V. Each switch now takes its gate from an lvt NMOS follower whose drain and gate are the trim pin, loaded by an off lvt NMOS that sets its current to a few nA. The gate sits 0.26 to 0.43 V below the pin over the corners (0.35 V at ff_hot, a scratch op run on the schematic), and the switch reads 1.64 V in the stress bench (core extracted, tank schematic, on commit 369e5dc). The switch went from 40 to 60 um for the lower drive, and the unit q is 25 at ss_hot (20 before) with a step of 3.2% (3.6% before), in the tank block bench on the tank schematic at the same commit.

Recharge switch for 500 Mb/s
   At 500 Mb/s the smallest one read 0.13 at ss_cold with the new input stage and the 20 um recharge switch, because Cspk refilled from about 0.9 V to only 1.25 V in the 1 ns low half-bit (a scratch copy of the pattern500 deck saving cs, s and sb). With xrech at 60 um and the driver at 4 um and 10 um (hvt pull-up), it reads 0.97 at ss_cold on the schematic core and 0.80 with every block extracted. The wider switch also stays on longer after sb opens the dump switch, so more charge flows from vdd through both switches into the diode. With core and tank extracted that raised the amplitude at ss_hot from 147 to 207 mV pp, the energy at tt from 17.3 to 20.0 pJ and the tail peak at ff_hot from about 17 to 24 mA. The energy misses its design target of 16.6 pJ by 3.6 pJ (the row allows 35 pJ), and the core's tail, lp, ln and vss wires were widened for 24 mA.

Non-overlapping steering, tried and not kept
   The recharge gate was moved into the input stage as s = nand(t, sb), so that s would rise with t, a stage before sb opens the dump switch. The 10 um hvt pull-up on t could not lift the 60 um recharge gate in that time (s reached 0.2 V only as sb fell), and the extra load on t delayed sb. On the train with core and tank extracted the amplitude at ss_hot was 147 mV pp, the peak delay 1.037 ns and the latest time within 5% of the peak 1.207 ns, past 1.2 ns. The nand's series stack also left its inner node at -0.21 V, which put 2.19 V across xrn1. The driver stays in the core, and the overlap is part of the packet.

Hysteresis at ff_hot
   With 3 um feedback devices the trigger's hysteresis was 22 mV at ff_hot (0.900 and 0.878 V, schmitt block bench on the schematic of commit 92560ec), and a din ramp that paused at 0.92 V and dipped to 0.88 V gave two bursts there. The feedback devices are now 6 um, which gives 68 mV at ff_hot and 119 to 317 mV at the other corners (schmitt block bench with the trigger extracted, in the CI run of commit f612fd7), for 5 ps more delay on the schematic. The project row schmitt_hysteresis holds 50 mV at every corner.

Idle current at fs and 1.98 V
   With din low the lvt dump switch leaks through the clamp, most at fs and 85 C: 2.26 uA at 1.98 V and 1.96 uA at 1.62 V (idle bench with core and tank extracted, signoff sim on commit 9d7fdbd), against 0.80 uA at ff_hot in the CI run of commit f612fd7. At 0.7 um and 104 um the switch gave 1.33 uA there, but it moved the latest time within 5% of the envelope peak at ss_hot from 1.17 to 1.224 ns, past 1.2 ns (idle and train benches, every block extracted, signoff sim on commit 5aad712), and 128 um at 0.7 um won back only 13 ps on the schematic. The switch stays at 96/0.6 um, and the crossing is listed in signoff/pending. The specification states the idle current at the fast corner.

Spike generator
---------------

No oscillation with high-resistance gate resistors
   The first pair used res_high_po gate resistors of about 1.0 and 2.2 kohm on 40 um lvt devices. With 3.8 mA of tail current the tank only rang down. At 4 GHz the gate RC attenuated the cross-coupled drive by a factor of 2 to 5. The gate resistors are now res_generic_po of 0.5 and 3 um length at 1 um width (about 26 and 153 ohm), the same width and differing only in length.

Spike charge lost to the mirror gate
   With Cspk at 0.2 pF and a 10:1 mirror of standard-threshold devices, the diode current peaked at 0.19 mA. The dm node (diode and tail gates, about 0.3 pF with the Miller share) took most of the packet by charge sharing, and the diode needed 0.9 to 1.0 V of gate drive, so little voltage was left across Rspk. The mirror is now nfet_01v8_lvt at a ratio of 5 with 5 um unit fingers (diode 50 um, tail 250 um), Cspk is 22 x 22 um (about 1 pF) and Rspk is about 0.2 kohm.

Growth too slow for the delay budget
   A small-signal run of the pair alone at fixed tail current gave -6.3 mS at 4 mA for 80 um devices with the old gate resistors, against a tank loss of about 2.9 mS. Growth was near 1.2 e-folds per ns, and the envelope peaked 1.4 to 1.7 ns after the edge. The pair is now 200 um of nfet_01v8_lvt a side with the low-value gate resistors, which gives -8.5 to -14 mS at 4 to 8 mA in the same small-signal run (a scratch deck, not kept in the project). The main tank capacitors were reduced to 10 x 10 um to hold the carrier, because the pair now carries about 0.25 pF of the differential tank.

Ones lost at 250 Mb/s
   The first recharge PMOS (2 um) refilled the 1 pF Cspk with a time constant near 1.5 ns, inside the 2 ns low half-bit. The smallest one read 0.17 of the lone burst at tt. The recharge PMOS is now 20 um, and the driver inverter was widened to drive it. The smallest one reads 0.97 at tt.

Idle current at ff_hot
   The first cut drew 12 uA at ff_hot with either input level. With din low, the 0.35 um lvt dump switch leaked about 10 uA from cs through the clamp. With din high, the 0.15 um recharge PMOS leaked into cs, and the diode mirrored that five times into the tail. The dump switch is now pfet_01v8_lvt at 0.6 um length and 96 um width, and the recharge PMOS is at 0.25 um, whose leakage in the kit's models is about five decades below that at 0.15 um. Idle current is 0.93 uA with din low and 1.06 uA with din high.

Standard-threshold dump switch
   A pfet_01v8 dump switch (60 um, 0.25 um) held idle current to 0.24 uA, but the switch stopped conducting once cs fell near its threshold. The amplitude dropped to 40 mV pp at ss_cold and 67 mV at ss_hot. The lvt switch at 0.6 um stays.

Gate asymmetry halved
   With the longer gate resistor at 1.75 um instead of 3 um (half the resistance difference), one burst run gave 275 mV pp at tt and 122 mV at ss_hot, against 258 and 110 mV. The smaller seed moved the ss_hot envelope peak from 1.03 to 1.28 ns, past 1.2 ns, so the drawn gate resistors must keep their length ratio.

Burst length over process
-------------------------

Every attempt below was run with ``signoff sim signoff/guiska.toml train`` at the five locked corners (``--samples 0``) on a scratch copy of the schematic. Figures are the worst over those corners unless a corner is named.

Long, small and late burst at fs_cross
   The first cut gave 99.4 mV pp, a 1.293 ns peak delay and 0.767 GHz of 10-dB bandwidth at fs_cross, and missed the bandwidth at every 85 C crossing with passives high (0.730 to 0.797 GHz in the first crossings table). The burst bench showed why. The envelope follows the tail current, which peaked at only 5.3 mA at fs_cross and then fell slowly, because the diode drains the last of the packet in weak inversion. The tail stayed near the 1.5 mA oscillation threshold for 1 to 2 ns, so the envelope was flat for about a nanosecond and the decay after it was slower than the tank's own.

Attempt 1, resizes of the spike and quench
   Halving Rspk (one 5.73 um head instead of 2.85 um) gave 126 mV, 0.99 ns and 0.830 GHz at fs_cross, and two such heads in parallel (about 50 ohm) gave 143 mV, 0.97 ns and 0.872 GHz. A smaller Cspk (19 um) widened the band to 0.929 GHz but cut the amplitude to 93 mV. A lower quench resistor (2.8 kohm) gained 1% to 2% of bandwidth for 2% of amplitude, and a dump switch of twice the width made everything worse (0.712 GHz and 1.34 ns at fs_cross), because its gate load slows sb. No resize held 120 mV and 0.9 GHz together at fs_cross. The best, two Rspk heads with Cspk at 21 um and the quench at 2.8 kohm, gave 122.7 mV and 0.904 GHz.

Attempt 2, a hard cut of the tail (exploration only)
   An ideal switch on dm, closed 0.25 to 0.55 ns after the edge, was tried to see what a sharp tail end gives. It never entered the design. The envelope needs 0.6 to 1.0 ns to grow at the slow corners, so every cut early enough to shorten the burst also cut the amplitude (69 mV at ss_hot with the cut at 0.55 ns).

Attempt 3, a bleed resistor on dm
   A resistor from dm to vss drains the slow end of the packet. It takes little of the 1 to 2 mA diode peak but most of the weak-inversion remainder, so the tail falls through the oscillation threshold soon after the envelope peaks. The burst's end still follows a current threshold, now one that the bleed sets, not the tank (design review, finding 22). 1 kohm or less stopped the oscillation at the slow corners (8 wrong periods), 3 kohm gave 1.14 GHz but 97 mV, and 6 kohm gave 1.01 GHz and 120 mV at fs_cross. The amplitude lost to the bleed was taken back with a mirror ratio of 6.25 (diode 40 um, 8 fingers). With Rspk at about 50 ohm, Cspk at 22 um and the bleed at about 5 kohm, the five locked corners gave at least 171 mV, at most 0.96 ns and at least 1.04 GHz, with band edges from 3.25 to 4.76 GHz.

Upper band edge at the cold, low-passive crossing
   With the bleed at about 5 kohm, the crossing ss, 1.98 V, -20 C, passives low reached 1.53 GHz of bandwidth and an upper band edge of 5.13 GHz. Low passives raise the carrier (4.29 GHz there in the tank block bench). The burst bench also shows the burst ending sooner at -20 C than at 85 C, which fits the higher diode voltage, and so the higher bleed current, when cold. The bleed went to about 6 kohm (1.41 by 24 um) and the tank capacitors to 9.6 um, which gave 5.01 GHz there, with 0.990 GHz and 171 mV at fs_cross and a lower edge of 3.20 GHz at ss_cold. The resistor's temperature coefficient works against this case (res_high_po rises 0.05% per kelvin, so the bleed is strongest when cold). The final tank capacitors are set after extraction, which lowers the carrier.

Measurement and benches
-----------------------

Feedthrough taken for a burst
   With the tail width a decade low, the pair never started, yet each period held a 1.7 mV ringing from the common-mode step, and the relative burst threshold counted it as one burst. The function row read 0. A period now holds a burst only when its swing reaches 50 mV pp, half the specified minimum amplitude. The planted tail-width fault then reads 8 wrong periods.

Nine edges in the train record
   A pulse source starting at 2 ns with a 10 ns period put a ninth rising edge at 82 ns, and the measurement refused the record. The train din is now written as exactly eight pulses by ``python3 -m guiska.stimulus``.

First burst after idle
   At every corner the first burst of the train, which starts from the operating point with a silent tank, is 1% to 3% larger than the later ones and peaks up to 10 ps later. All eight periods are judged.

Tail current probe lost on extraction
   The burst bench read the tail current as the drain current of the kit device inside xtail, a name that exists only in the schematic. The idle bench saved it too, but never measured it, so it was removed there. The burst bench now reads the current at the coil's centre tap, from the drops across its two 2.5 ohm halves, where the carrier current cancels. The coil stays a model outside the drawn core, so these nets hold once the core is extracted. The tap also carries the pair's ripple at twice the carrier and the common-mode displacement current of lp and ln. The measurement therefore averages itail over one carrier period, taken from the zero crossings of vout. The table compares the probes on the first-cut schematic (signoff sim burst), before the bleed and the layout.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Device current, as read
        - Device current, averaged
        - Centre tap, averaged
      * - tt
        - 9.61 mA, 5.58 e-folds
        - 8.16 mA, 5.39 e-folds
        - 8.45 mA, 5.64 e-folds
      * - ss_hot
        - 5.64 mA, 4.25 e-folds
        - 5.02 mA, 5.25 e-folds
        - 5.15 mA, 3.65 e-folds
      * - ff_hot
        - 13.70 mA, 5.07 e-folds
        - 11.76 mA, 4.84 e-folds
        - 12.15 mA, 4.78 e-folds

   The averaging takes 11% to 15% off the peak, and the tap reads 2% to 4% above the averaged device current. The growth figure depends on the envelope at the rising crossing of 1.5 mA, where the seed is still forming. The tap current crosses 20 to 40 ps after the device current, because the capacitance on lp and ln supplies the first part of the tail current, and at ss_hot that costs 1.6 e-folds. A single common-mode capacitance does not account for the difference, so no correction is applied. The startup_growth row still holds, at 4.36 e-folds at ss_cold and 3.65 at ss_hot. At fs_cross the tap reads 4.88 mA and 3.39 e-folds.

Idle current differences of a few nA
   The supply current in the idle bench alternates by about 7 uA either side of its mean from one 1 ns step to the next, an artefact of trapezoidal integration. The measured mean is right, but the bench does not resolve differences of a few nA between two circuits. The resized Schmitt trigger read 0.3 nA more with din high in the bench and 1.8 nA less in a scratch copy run with gear integration.

Core drawn and extracted
------------------------

Figures in this part are from ``signoff run signoff/guiska.toml`` and ``signoff run signoff/guiska_core.toml`` with guiska_core extracted from layout/guiska_core.tcl (capacitance only), unless stated.

Carrier and delay after extraction
   With the schematic's tank capacitors (9.7 um), the extracted core lowered the carrier by about 4%, and the lower band edge fell to 3.10 GHz at ss_cold and ss_hot, on the row's limit. The peak delay rose by about 0.1 ns, to 1.10 ns at ss_hot. Magic extracts 75 fF on lp and 72 fF on ln (10 fF estimated), most of it between the source and drain stripes inside the fingered pair, 175 fF on tail (10 fF estimated) and 54 fF on dm (5 fF estimated). The tank capacitors were set again with the core extracted. At 8.4 um the band reached 5.05 GHz at the ss, 1.98 V, -20 C, passives low crossing, at 9.0 um it spans 3.21 GHz (ss_cold) to 4.92 GHz (that crossing), and 9.0 um was kept.

Rspk length refused by Magic's rules
   At 0.5 um the kit's generator draws 0.34 um of res_high_po body, which Magic's full rules refuse (0.35 um at least), while KLayout's deck accepts it. Rspk is 0.51 um in the schematic and the layout, because LVS compares the length.

LVS compares resistor lengths
   With both gate resistors drawn at 0.5 um, LVS reports the length of xrgn against the schematic's 3 um and fails. The planted layout fault is caught by the peak_delay row as well (1.96 ns at fs_cross with the fault).

Tail-width fault with the core drawn
   A patch to the schematic alone no longer changes the simulation, because every row simulates the extracted core. The first run with it reported the fault as not caught. The fault now enters 4 tail fingers for 50 in the schematic and in the layout table alike, and redraws the layout. A mirror row that short pulled the vss trunk west under the spike row and shorted it, so the trunk keeps a fixed least x. With that, the fault reads 8 wrong periods at tt.

Inner nets of the extracted core
   The idle and stress benches failed on the extracted core with "RHS v(xdut.xcore.xspike.dm) invalid". The extracted core is flat, so xspike/dm is xspike_dm. The idle bench names it so, and the stress deck's generator flattens the nets of every drawn cell of signoff/guiska.toml.

Mismatch at fs_cross
   Outside CI, the burst bench's 20 fixed-seed mismatch samples were run once at fs_cross (``signoff sim signoff/guiska.toml burst --corner fs_cross``). The least amplitude was 151.3 mV pp and the latest peak delay 1.049 ns. At tt the sign-off's own 20 samples give 331 to 365 mV pp.

Burst model
-----------

Figures in this part are from the model bench with guiska_core extracted, in the sign-off run of ``bash .ci/run`` on a clean clone of commit 2e98e23, unless another run is named.

Carrier from the lone burst
   The tank block bench (``signoff sim signoff/guiska.toml tank_ac --corner tt``, tank schematic), with the running pair as a fixed 0.46 pF a side, gives 4.15 GHz at tt and mid code, against 4.04 GHz for the spectral peak of the extracted core's train. The extracted pair and wiring load the tank more than the estimate. The carrier is therefore fitted to the lone burst at the feed, together with the other five parameters, and the tank bench stays a design aid.

Rise and decay constants equal
   At every locked corner the least-squares fit ends with tr equal to td (0.41 ns at tt, 0.42 to 0.49 ns elsewhere). The model takes the limit of the equation there, A (t/td) exp(1 - t/td), and A is kept as the envelope peak, so that the parameter stays finite. The 10-dB bandwidth agrees with the transistor train within 1.8% at tt, and within 4.5% at the other locked corners in ``make spread`` on commit d88118e.

Fit lost on a noisy synthetic burst
   The first fit took its starting carrier from the median spacing of zero crossings and its onset from the envelope's 1% point. On the synthetic burst of tests/test_model.py (tr 0.1 ns, td 0.5 ns, 2 mV of noise, run with pytest), noise crossings halved the carrier guess and the onset guess fell at the edge, and the fit ended on a local minimum with tr equal to td and 65% of the amplitude. The fit now starts from the spectral peak and from the envelope's 10% point, and it recovers every test burst within 15%.

Residual that passed two bursts
   The fit's residual was first taken relative to the envelope peak, and a record with a second burst 3.6 ns after the first passed, because the quiet part of the record diluted the error. It is now the residual's rms relative to the record's own, and a fit is refused above 35%. The transistor bursts read 11 to 17% at the locked corners, and the two-burst test record about 70%.

Quench fault caught by one band edge
   The plan expected the decay constant to collapse when the quench resistor is entered a decade short (3 um, about 420 ohm). It does not, because the burst's end follows the bleed-set threshold (design review finding 22). On a scratch copy with the patch applied and the core redrawn, the lone burst was run at the five corners (``signoff sim signoff/guiska.toml burst``) and fitted by a first version of the fit. The fitted td fell from 0.41 to 0.35 ns at tt, the model's amplitude from 351 to 230 mV pp and its bandwidth rose from 1.15 to 1.33 GHz. The lower band edge reached 3.09 GHz at ss_cold, and the sign-off's fault check in the CI run of commit 2e98e23 reads the same 3.09 GHz there, so model_band_low catches the fault by one 10 MHz bin. No other model row failed in the scratch runs.

Jitter sweep off its branch
   In trial runs of the jitter decks alone (``signoff sim`` of a temporary command bench at tt and ss_cold, core extracted), a plain rising DC sweep of the whole circuit put the upper threshold at 0.798 V at tt and 0.628 V at ss_cold. A sweep point that fails to converge restarts from gmin stepping and can land on either branch, and at those points sb sat at vdd with almost no gain. The sweep deck then set sb high by .nodeset as well, and the threshold is refused if sb comes back high after its first fall. The thresholds of 0.868 V at tt and 0.860 V at ss_cold matched the schmitt block bench's slow ramp (0.871 V at both).

Jitter decks at the cold crossings
   A trial of the model bench at the crossings (``signoff sim`` of the spread configuration) took more than 13 minutes at cross7 and 5 minutes at cross8, cross9 and cross11, all at -20 C, because every point of the whole-circuit sweep needed gmin stepping. The sweep now runs on the trigger alone, which has no DC load on sb, and gives the same thresholds at the locked corners in a few seconds. The noise point still holds the whole circuit, so that sb carries its real load. At cross8, cross9 and cross11 its operating point falls to sb low, which the bench refuses, even with the trigger's inner nodes set from the sweep by .nodeset. Plain Newton fails there and gmin stepping, its fallback, drops the nodesets. In scratch decks at cross8 the trim switches, whose drain and source both sit at vss, were the devices without which the point converged, and a deck of trigger, core and coil alone converged at cross8 but not at cross7. The estimate is therefore held at the five locked corners, where it converges, and the spread runs the model without it.

Jitter estimate against its offset
   At 20 mV below the threshold the estimate is about three times that at 10 mV (27.8 against 8.9 fs at tt in the CI run), because the low-frequency gain falls from 1.21 to 0.34 (trial run at tt). In the trial run at ss_cold and 20 mV the gain is not low-pass (0.08 at 1 kHz, 0.28 near 460 MHz). Both offsets are printed at every corner, and the estimate is reported with that uncertainty.

Every block drawn
-----------------

Figures in this part are from ``signoff sim`` of the bench named, with guiska_schmitt, guiska_core and guiska_tank extracted from their layouts (capacitance only) and the wires between them estimated in cells/guiska.spice, unless stated.

Tank capacitors after the tank was drawn
   Extracted, the tank's own wiring is 60.6 fF on each of lp and ln against the 25 fF estimated (59.0 fF with the final 8.6 um capacitors), matched within 0.1% between the sides. With the 9.0 um tank capacitors the lower band edge fell to 3.14 GHz at ss_cold and ss_hot, and the peak delay at ss_hot rose by about 20 ps. At 8.6 um the edge is 3.23 GHz at ss_cold and ss_hot, and the upper edge reaches 4.81 GHz at the ss, 1.98 V, -20 C, passives low crossing (``make crossings``). The core's wires were later widened for 24 mA, which added 1.5 fF to lp and ln.

Quench fault lost in the retune
   With the tank at 8.6 um the quench fault (the quench resistor a decade short) put the model's lower band edge at 3.10 GHz at ss_cold, 3.12 GHz at ss_hot and 3.11 GHz at fs_cross (``signoff sim ... model`` on a scratch copy with the patch applied and the layout redrawn), which meets the 3.1 GHz row, so the fault was no longer caught. It was replaced by another slip in the same part of the design, the tank capacitors entered 12.6 um square for 8.6 um in the schematic and the tank's layout table, which puts the model's lower band edge at 2.70 GHz at ss_cold in the same kind of scratch run.

Jitter decks with the buffer
   The threshold sweep of the trigger alone left its upper branch at ss_cold once the trigger drove a buffer: sb fell at din = 0.629 V and was high again at 0.638 V, because a point that needed gmin stepping lost the nodeset. The sweep now also sets t high and u low. The noise point then read a gain of 5.6e-9 from din to sb, because 10 mV below the threshold the buffer holds sb at the rail. The noise is now taken at t, the trigger's own output. In the CI run of commit f612fd7 the estimate is 33.6 fs at ss_cold and 19.2 fs at ss_hot, against 119.7 and 47.8 fs at 20 mV below the threshold.

Peak delay from the averaged envelope
   The measurement now takes the envelope peak after averaging the envelope over one carrier period, and also prints the latest time at which the averaged envelope is within 5% of its peak. The carrier period is the median spacing of zero crossings over every stretch where the envelope is above a quarter of its peak, because a short burst in a train holds only one or two whole cycles. On the three burst records of one trial run at tt, ss_hot and fs_cross the peak moved from 0.601, 0.941 and 0.919 ns to 0.680, 0.885 and 0.873 ns, and on the tt record the raw envelope ripples by about 5% over its top. With no burst in a train record, the timing figures are left out and their rows read as not measured, while the count of wrong periods still reads 8, so the tail-width fault stays caught by function_typical.

Core layout script
   The core's script took its drawing helpers from layout/primitives.tcl, which the trigger's and tank's scripts share, and went from 615 to 362 lines. The vss trunk stands 1 um east of the wider of the mirror's ring and the spike row, in place of a fixed least x. A KLayout XOR of the GDS before and after that change showed no difference, and with the tail-width fault's 4-finger mirror the core still draws with no DRC error.

Outside CI
   The burst bench's 20 fixed-seed mismatch samples at ss_hot (``signoff sim signoff/guiska.toml burst --corner ss_hot`` on commit a771cc6) gave 210.5 mV pp at least, a latest peak of 1.028 ns and a latest time within 5% of the peak of 1.188 ns. The stress bench at the cold crossings with the supply at 1.98 V read 2.152 V (ff, -20 C, passives low), 2.120 V (ss, -20 C, passives low), 2.141 V (ff, -20 C, passives high) and 2.109 V (sf, -20 C, typical passives) on the 1.8 V devices, each on xrech as s dips below vss, and 2.26 V at most on the thick-oxide devices. In ``make crossings`` every row holds at every crossing except the energy row, which the specification states at tt: 42.3 pJ at ff, 1.98 V, 85 C, passives high and 35.8 pJ at ff_hot.

Design targets
   The targets set for this stage, against the figures with every block extracted at the five locked corners:

   .. list-table::
      :header-rows: 1

      * - Target
        - Figure
        - Where
      * - amplitude at least 150 mV pp
        - 219.5 mV pp
        - ss_hot
      * - 10-dB bandwidth at least 0.95 GHz
        - 0.968 GHz
        - fs_cross
      * - peak delay at most 1.06 ns
        - 1.014 ns
        - ss_hot
      * - band edges within 3.2 and 4.9 GHz
        - 3.23 to 4.52 GHz
        - ss_cold, ss_hot and tt
      * - energy at tt at most 16.6 pJ
        - 20.2 pJ, missed by 3.6 pJ
        - tt
      * - idle current at ff_hot at most 0.95 uA
        - 0.80 uA with din low
        - ff_hot

Whole macro
-----------

Figures in this part are from ``signoff sim`` of the bench named, with the whole macro extracted from layout/guiska_macro.tcl (capacitance only), unless stated.

Burst current through the package
   With one bond wire of 1 nH and 0.1 ohm in each supply and no decoupling in the block, the package bench lost most bursts at ss_hot. The smallest burst read 19.6 mV pp, the smallest one 0.20 of the lone burst, and the rail at the block swung from 1.36 to 1.81 V. At ff_hot it swung from 1.49 to 2.31 V and put 2.32 V across the 1.8 V devices (a scratch copy of the work that became commit e828743, with the macro as a schematic over the three extracted blocks, the decoupling cut to one 2 um MIM and the filter to 0.2 ohm). The tail current closed through the package. The macro now holds a decoupled rail ct, which feeds the trigger and the core and takes the coil's centre tap, with 56 MIM units of 30 by 30 um (about 100 pF) from ct to vss and a filter resistor from the vdd pin to ct.

An underdamped supply filter
   A 2 ohm filter (res_generic_po, 24 by 1 um) on about 100 pF let the rail at ff_hot rise to 2.027 V, 47 mV over the supply, after each run of ones, and the supply bench read 9.9 ohm at 347 MHz at tt. The loop through both bond wires holds 2 nH, so sqrt(L/C) is about 4.5 ohm, and 2.2 ohm in series leaves a Q near 2. With about 5 ohm (48 by 5 um) the rail stayed within 1.894 and 1.988 V at ff_hot, and the impedance peaked at 6.0 to 6.8 ohm over tt, ss_cold and ff_hot. 4 ohm raised the peak to 6.6 ohm at tt and 7.5 ohm at ff_hot, 6 ohm raised it to 6.9 ohm at ss_cold, and 50 pF with 5 ohm let the rail reach 2.013 V at ff_hot (the same scratch setup). The filter stays at 48 by 5 um. The kit's model of res_generic_po gives its body alone, so the contacts of its two heads add to the drawn value in silicon, which only adds damping.

Device voltage beside the kit's inverters
   The kit's own standard cells, sky130_fd_sc_hd inv_1, inv_4 and inv_16 driving four inv_16 from a 100 ps edge, peak at 2.029 V and dip to -27 mV at ff_hot, which puts 2.029 V across an off device (``signoff sim signoff/guiska.toml inverters --corner ff_hot``, the kit's cells from their netlists). The block reads 2.121 V there with the whole macro extracted, on xrech and xdrvp as s dips below vss when sb falls. No CMOS logic of the kit meets the 1.98 V of the device_voltage row at the top supply, so the row carries out_of_reach with the records of attempts 5 to 7 (doc/records/) and keeps its limit. device_voltage_held holds the figure to 2.13 V at ff_hot, and device_voltage_held_cold to 2.16 V at ff_hot moved to -20 C, where the figure is 2.151 V, because the kick on s is larger cold.

Maximum time step
   The train, pattern, pattern500 and package benches take a 4 ps maximum step for 2 ps. On the train at tt with the three blocks extracted (a scratch copy of the work that became commit e828743, with the macro as a schematic over the three extracted blocks), the amplitude moved from 419.64 to 419.38 mV pp, the peak delay from 0.7738 to 0.7758 ns and the bandwidth from 1.1156 to 1.1144 GHz, for 89 s of CPU against 166 s (two runs). The stress bench keeps 2 ps, because it reads the few millivolts by which an edge kicks a node past a rail, and the burst bench keeps 2 ps for the model's fit.

Tank capacitors with the macro extracted
   The macro's wiring adds about 17 fF to lp and 16 fF to ln. With the 8.6 um tank capacitors the lower band edge fell to 3.11 GHz at ff, 1.98 V, -20 C, passives high and 3.16 GHz at ff, 1.98 V, 85 C, passives high, while the upper edge reached 4.80 GHz at ss, 1.98 V, -20 C, passives low (``make crossings`` on commit 954fdd4). The two edges over the crossings span 1.69 GHz, so no carrier meets both design targets of 3.2 and 4.9 GHz, and the carrier was raised until the margins to the 3.1 and 5.0 GHz rows came out about equal. At 8.35 um the three crossings read 3.14, 3.19 and 4.85 GHz, and at 8.15 um 3.16, 3.21 and 4.89 GHz, with the peak delay at ss_hot at 1.003 ns for 1.018 ns and the bandwidth at fs_cross at 0.99 GHz for 0.96 GHz (train bench on a scratch copy). The tank capacitors are 8.15 um.

Decoupling taken out, and bond wires from 0.5 to 2 nH
   Outside CI, the package bench was run once without the decoupling and once over the bond wire. Without it (a scratch copy of commit 4373f5d whose macro is a schematic over the three extracted blocks, with xdecap cut to one 2 um MIM and the filter kept), the smallest burst at ss_hot fell to 75.9 mV pp, the latest peak to 1.286 ns and the rail to 1.362 V, 259 mV under the supply, and at ff_hot the rail rang from 1.457 to 2.146 V and put 2.143 V across the 1.8 V devices. With the decoupling every package row held from 0.5 to 2 nH in each supply at ss_hot and ff_hot (``signoff sim signoff/guiska.toml package --corner ss_hot,ff_hot --at lbond=0.5n,1.5n,2n`` on commit 4373f5d):

   .. list-table::
      :header-rows: 1

      * - Bond wire
        - Corner
        - Smallest burst (mV pp)
        - Latest peak (ns)
        - Rail (V)
        - Droop (mV)
        - 1.8 V devices (V)
      * - 0.5 nH
        - ss_hot
        - 219
        - 1.006
        - 1.592 to 1.620
        - 28
        - 1.824
      * - 1.5 nH
        - ss_hot
        - 219
        - 1.002
        - 1.588 to 1.621
        - 32
        - 1.835
      * - 2 nH
        - ss_hot
        - 221
        - 0.998
        - 1.587 to 1.622
        - 33
        - 1.871
      * - 0.5 nH
        - ff_hot
        - 550
        - 0.674
        - 1.907 to 1.981
        - 73
        - 2.121
      * - 1.5 nH
        - ff_hot
        - 547
        - 0.674
        - 1.890 to 1.990
        - 90
        - 2.122
      * - 2 nH
        - ff_hot
        - 548
        - 0.670
        - 1.883 to 1.997
        - 97
        - 2.127

   The supply bench over the same sweep (every locked corner) kept the impedance under the 8 ohm target up to 1 nH at every corner, but read 8.63 ohm at 1.5 nH and 10.77 ohm at 2 nH at ff_hot, and 9.44 ohm at 2 nH at tt. The damping was set for the 1 nH package of the benches, so the datasheet states bond wires of at most 1.3 nH in each supply for that target. A reviewer's run with 3 nH put 2.150 V across the 1.8 V devices at ff_hot.

Pins under the coil and a narrow supply entry
   The first macro put all ten pins on the west edge, where the coil sits, so the feed, the data edge, the trims and both supplies would have had to pass under its winding, and vdd entered on 3 um of met2 that carried the whole supply current, about 1.4 mA/um on average over a run of ones at 250 Mb/s at ff_hot (commit e828743). lp, ln and ct now stay on the west edge, outp and outn leave on the north edge as a pair of equal length, and din, the trims, vdd and vss leave on the east edge, with vdd on a 47.9 um and vss on an 8 um plate of met3 and met4 (commit 4373f5d). The feed wires went from 15.1 to 33.1 fF each, and lp and ln from 152.7 and 148.9 fF to 155.6 and 155.0 fF, now matched within 0.4%.

Attempt records for out_of_reach
   The first out_of_reach entry of the device-voltage row named its attempts in words, and the sign-off refused it, because out_of_reach names the files of three different attempts' records. The records are in doc/records/, one a file, each with its change, run and figure.

Mismatch at ss_hot
   The burst bench's 20 fixed-seed mismatch samples at ss_hot (``signoff sim signoff/guiska.toml burst --corner ss_hot`` on commit f7858fd, outside CI) gave 213.7 mV pp at least, a latest peak of 1.015 ns and a latest time within 5% of the peak of 1.169 ns, against 210.5 mV pp, 1.028 ns and 1.188 ns before the tank capacitors were set again.

Design targets with the whole macro
   The targets set for the macro, against the CI run of commit 32ba954 at the five locked corners and ``make crossings`` on commit 4373f5d, whose circuits are the same:

   .. list-table::
      :header-rows: 1

      * - Target
        - Figure
        - Where
      * - amplitude at least 150 mV pp
        - 224 mV pp
        - ss_hot
      * - 10-dB bandwidth at least 0.95 GHz
        - 0.987 GHz at the locked corners, 0.971 GHz over the crossings
        - fs_cross, ff, 1.62 V, 85 C, passives high
      * - peak delay at most 1.06 ns
        - 1.005 ns
        - ss_hot
      * - latest time within 5% of the peak at most 1.15 ns
        - 1.159 ns, missed by 9 ps
        - ss_hot
      * - band edges within 3.2 and 4.9 GHz at the locked corners
        - 3.28 to 4.59 GHz
        - ss_cold and tt
      * - band edges within 3.2 and 4.9 GHz at every crossing
        - 3.16 to 4.88 GHz, the lower edge missed by 40 MHz
        - ff, 1.98 V, -20 C, passives high, and ss, 1.98 V, -20 C, passives low
      * - idle current at most 1.6 uA at 85 C at every process corner and either supply, din low or high
        - 2.26 uA at fs, 1.98 V and 1.96 uA at fs, 1.62 V, missed by 0.66 and 0.36 uA; 0.80 uA at most elsewhere
        - fs, 85 C
      * - no row missed at make crossings
        - the energy row, which the specification states at tt, reads 41.6 pJ at ff, 1.98 V, 85 C, passives high and 35.3 pJ at ff_hot, and the idle row, stated at ff_hot, reads 2.26 uA at fs, 1.98 V, 85 C. Every other row holds.
        - every crossing

   The lower band edge and the idle current at fs are the two targets that the circuit does not meet. The band's spread over the crossings (1.72 GHz) leaves no carrier that meets both edges' targets, and the dump switch that meets the idle target costs about 50 ps of the 5% point at ss_hot.

Figures against the plan's budgets
----------------------------------

None of these is a row of the specification. Tail currents are read at the coil's centre tap and averaged over one carrier period (burst bench).

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - First cut, schematic
     - Drawn core, extracted
     - Every block extracted
   * - oscillation threshold at tt
     - about 0.5 mA
     - about 1.5 mA (pair alone, small-signal)
     - the same pair
     - the same pair
   * - spike peak against threshold at the slow corners
     - 8 times or more
     - about 3.5 times (5.2 mA)
     - 4.4 to 4.6 times (6.7 to 6.9 mA)
     - 5.6 to 6.0 times (8.4 to 9.0 mA)
   * - envelope growth at the slow corners
     - 3 e-folds or more
     - 3.7 to 4.4 e-folds
     - 5.1 to 5.3 e-folds
     - 5.2 to 5.8 e-folds
   * - tail peak at ff_hot
     - 12 mA at most
     - 12.2 mA
     - 17.0 mA
     - 24.0 mA
   * - energy per burst at tt
     - 11 pJ
     - 17.0 pJ
     - 16.6 pJ
     - 20.2 pJ
   * - burst below 10% after the edge
     - 3.5 ns
     - 2.7 to 3.1 ns
     - 2.25 to 2.66 ns
     - 2.29 to 2.64 ns

Open observations
-----------------

The recharge switch conducts for the driver's delay after sb opens the dump switch, so part of each packet comes from vdd through both switches. It raises the amplitude at the slow corners and the margin of the peak delay, and costs about 3 pJ per burst at tt and a 24 mA tail peak at ff_hot. A gate that keeps the two switches apart would have to lead sb by a buffer stage, which delayed the burst past 1.2 ns at ss_hot in the one version tried.

CPU time
--------

The whole ``bash .ci/run`` on a clean clone of commit 32ba954, with an empty HOME and nothing beside the clone, took 14 min 39 s of wall time and 80.4 CPU-minutes of user time on 8 cores (``time bash .ci/run``), against 23 min 51 s and 135 CPU-minutes for the CI run of commit 0569a14, before the macro. The budget is 30 minutes and 160 CPU-minutes. The 4 ps step of the long benches saved more than the macro and the package bench added. A run on commit 6488b93, which changed only documents and signoff/pending since, took 14 min 42 s and 83.6 CPU-minutes with the same figures. An earlier run on commit e828743 took 11 min 50 s and 62.6 CPU-minutes, before the package device-voltage, rail-droop and cold device-voltage rows were added. The checks took, in wall time with signoff running several simulations at once:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Check
     - Wall time
   * - guiska (every row, 20 mismatch samples, model bench at five corners)
     - spec
     - 484 s
   * - guiska (tail-width and tank-size faults)
     - faults
     - 110 s
   * - guiska_core
     - drc, lvs, pex, spec, faults
     - 84 s
   * - guiska_macro
     - drc, lvs, pex, lef, spec
     - 157 s
   * - guiska_schmitt
     - drc, lvs, pex, spec
     - 19 s
   * - guiska_tank
     - drc, lvs, pex, spec
     - 77 s

Each bench of signoff/guiska.toml was also run alone at one corner with one thread (``/usr/bin/time signoff sim signoff/guiska.toml BENCH --corner CORNER --samples 0 -j 1`` on commit f7858fd, whose circuits are those of commit 32ba954), with the whole macro extracted. The CPU time includes signoff's own set-up of a few seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - User CPU
   * - train
     - tt
     - 2 (also at 1.98 V, for the fs_cross row's at)
     - 129 s
   * - pattern
     - tt
     - 1
     - 192 s
   * - pattern500
     - tt
     - 1
     - 134 s
   * - package
     - tt
     - 1
     - 126 s
   * - stress
     - ff_hot
     - 2 (85 C and -20 C)
     - 234 s
   * - burst
     - tt
     - 1
     - 31 s
   * - model (lone burst, jitter decks, train)
     - tt
     - 1
     - 109 s
   * - idle
     - ff_hot
     - 1
     - 20 s
   * - supply
     - tt
     - 1
     - 10 s
   * - inverters
     - ff_hot
     - 1
     - 14 s
   * - schmitt
     - tt
     - 1
     - 5 s

The burst bench runs 25 times in signoff/guiska.toml (five corners and 20 mismatch samples at tt) and ten times in the core's configuration with its fault, the train six times in signoff/guiska.toml, once more for the tail-width fault and five times in each of the macro's, the tank's and the trigger's configurations, the model bench ten times with the tank-size fault, and every other long bench at five corners. The pattern bench is the longest single run. Every extracted block splits each finger into its own device, which makes each run several times slower than on the schematics: the 100 MHz train at tt took 143 s of CPU with the core alone extracted at a 2 ps step (commit 2e98e23), against 7.6 s on the first cut's schematics.

Polarity mode
-------------

Figures in this part are from ``signoff sim signoff/guiska.toml inversion --schematic`` on a scratch copy of the work that became the polarity mode, at tt unless a corner is named, until the tank is drawn again.

Choice of the inverting element
   Three routes were compared by reading and by estimate before any was simulated. A second seed against the gate-resistor seed cannot give an exact negative, because the two seeds follow different devices and drift apart over corners and mismatch, and with pol between levels they cancel and no burst starts. A capacitive kick timed by the trigger lands 100 to 200 ps before the tail rises, which is over 100 degrees of carrier. Switching which gate resistor is long would need a switch in series with the 26 ohm resistor of a few ohms. gp and gn sit at ct and swing to about vdd + 0.35 V, so an nfet_01v8 cannot be turned on there and a pfet_01v8 would see about 2.3 V, above the 2.13 V that the 1.8 V devices are held to. A thick-oxide pfet of a few ohms would add hundreds of femtofarads to gp and gn beside the pair's own gate capacitance. The crossover after the tap capacitors was chosen. It leaves the seed, the burst's timing and every locked row's circuit as they were, its channels sit near vss, and its two states load lp, ln, outp and outn alike by construction.

Switch gates from NMOS pull-ups
   The first cut drove each pair's gate from an nfet pull-up with its gate on the buffered pol, so that the gate stopped one threshold below the supply. Its final level is reached only through subthreshold current. Four nanoseconds after pol rose, gateh stood at 1.11 V while gatel, settled from the operating point, stood at 1.47 V, and the pol-high burst read 0.85 of the pol-low one with 20 um switches (0.91 with 40 um and a 10 um pull-up, 0.97 with 80 um). The on-resistance of the crossover sets the amplitude more than its size suggests, about 15% a volt of gate drive.

A gate rail with a reservoir
   Both pairs are now driven by CMOS inverters from one rail, an lvt follower from the supply held by an lvt leaker, like the trim switches' gates, so that both gates rise to the same level. Without a reservoir (the first deck had the MOS capacitor's gate on vss by mistake) the pol-high burst read 0.74 of the pol-low one. With an nfet_01v8 reservoir 10 um wide on the rail it read 0.967 at 5 um long (about 0.4 pF), 0.980 at 10 um and 0.986 at 20 um (about 1.7 pF), with the rail falling from 1.525 to 1.432 V.

First burst after the operating point
   At ss_cold and ss_hot the first burst after the operating point differs from the next by 8 to 11 degrees of carrier and 2 to 3% in amplitude, with pol held low throughout (correlation 0.983 and 0.990). The second and third bursts of the same run agree to a correlation of 0.9999. The state of the block after its operating point is not that of a running stream. The inversion bench therefore sends one burst first and compares the second (pol low) with the third (pol high).

Leakage of the pol buffer
   With pol low the idle current at ff_hot rose by 53 nA over the block without the mode, from the 1 um, 0.15 um pfet_01v8 of the second inverter, which is off then. As an hvt device it costs 1 nA in either state.

pol held at mid-supply
   A CMOS input at mid-supply conducts from rail to rail. At ff_hot with pol at 0.99 V the idle current with din low read 5.74 uA with a first inverter of 0.42 by 0.5 um devices (regular threshold), 6.23 uA with thick-oxide devices, whose thresholds at ff_hot are no higher, 1.54 uA with an nfet of 0.42 by 1 um and an hvt pfet of 0.42 by 1 um, and 1.14 uA with 4 um and 2 um lengths, which took 1.4 ns from the pol edge to the switch gates at ss_cold against 0.7 ns. The first inverter is 0.42 by 1 um with an hvt pfet. The figure with pol at mid-supply is a record, not a row, because pol is a CMOS level.

Amplitude cost of the crossover
   The crossover's resistance and junctions take the lone burst at tt from 476 to 419 mV pp on the schematic. The amplitude row (100 mV) keeps its margin.

pol setup time at ss_cold
   With 2 um drivers and a two-inverter buffer (the first 0.42 by 1 um), the pair's gates took about 3 ns to reach the rail at ss_cold. With pol rising 1 ns before din the pol-high burst read a correlation of -0.90 and 0.60 of the pol-low amplitude at ss_cold, and at 0.5 ns 0.33 of it (``signoff sim ... inversion --at poledge=...`` on the schematic, five corners). That leaves no window in a 250 Mb/s stream, where the previous burst rings for about 2.6 ns of the 4 ns bit. The buffer now has three stages tapering from 0.42 to 4 um, and the drivers are 16 um pfets and 6 um nfets. At 0.4 ns of setup the correlation is -0.997 and the ratio 0.988 at ss_cold, and every corner holds the inversion rows from 0.4 ns. The first stage stays small, so the current with pol at mid-supply does not change (1.54 uA with din low at ff_hot).

Gate rail under a scrambled stream
   In the 250 Mb/s package pattern with pol scrambled (its deck run by hand on the schematic at tt without the stress probes, which name the extracted nets), each pol change took about 0.16 V from the rail, and the 4 um follower, whose source rides about 1.4 V over its body, gave little of it back before the next change. After six changes in six bits the rail stood near 1.0 V against 1.5 V at rest, and the smallest one fell to 0.805 of the lone burst (356 mV pp against 443). A pfet diode from the supply instead of the follower let the ones vanish, because the kit's pfet_01v8 conducts only about 4 uA at 0.97 V across it (20 by 0.5 um), so the rail sank to 0.78 V. The reservoir doubled to 20 by 20 um (about 3.4 pF) gave 0.888, the follower at 20 um 0.920, both together 0.939 with the rail at 1.05 V at least, and a 40 um follower 0.946. A 20 um follower of 0.15 um length gave 0.948 but held the rail at 1.65 V at rest at tt, too close to the rating at ff_hot. The follower is 20 by 0.5 um and the reservoir 20 by 20 um. The inversion rows at the five corners were unchanged by this (correlation -0.9996 or lower, ratio 0.994 or more at 0.4 ns of setup, schematic), and the idle current at ff_hot stayed at 0.777 uA with din low.

Wrong polarity at the slow corners through the package
   With the tank first drawn, the package pattern with pol scrambled read four ones of wrong polarity at ss_hot and at fs_cross, and 2.39 V across xpolbp at ff_hot (``signoff sim signoff/guiska.toml package --corner ss_hot,ff_hot,fs_cross``, whole macro extracted, before the fix). pol changes 1 ns before din there. When pol fell, the first stage's hvt pfet of 0.42 by 1 um had lifted pola to only 0.24 V by the din edge at ss_hot, so the crossover still stood in the old state. The rail had sagged to 0.95 V, where the pfet_01v8 drivers hardly conduct, and gateh reached only 0.1 to 0.8 V. The inversion bench had not shown it, because its pol only rises, which the first stage's nfet serves. The 2.39 V came from the long first stage: the channel charge of its 1 um nfet, released when pol fell, kicked pola 0.40 V below vss under the second stage's gates. The first stage is now a 0.42 by 0.15 um nfet and a 0.42 by 0.5 um hvt pfet, the second stage 2 and 4 um, the drivers' pfets lvt (0.35 um long, the least the kit allows for them) and the crossover switches lvt. On the schematic with the package's stress probes (a scratch copy without the drawn cells), ss_hot then read no wrong polarity, the least correlation 0.989 and the smallest one 0.893 of the lone burst, fs_cross 0.992 and 0.894, and ff_hot 2.104 V at most, on the trigger's buffer and no longer on the pol buffer. A 6 fF capacitor on pola changed none of these figures and was not kept. The current with pol held at 0.9 V rose from 1.54 to 2.71 uA with din low at ff_hot (0.78 uA with pol at either level), because the shorter hvt pfet sets it.

pol setup for both edges
   The inversion bench raises pol. With the deck turned round so that pol falls (a scratch copy, schematic, the same --at sweep), the pol-low burst still met the inversion rows at every corner with pol 0.6 ns before din, and not at 0.4 ns, where fs_cross read a correlation of -0.944 and tt -0.955. With pol rising, 0.3 ns sufficed at every corner. pol must stay at its level for 1.6 ns after the din edge of the burst before it (the earliest point tried), where ff_hot read -0.991, and for 2.0 ns every corner read -1.000.

Kit model bins that fail or mislead
   With pol high the idle current at ss, 1.98 V, 85 C read 3.58 uA and at ss, 1.98 V, -20 C 1.99 uA in the crossings, against 0.02 uA with pol low. An operating point of the whole block at that corner stopped on the kit's parameter check of xpolap: the bin of pfet_01v8_hvt that holds 0.42 by 0.5 um (phighvt_model.46) has a negative Dsub and Pclm at ss, at every temperature, and the transient runs went on with it without a word in their logs. Every MOSFET size of cells/ was then taken through an operating point alone at tt, ss, ff, fs and sf and at -20, 27 and 85 C (a scratch deck on the kit's library), and each multi-finger device against its fingers entered apart. Two sizes fail their check: that pfet_01v8_hvt, at ss, and the nfet_01v8 of 6 um in two fingers (xbn1 of the trigger and, then, the pol drivers' pull-downs), at ff, where nshort_model.16 has a negative mobility. The same two-finger nfet conducts 0.56 of its fingers' current at tt and 0.86 at ss, and the two-finger hvt pfet of 10 um (xdrvp) 2.3 times its fingers' current at ff, the four-finger one of 24 um (xbp2) 1.12 times. No sign-off row saw these, because the extraction gives each finger its own device, but the schematics of those blocks and the jitter decks, which take the trigger's schematic, did. xpolap is now 0.55 by 0.5 um, and xbn1, xbp2, xdrvp and the drivers' pull-downs are entered as devices of one finger with m=2 or m=4, as they are drawn and extracted. The LVS of the trigger, the core and the tank matches as before.

pol setup at ss_cold with a sound model
   With the first stage's pfet moved out of the failing bin, ss_cold needed 1.2 ns of setup for a falling pol (``make timing`` sweep on commit 1e06693: -0.888 at 1.0 ns, -0.9992 at 1.2 ns). The runs before the move had read ss_cold through the failing bin and shown 0.8 ns. The inversion bench now lets pol fall 1.2 ns before its pol-low burst and rise 2.0 ns after that burst's din edge, so its rows hold the datasheet's setup and hold, and the package bench changes pol 1.5 ns before each din edge, inside the window that they leave at 250 Mb/s.

CI time with the polarity mode
   ``bash .ci/run`` on a clean clone of commit e5d2ad6 took 33 min 58 s wall and 182 CPU-minutes (user), over both budgets, with the tests and the five configurations run one after another. signoff/guiska.toml took 1186 s for its rows and 367 s for its three faults. The configurations and the tests now run side by side, the inversion bench takes a 4 ps step, and the pol stress train was dropped, because the package bench already holds the whole block to 2.13 V at ff_hot with pol scrambled. On commit 601e0cb the run took 27 min 52 s wall and 174.8 CPU-minutes, within the 30 minutes and still over the 160 CPU-minutes, which signoff/pending lists. The extracted tank now holds the crossover's 32 switch fingers, the buffer and the reservoir, which every run of the whole macro carries.

Power-up
--------

Figures in this part are from ``signoff sim signoff/guiska.toml powerup`` with the whole macro extracted, on the circuits of commit 9a9c8d1, which the later commits of this part keep, unless another commit is named. The schematic figures come from ``signoff sim --schematic`` on a scratch copy of the bench that probes the schematic's net names.

Bursts lost into a feed with no DC path
   The feed as specified has no DC path, and the block gave its tap nodes and feed pins none. Every bench put 100 kohm from each feed pin to vss and started from the operating point, so none showed the fault. The power-up bench ramps the supply from 0 V in 2 us with no initial condition into the specified feed, with 10 Mohm from each pin to vss standing in for no DC path, and sends the first din edge 200 ns after the ramp. On commit fdc5abb the first burst read 0.98 mV pp at ss_cold, 0.0048 of the lone burst from the operating point (202 mV), and 139 mV at tt (0.38). As lp and ln rise with ct, the tap capacitors lift the tap nodes and, through the crossover, the feed, and nothing brings them down. At the din edge the tap nodes stood at 0.65 V and the feed's common mode at 0.51 V at ss_cold, with the gate rail at 1.03 V, so the conducting switch's gate stood only about 0.5 V over its channel and it barely conducted.

Tap bleed resistors
   A res_high_po bleed now runs from each tap node to vss. A first cut of 0.35 by 11 um (about 10.5 kohm from the sheet resistance) brought the first burst to 0.90 of the lone burst at ss_cold on the schematic, at a 20 ps step. It did not fit beside the switches in the crossover's ring, and 0.35 by 7.5 um (8.4 kohm in the kit's model at tt, an operating point of the resistor alone) was drawn. After a 1 ns ramp the tap nodes stand under 30 mV 20 ns later and under 1.3 mV 50 ns later at the slow corners (``make wakeup`` on commit 98c3df9). The bleed costs the lone burst about 0.5% (the power-up bench's lone burst, 359.6 against 361.4 mV at tt and 201.4 against 202.3 mV at ss_cold, the latter figures on commit fdc5abb with the benches' 100 kohm loads and no bleed). The benches now load the feed as specified, with no DC path. The scrambled stream's highest line rose from 43.2 to 38.4 dB under the continuous part (model, ff_hot, CI runs of commits 601e0cb and 894d34b). At tt the fitted pol-high burst fell short of the pol-low burst's amplitude by 0.12% against 0.07% before, and of its opposite phase by 0.08 against 0.05 degrees (``signoff sim signoff/guiska.toml model --corner tt`` with the circuits of commits fdc5abb and 9a9c8d1). The lines follow that small shortfall, and stay far under the 3 dB target.

Gate followers after power-up
   The rest of the shortfall at the slow corners comes from the gates that lvt followers hold one threshold below the supply. The crossover's rail follower charges the 3.4 pF reservoir in weak inversion, and the rail's level at rest is where the follower's current falls to the leaker's leakage, so after the first nanoseconds the rail gains only about 20 mV for each doubling of time. 200 ns after a 2 us ramp it stood at 1.03 V at ss_cold against 1.30 V at the operating point, and the first burst read 0.94 of the lone burst. After a 1 ns ramp at ss_cold (``make wakeup`` on commit 98c3df9) the first burst read 0.924 of the lone burst with the rail at 1.00 V (100 ns later), 0.938 at 1.02 V (200 ns) and 0.957 at 1.07 V (1 us). The trim switches' gates follow the same law with less capacitance. On the schematic at ss_cold, 20 ns after a 1 ns ramp, gate0 stood at 0.88 V against 1.02 V after 200 ns, so the trim unit was not yet wholly on and the carrier ran 3.7% high (4.42 against 4.26 GHz). With the macro extracted (the same sweep) the carrier ran 3.4% over the lone burst's 20 ns after the ramp and within 0.2% from 50 ns, and the smaller tank made the burst at 20 ns larger than the one at 50 ns. A stiffer rail or trim gate needs a static current that the idle rows do not allow (design review, finding 48), or a lower level at rest, which costs amplitude at all times, so neither was changed.

Step of the power-up bench
   A fixed 20 ps step read the lone burst 4% low at ss_cold on the schematic (250.7 against 262.0 mV at 2 ps), 10 ps 1% low and 5 ps 0.2% low. A fixed step of a few ps over the 2.2 us ramp is too slow on the extracted macro (3.5 min for one run at ss_cold at 20 ps). The power-up run takes steps of up to 1 ns with a truncation tolerance of 0.2, which holds the burst's step to about 6 ps. It read 245.7 mV against 246.0 mV at a fixed 5 ps step (ss_cold, schematic), and 0.932 and 0.898 of the lone burst 20 and 50 ns after a 1 ns ramp against 0.935 and 0.902 at a fixed 4 ps step (ss_cold, extracted). One run of the five corners took about 110 s of CPU.

CI time with the power-up bench
   ``bash .ci/run`` on a clean clone of commit 894d34b took 12 min 31 s wall and 81.3 CPU-minutes (user), within both budgets, against 27 min 52 s and 174.8 CPU-minutes on commit 601e0cb in an earlier session. The power-up bench adds about 2 CPU-minutes. ``signoff sim`` of the 100 MHz train at tt, extraction included, took 93.5 s of CPU with the circuits of commit fdc5abb and 105.9 s with those of commit 9a9c8d1 on this session's machine, so the change of circuit does not explain the difference, which lies with the machines that the two runs had.
