.subckt guiska_coil lp ln ct

* halves in series through the tap, so a differential current adds their flux
* k = 0.6 gives 2.0 nH differential from two 0.625 nH halves and leaves 0.125 nH common mode at the tap
lhp lp midp 0.625n
rhp midp ct 2.5
rhn ct midn 2.5
lhn midn ln 0.625n
kcoil lhp lhn 0.6
.ends
