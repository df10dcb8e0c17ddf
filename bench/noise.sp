* Sulwick noise: input-referred noise of the PGA, 34 dB range
.include pga_alone.inc
vsettle settle_src 0 0
vrange range_src 0 {vdd}
* noiseless source at vdet
vin vdet 0 dc 0.45 ac 1

.control
op
* ngspice's .noise: the default solver, not KLU
noise v(out) vin dec 50 100 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
* gain on the same grid
ac dec 50 100 100k
let gain = mag(v(out))
wrdata noise_gain.txt gain
.endc
.end
