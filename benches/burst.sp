guiska lone burst
.include cells/guiska.spice
.include models/guiska_coil.spice
.include benches/feed.spice

vdata src 0 pulse(0 {vdata} 5n 100p 100p 4.9n 20n)
rsource src din 50
vpol pol 0 0

.control
set num_threads=1
save v(outp) v(outn) v(din) i(vsup) v(xdut.ct) v(xdut.xcoil.midp) v(xdut.xcoil.midn)
tran 2p 15n 0 2p
let vout = v(outp) - v(outn)
let vin = v(din)
let isup = -i(vsup)
* tail current from the coil's centre tap, across its two 2.5 ohm halves (rhp, rhn), where the carrier
* current cancels; the coil stays a model outside the drawn core, so these nets hold once the core is extracted
let itail = (v(xdut.ct) - v(xdut.xcoil.midp))/2.5 + (v(xdut.ct) - v(xdut.xcoil.midn))/2.5
set wr_singlescale
set wr_vecnames
wrdata burst.txt vout vin isup itail
.endc
.end
