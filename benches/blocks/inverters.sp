kit standard-cell inverters at the supply rating
* run with signoff sim signoff/guiska.toml inverters --corner ff_hot

vsupply vdd 0 {vdd}

* a 100 ps edge each way from 50 ohm
vsource source 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
rsource source a 50

* inv_1, inv_4 and inv_16, the last loaded by four more inv_16
xinv1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1
xinv4 b 0 0 vdd vdd c sky130_fd_sc_hd__inv_4
xinv16 c 0 0 vdd vdd d sky130_fd_sc_hd__inv_16
xload1 d 0 0 vdd vdd e1 sky130_fd_sc_hd__inv_16
xload2 d 0 0 vdd vdd e2 sky130_fd_sc_hd__inv_16
xload3 d 0 0 vdd vdd e3 sky130_fd_sc_hd__inv_16
xload4 d 0 0 vdd vdd e4 sky130_fd_sc_hd__inv_16

.control
set num_threads=1
save v(vdd) v(a) v(b) v(c) v(d)
tran 1p 6n 0 1p

* an output past a rail puts its distance from the other rail across the off device
let peak_v = vecmax(v(b))
let dip_v = vecmin(v(b))
foreach node c d
  if vecmax(v($node)) > peak_v
    let peak_v = vecmax(v($node))
  end
  if vecmin(v($node)) < dip_v
    let dip_v = vecmin(v($node))
  end
end
let dip_mv = 1000*dip_v
let vmax = peak_v
if v(vdd)[0] - dip_v > vmax
  let vmax = v(vdd)[0] - dip_v
end
print peak_v dip_mv vmax
.endc
.end
