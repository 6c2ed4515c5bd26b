.include guiska_spike.spice
.include guiska_pair.spice

.subckt guiska_core sb lp ln vdd vss
xspike sb tail vdd vss guiska_spike
xpair lp ln tail vss guiska_pair
.ends
