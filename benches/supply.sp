guiska supply impedance at the block, through the package
* run with signoff sim signoff/guiska.toml supply --corner CORNER
.include cells/guiska.spice
.include models/guiska_coil.spice

.include benches/package.spice

vdata src 0 0
rsource src din 50
vpol pol 0 0

* 1 A of test current across the rail, din held low
iprobe ct vsspin dc 0 ac 1

.control
set num_threads=1
save v(ct) v(vsspin)
ac dec 100 1meg 2g
let z = abs(v(ct) - v(vsspin))
meas ac z_low_ohm find z at=1meg
meas ac z_peak_ohm max z from=1meg to=1g
meas ac z_1ghz_ohm find z at=1g

* frequency of the largest impedance up to 1 GHz
let f_peak_mhz = 0
let k = 0
while k < length(z)
  if real(frequency[k]) <= 1e9
    if z[k] >= 0.9999*z_peak_ohm
      let f_peak_mhz = real(frequency[k])/1e6
    end
  end
  let k = k + 1
end
print f_peak_mhz
.endc
.end
