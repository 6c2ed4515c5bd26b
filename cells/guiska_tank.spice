.subckt guiska_tank lp ln outp outn trim0 trim1 pol vdd vss

* tank capacitors, anti-parallel
* about 0.14 pF each, set with the whole macro extracted, where the core, the tank and the macro wiring add about 150 fF a side
xctankp lp ln sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15
xctankn ln lp sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15

* trim unit 0
* 0.12 pF a side when on and 24 fF when off, so each unit steps the tank by about 93 fF a side (3%)
xctrim0p lp trim0p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xctrim0n ln trim0n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* switch gate one lvt threshold below the pin, about 1.6 V at 1.98 V, so the channel can swing below vss
* inside the 1.98 V rating; the leaker sets the follower's few nA and holds the gate low when the pin is
xgate0 trim0 trim0 gate0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak0 gate0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 60 um for the lower gate drive, so the unit q stays above 20 at ss_hot
xswitch0 trim0p gate0 trim0n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* about 60 kohm each, enough to hold the off nodes at vss while loading the tank by under 2%
xpull0p trim0p vss vss sky130_fd_pr__res_high_po w=0.35 l=60
xpull0n trim0n vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* trim unit 1
xctrim1p lp trim1p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xctrim1n ln trim1n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xgate1 trim1 trim1 gate1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak1 gate1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch1 trim1p gate1 trim1n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xpull1p trim1p vss vss sky130_fd_pr__res_high_po w=0.35 l=60
xpull1n trim1n vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* tap to the feed
* 0.2 pF feeds about 0.21 of the tank voltage and costs about 2.2 kohm differential
xctapp lp tapp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xctapn ln tapn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* tap bias
* about 8.4 kohm from each tap node to vss, so that the tap caps cannot hold the tap nodes and the feed above
* vss after the supply rises; it costs the burst about 0.5%
xbleedp tapp vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xbleedn tapn vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5

* polarity crossover
* the straight pair conducts with pol low and the crossed pair with pol high, so each tap node and each feed
* pin sees one on and one off switch in either state and the tank is loaded the same way
* lvt and 40 um, so that a gate on the rail, which sags to about 0.85 V at the slow corners when pol changes
* at every bit of a 250 Mb/s stream, still leaves the on-resistance small against the tap capacitor
xstraightp tapp gatel outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
xstraightn tapn gatel outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
xcrossp tapp gateh outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
xcrossn tapn gateh outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8

* pol buffer
* hvt pull-up in the first stage, to hold the current drawn with pol at mid-supply to about 2 uA at ff_hot, and
* 0.55 um wide, because the kit's model of a 0.42 by 0.5 um one fails its parameter check at ss; a short
* pull-down, because a long one's channel charge kicks pola past the rails when it turns off
xpolan pola pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpolap pola pol vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
* hvt pull-ups, because a 0.15 um pfet_01v8 leaks about 50 nA/um at ff_hot when off
xpolbn polt pola vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpolbp polt pola vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
xpolcn polb polt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpolcp polb polt vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15

* gate rail
* one lvt threshold below vdd at the leaker's few nA, as the trim followers, so that an on switch's channel
* can swing below vss inside the rating; 20 um, because the follower's source rides about 1.4 V over its body
* and it must refill the rail between pol changes at 250 Mb/s
xrail vdd vdd rail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
xrailleak rail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* about 3.4 pF, so that charging two switch gates (about 0.3 pC) drops the rail by under 0.1 V
xreservoir vss rail vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2

* switch drivers
* lvt pull-ups, because their sources sit on the rail; 16 um, so that the pair's gates (about 0.15 pF) follow
* a pol edge 1 ns before din at every corner. The pull-downs are two 3 um devices (m=2), because the kit's
* model of a 6 um, two-finger nfet_01v8 conducts about half as much as its two fingers apart
xdrivelp gatel polt rail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
xdriveln gatel polt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
xdrivehp gateh polb rail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
xdrivehn gateh polb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2

.ends
