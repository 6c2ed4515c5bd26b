.subckt guiska_pair lp ln tail vss

* cross-coupled pair, separate halves
* 200 um a side gives -8.5 to -14 mS at 4 to 8 mA of tail current against about 2.9 mS of tank loss
xmp lp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xmn ln gn tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* gate resistors, same width, unequal length
* gn follows the falling sources further when the tail steps on, so xmp takes most of the current and seeds the burst;
* kept near 26 and 153 ohm, because larger values attenuate the cross-coupled drive at 4 GHz
xrgp ln gp sky130_fd_pr__res_generic_po w=1 l=0.5
xrgn lp gn sky130_fd_pr__res_generic_po w=1 l=3

* quench, about 4.2 kohm differential
xrq lp ln sky130_fd_pr__res_generic_po w=0.4 l=30

.ends
