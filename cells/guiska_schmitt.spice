.subckt guiska_schmitt din sb vdd vss

* pull-down stack, wide because sb carries the dump switch gate
* xmn1 wider than xmn2, so x falls early in the din edge and the pull-down starts before sb is pushed far above vdd
xmn1 x din vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2 sb din x vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* upper threshold feedback
* long at the ratio of 0.7/0.15, so the threshold stays and its gate area steadies x against the din edge
xmn3 vdd sb x vss sky130_fd_pr__nfet_01v8 w=4.7 l=1 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98

* pull-up stack
* l=0.2 because with din at 1.8 V the gates keep 0.18 V of drive at 1.98 V, and at l=0.15 the stack leaks about 0.75 uA at ff_hot
xmp1 y din vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* xmp2 sees a reverse gate drive once y falls, so it does not leak at 0.15 um; its channel charge,
* released onto sb when din rises, set most of the overshoot at 10 um and 0.2 um
xmp2 sb din y vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* lower threshold feedback
* long at the ratio of 0.5/0.15, so it leaks less and holds y against the din edge
xmp3 vss sb y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load, about 50 um of route to the driver, dump and clamp gates
cw_sb sb vss 8f

.ends
