.include guiska_schmitt.spice
.include guiska_core.spice
.include guiska_tank.spice

.subckt guiska_macro vdd vss din pol trim0 trim1 outp outn lp ln ct
xschmitt din sb ct vss guiska_schmitt
xcore sb lp ln ct vss guiska_core
xtank lp ln outp outn trim0 trim1 pol ct vss guiska_tank

* supply filter, vdd pin to the decoupled rail ct
xfilter vdd ct sky130_fd_pr__res_generic_po w=48 l=5

* decoupling on ct
xdecap ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
.ends
