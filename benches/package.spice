* supply through the package, trim at mid code, device under test with its coil, and antenna feed
* one bond wire in each of vdd and vss, 1 nH and 0.1 ohm, from a supply held ideal on the board
.param lbond=1n rbond=0.1
vsup board 0 {vdd}
lwirevdd board vddbond {lbond}
rwirevdd vddbond vddpin {rbond}
lwirevss 0 vssbond {lbond}
rwirevss vssbond vsspin {rbond}
xdut vddpin vsspin din pol vddpin vsspin outp outn lp ln ct guiska_macro
xcoil lp ln ct guiska_coil

rfeed outp outn 100
cfeedp outp 0 0.3p
cfeedn outn 0 0.3p
