.subckt guiska_schmitt din sb vdd vss

* trigger
* small, so that the din edge kicks t by little through xmn2 and xmp2 and the trigger stays quick into the buffer
xmn1 x din vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn2 t din x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* l=0.2, because with din at 1.8 V the pull-up keeps 0.18 V of drive at 1.98 V
xmp1 y din vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmp2 t din y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* feedback, thick oxide
* x and y are left floating when their stack turns off, and the channel charge pushes them about 0.3 V past
* a rail, which puts up to 2.28 V across these two at 1.98 V
xmn3 vdd t x vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3 vss t y vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* buffer
* hvt pull-ups, because a 0.15 um pfet_01v8 leaks about 50 nA/um at ff_hot
* two 3 um devices (m=2) for the two drawn fingers, because the kit's model of a 6 um, two-finger nfet_01v8
* conducts about half as much at tt and fails its parameter check at ff
xbn1 u t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbp1 u t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* the pull-down holds sb at vss while Cspk dumps through the 96 um switch that sb drives
xbn2 sb u vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.74 ps=47.61
* sb rises within 0.6 ns of din falling at every corner, which leaves Cspk most of the 1 ns low half-bit
* at 500 Mb/s to refill; a wider pull-up kicks the driver output s further past vdd
xbp2 sb u vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
