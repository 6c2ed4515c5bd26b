.subckt guiska vdd vss din trim0 trim1 outp outn
xschmitt din sb vdd vss guiska_schmitt
xcore sb lp ln vdd vss guiska_core
xtank lp ln outp outn trim0 trim1 vss guiska_tank
xcoil lp ln vdd guiska_coil
.ends
