* Sulwick noise: input-referred noise of the PGA, 34 dB range, from .noise at out with a noiseless
* ideal source at vdet, and an .ac run over the same grid for the gain. Post: python3 -m sulwick.noise
* integrates 200 Hz to 40 kHz. (ngspice's .noise: the default solver, not KLU.)
.include pga_alone.inc
vsettle settle_src 0 0
vrange range_src 0 {vdd}
vin vdet 0 dc 0.45 ac 1

.control
op
noise v(out) vin dec 50 100 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
ac dec 50 100 100k
let gain = mag(v(out))
wrdata noise_gain.txt gain
.endc
.end
