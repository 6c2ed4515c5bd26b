guiska lone bursts with pol low and with pol high
.include cells/guiska.spice
.include models/guiska_coil.spice
.include benches/feed.spice

* the first burst only brings the block from its operating point to the state of a running stream; the
* second (pol low) and third (pol high) are compared, each from its own din edge
vdata src 0 pwl(0 0 2n 0 2.1n {vdata} 4n {vdata} 4.1n 0 10n 0 10.1n {vdata} 12n {vdata} 12.1n 0
+ 18n 0 18.1n {vdata} 20n {vdata} 20.1n 0)
rsource src din 50

* pol starts high, falls 1.2 ns before the second burst (its setup on the slower edge) and rises 2 ns after
* the second burst's din edge (its hold); the timing sweeps move these edges and let pol fall at polend in
* the third burst's ringing
.param polstart={vdata} polfall=8.8n poledge=12n polend=30n
vpolarity psrc 0 pwl(0 {polstart} {polfall} {polstart} {polfall + 100p} 0 {poledge} 0 {poledge + 100p} {vdata}
+ {polend} {vdata} {polend + 100p} 0)
rpol psrc pol 50

.control
set num_threads=1
save v(outp) v(outn) v(din) v(pol)
tran 4p 22n 0 4p
let vout = v(outp) - v(outn)
let vin = v(din)
let vpol = v(pol)
set wr_singlescale
set wr_vecnames
wrdata inversion.txt vout vin vpol
.endc
.end
