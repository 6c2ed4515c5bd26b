guiska tank, small-signal resonance and trim
* run with signoff sim signoff/guiska.toml tank_ac --corner CORNER

.include models/guiska_coil.spice

vdd vdd 0 {vdd}
vss vss 0 0
vtrim0 trim0 vss 0
vtrim1 trim1 vss 0
vpol pol vss 0

* tank with coil, the running pair as 0.46 pF a side to vss (the carrier of the train bench at tt)
xtank lp ln outp outn trim0 trim1 pol vdd vss guiska_tank
xcoil lp ln vdd guiska_coil
cpairp lp vss 0.46p
cpairn ln vss 0.46p
ilp vss lp dc 0 ac 1m
iln vss ln dc 0 ac 1m 180

* feed
rfeed outp outn 100
cfeedp outp vss 0.3p
cfeedn outn vss 0.3p

* tank alone, 1 V differential, for its own admittance
xprobe probep proben probeoutp probeoutn trim0 trim1 pol vdd vss guiska_tank
vprobep probep vdd dc 0 ac 0.5
vproben proben vdd dc 0 ac 0.5 180
rprobefeed probeoutp probeoutn 100
cprobefeedp probeoutp vss 0.3p
cprobefeedn probeoutn vss 0.3p

.control
set num_threads=1
set codes = ( trim00 trim10 trim11 )
set levels0 = ( 0 1 1 )
set levels1 = ( 0 0 1 )
let vsupply = @vdd[dc]
let n = 1

foreach code $codes
  let level0 = $levels0[$&n] * vsupply
  let level1 = $levels1[$&n] * vsupply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  ac lin 7001 2.5e9 6e9

  * resonance of the loaded tank
  let zdiff = vm(lp,ln) / 1m
  let slope = deriv(zdiff)
  meas ac f0 when slope=0 fall=1
  meas ac zpeak max zdiff
  let zedge = zpeak / sqrt(2)
  meas ac flow when zdiff=$&zedge rise=1
  meas ac fhigh when zdiff=$&zedge fall=1
  let ratio = vm(outp,outn) / vm(lp,ln)
  meas ac tap find ratio at=$&f0

  * equivalent tank per side at f0 (vprobep carries the p side current)
  let current = -i(vprobep)
  let cside = 2 * imag(current) / (2 * pi * frequency)
  let rside = 0.5 / real(current)
  meas ac ceq find cside at=$&f0
  meas ac req find rside at=$&f0

  * the same at a fixed 3.95 GHz, for the step and loss of one unit
  meas ac cfixed find cside at=3.95e9
  meas ac gfixed find rside at=3.95e9
  let gside = 1 / gfixed

  let f0_ghz = f0 / 1e9
  let q_loaded = f0 / (fhigh - flow)
  let ceq_side_ff = real(ceq) * 1e15
  let rp_diff_ohm = 2 * real(req)
  let zpeak_ohm = real(zpeak)
  echo "f0_ghz_$code = $&f0_ghz"
  echo "q_loaded_$code = $&q_loaded"
  echo "tap_ratio_$code = $&tap"
  echo "zpeak_ohm_$code = $&zpeak_ohm"
  echo "ceq_side_ff_$code = $&ceq_side_ff"
  echo "rp_tank_diff_ohm_$code = $&rp_diff_ohm"

  set f0_$code = $&f0
  set cfixed_$code = $&cfixed
  set gfixed_$code = $&gside
  let n = n + 1
end

* step and q of one trim unit, from codes 00 and 10
* the q is the added susceptance over the added conductance, both taken at 3.95 GHz
let step_up = 100 * ($f0_trim00 - $f0_trim10) / $f0_trim10
let step_down = 100 * ($f0_trim10 - $f0_trim11) / $f0_trim10
let unit_ff = 1e15 * ($cfixed_trim10 - $cfixed_trim00)
let step_q = 2 * pi * 3.95e9 * ($cfixed_trim10 - $cfixed_trim00) / ($gfixed_trim10 - $gfixed_trim00)
echo "trim_step_up_pct = $&step_up"
echo "trim_step_down_pct = $&step_down"
echo "trim_unit_ff = $&unit_ff"
echo "trim_step_q = $&step_q"
.endc
.end
