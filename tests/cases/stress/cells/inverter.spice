.subckt inverter a y vdd vss
* comment line
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2
+ l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
r1 y vss 1meg
.ends
