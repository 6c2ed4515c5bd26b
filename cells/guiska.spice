.subckt guiska vdd vss din trim0 trim1 outp outn
xschmitt din sb vdd vss guiska_schmitt
xcore sb lp ln vdd vss guiska_core
xtank lp ln outp outn trim0 trim1 vss guiska_tank
xcoil lp ln vdd guiska_coil

* wires between the blocks, until the macro is drawn
* sb, about 40 um of 0.5 um met2 from the trigger to the core
cw_sb sb vss 5f
* lp and ln, about 30 um a side of the 7 um met3 and met4 bus from the core to the tank
cw_lp lp vss 10f
cw_ln ln vss 10f
* outp and outn, about 50 um a side of 2 um met3 from the tank to the feed pins
cw_outp outp vss 7f
cw_outn outn vss 7f
.ends
