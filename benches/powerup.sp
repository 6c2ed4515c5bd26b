guiska first burst after power-up into a feed with no DC path
.include cells/guiska.spice
.include models/guiska_coil.spice

* the feed as specified, with 10 Mohm a side standing in for no DC path
rfeed outp outn 100
cfeedp outp 0 0.3p
cfeedn outn 0 0.3p
rleakp outp 0 10meg
rleakn outn 0 10meg

* the first run holds the supply and starts from the operating point, for the lone burst; the second ramps the
* supply from 0 V with no initial condition and sends the first din edge a wait after the ramp
.param powered=1 ramp=2u wait=200n lonestep=2p rampstep=1n
* signoff checks that a swept parameter appears as {wait} itself, which the expression below does not show
.param delay={wait}
.param edge={powered ? 5n : ramp + delay}
.csparam stop={edge + 10n}
.csparam lone_step={lonestep}
.csparam ramp_step={rampstep}

vsup vdd 0 pwl(0 {powered * vdd} {ramp} {vdd})
vtrim0 trim0 0 pwl(0 {powered * vdd} {ramp} {vdd})
vtrim1 trim1 0 0
vpol pol 0 0
xdut vdd 0 din pol trim0 trim1 outp outn guiska

vdata src 0 pwl(0 0 {edge} 0 {edge + 100p} {vdata} {edge + 2n} {vdata} {edge + 2.1n} 0)
rsource src din 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(din)
tran 2p $&stop 0 $&lone_step
let vout = v(outp) - v(outn)
let vin = v(din)
wrdata lone.txt vout vin

* the ramp takes coarse steps, and a tight truncation tolerance holds the burst's step to about 6 ps
alterparam powered=0
reset
option trtol=0.2
save v(outp) v(outn) v(din) v(xdut.xmacro.xtank_rail) v(xdut.xmacro.xtank_tapp) v(xdut.xmacro.xtank_tapn)
tran 2p $&stop 0 $&ramp_step uic
let vout = v(outp) - v(outn)
let vin = v(din)
let rail = v(xdut.xmacro.xtank_rail)
let tap = (v(xdut.xmacro.xtank_tapp) + v(xdut.xmacro.xtank_tapn)) / 2
let feed = (v(outp) + v(outn)) / 2
wrdata powerup.txt vout vin rail tap feed
.endc
.end
