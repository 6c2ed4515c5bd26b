guiska lone burst
.include cells/guiska.spice
.include models/guiska_coil.spice
.include benches/feed.spice

vdata src 0 pulse(0 {vdata} 5n 100p 100p 4.9n 20n)
rsource src din 50

.control
set num_threads=1
save v(outp) v(outn) v(din) i(vsup) @m.xdut.xcore.xspike.xtail.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2p 15n 0 2p
let vout = v(outp) - v(outn)
let vin = v(din)
let isup = -i(vsup)
let itail = @m.xdut.xcore.xspike.xtail.msky130_fd_pr__nfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata burst.txt vout vin isup itail
.endc
.end
