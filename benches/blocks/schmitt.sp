schmitt trigger delay, thresholds, idle current and energy
* run with signoff sim signoff/guiska.toml schmitt --corner CORNER

* supplies
* the load gates get their own supply, so vsupply carries the trigger current and the charge it puts on sb
vsupply vdd 0 {vdd}
vload vddload 0 {vdd}

* edge, then din held low and later high for the idle currents
vsource source 0 pwl(0 0 1n 0 1.1n {vdata} 3n {vdata} 3.1n 0 60n 0 60.1n {vdata})
rsource source din 50
xdut din sb vdd 0 guiska_schmitt

* driver inverter with the recharge gate on s, dump and clamp gates on sb
xdrivern s sb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriverp s sb vddload vddload sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrecharge cs s vddload vddload sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xdump dump sb cs vddload sky130_fd_pr__pfet_01v8_lvt w=96 l=0.6 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
vcs cs 0 {vdd}
rdump dump 0 1k
xclamp dm sb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rdm vddload dm 20k

* slow triangle on a second trigger for the thresholds
vramp ramp 0 pwl(0 0 0.1u 0 1.1u {vdata} 2.1u 0)
rramp ramp dinramp 50
xramp dinramp sbramp vddramp 0 guiska_schmitt
vsupplyramp vddramp 0 {vdd}

.control
set num_threads=1
save v(vdd) v(din) v(sb) i(vsupply) v(dinramp) v(sbramp)

* edges, on a fine step because a coarse one misses part of the supply charge
tran 1p 6n 0 2p
meas tran supply find v(vdd) at=1n
let half = supply/2
set half = $&half
meas tran tpd_rise trig v(din) val=$half rise=1 targ v(sb) val=$half fall=1
meas tran tpd_fall trig v(din) val=$half fall=1 targ v(sb) val=$half rise=1
meas tran charge integ i(vsupply) from=0.5n to=6n
meas tran sb_peak max v(sb) from=0.5n to=6n
meas tran sb_dip min v(sb) from=0.5n to=6n
let tpd_rise_ps = tpd_rise*1e12
let tpd_fall_ps = tpd_fall*1e12
let energy_pj = -charge*supply*1e12
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "energy_pj = $&energy_pj"
echo "sb_peak = $&sb_peak"
echo "sb_dip = $&sb_dip"

* thresholds and idle currents
tran 1p 2.2u 0 2n
meas tran vth_up find v(dinramp) when v(sbramp)=$half fall=1
meas tran vth_down find v(dinramp) when v(sbramp)=$half rise=1
meas tran sb_high min v(sb) from=40n to=59n
meas tran sb_low max v(sb) from=1.9u to=2.2u
meas tran idle_low avg i(vsupply) from=40n to=59n
meas tran idle_high avg i(vsupply) from=1.9u to=2.2u
let idle_low_ua = -idle_low*1e6
let idle_high_ua = -idle_high*1e6
let hysteresis_mv = (vth_up - vth_down)*1e3
echo "vth_up = $&vth_up"
echo "vth_down = $&vth_down"
echo "hysteresis_mv = $&hysteresis_mv"
echo "sb_high = $&sb_high"
echo "sb_low = $&sb_low"
echo "idle_low_ua = $&idle_low_ua"
echo "idle_high_ua = $&idle_high_ua"
.endc

.end
