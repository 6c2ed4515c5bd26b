.include guiska_spike.spice
.include guiska_pair.spice

.subckt guiska_core sb s lp ln vdd vss
xspike sb s tail vdd vss guiska_spike
xpair lp ln tail vss guiska_pair
.ends
