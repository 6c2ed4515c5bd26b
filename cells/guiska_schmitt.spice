.subckt guiska_schmitt din sb vdd vss

* pull-down stack, wide because sb carries the dump switch gate
xmn1 x din vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn2 sb din x vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* upper threshold feedback
xmn3 vdd sb x vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* pull-up stack
* l=0.2 because with din at 1.8 V the gates keep 0.18 V of drive at 1.98 V, and at l=0.15 the stack leaks about 0.75 uA at ff_hot
xmp1 y din vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp2 sb din y vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* lower threshold feedback
xmp3 vss sb y vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load, about 50 um of route to the driver, dump and clamp gates
cw_sb sb vss 8f

.ends
