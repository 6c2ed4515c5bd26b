.include inverter.spice
.include stage.spice

.subckt top vdd vss din out
xinv din mid vdd vss inverter
xload mid out
+ vss stage
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
