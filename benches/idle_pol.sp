guiska idle current with pol high
.include cells/guiska.spice
.include models/guiska_coil.spice
.include benches/feed.spice

vdata src 0 pwl(0 0 1u 0 1.0001u {vdata})
rsource src din 50
vpol pol 0 {vdata}

.control
set num_threads=1
* the macro is extracted, and its inner nets are flat (xcore/xspike/dm is xcore_xspike_dm)
save v(outp) v(outn) v(din) i(vsup) v(xdut.xmacro.xcore_xspike_dm)
* only mean currents over 0.5 us are judged, so a coarse step is enough
tran 1n 3.5u 0 1n
let vout = v(outp) - v(outn)
let vin = v(din)
let isup = -i(vsup)
let dm = v(xdut.xmacro.xcore_xspike_dm)
set wr_singlescale
set wr_vecnames
wrdata idle.txt vout vin isup dm
.endc
.end
