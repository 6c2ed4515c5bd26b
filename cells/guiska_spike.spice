.subckt guiska_spike sb tail vdd vss

* driver
* sized with xrech to refill Cspk in the 1 ns low half-bit at 500 Mb/s; hvt pull-up against leakage at ff_hot.
* xrech stays on for this inverter's delay after sb opens the dump switch, and the charge it passes from vdd
* adds to the packet: about a fifth of the amplitude and 3 pJ per burst at tt
xdrvn s sb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two 5 um devices (m=2) for the two drawn fingers, because the kit's model of the two-finger device reads
* 2.3 times their current at ff
xdrvp s sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* steering pair
* lvt dump switch, so that it keeps conducting while cs falls toward the diode voltage at ss_cold;
* 0.6 um length, because at 0.35 um its leakage through the clamp made 12 uA of idle current at ff_hot.
* This device leaks most at fs and 85 C, where it sets 2.26 uA with din low at 1.98 V; 0.7 um meets 2 uA there
* but delays the burst by about 40 ps
xdump rs sb cs vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.6 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
* wide enough to refill Cspk inside the 1 ns low half-bit at 500 Mb/s (20 um took about 2 ns at ss_cold);
* 0.25 um length, because at 0.15 um its leakage is mirrored into the tail with din high
xrech cs s vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* spike capacitor and resistor
* about 1 pF, large against the mirror gates on dm, so charge sharing leaves most of the packet for the diode
xcspk cs vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* two 5.73 um heads in parallel, about 50 ohm, because the dump switch already sets the spike's rise at the slow corners;
* 0.51 um, because Magic's full rules want 0.35 um of xhrpoly and the generator draws l - 0.16
xrspka rs dm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrspkb rs dm vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* clamp keeps the tail off while din is low
xclamp dm sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, about 8 kohm
* it drains the slow end of the packet, where the diode is in weak inversion, so the tail falls through
* the oscillation threshold soon after the envelope peaks instead of lingering near it
xbleed dm vss vss sky130_fd_pr__res_high_po w=1.41 l=32

* mirror, 5 um unit fingers, ratio 6.25
* lvt, so that the diode needs about 0.75 V and leaves the rest of the supply across Rspk
xdiode dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* about 13 mA peak at tt, 8 mA at the slow corners
xtail tail dm vss vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

.ends
