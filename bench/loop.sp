* Sulwick loop: loop gain of the PGA in the chain, each range and with settle held
.param ramp0=1
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out fb sulwick_chain
* Loop broken by a series source from the follower's low-impedance out to the high-impedance fb,
* so T = -v(out)/v(fb). The RF port's AC probe is turned off below: vinj must be the only AC source.
vinj fb out dc 0 ac 1

vrange range_src 0 {vdd}
vsettle settle_src 0 0
venv env 0 0

.control
alter @vrfac[acmag] = 0
op
* Rz gate headroom below vdd - 0.25 V
let rz_gate_headroom_v = v(vdd) - 0.25 - v(xdut.xpga.xamp_vgz)
let vddv = v(vdd)
set vddv = "$&vddv"
echo "rz_gate_headroom_v = $&rz_gate_headroom_v"
* 34 dB range, then 14 dB
foreach tag 34 14
  if $tag = 34
    alter vrange dc = $vddv
  else
    alter vrange dc = 0
  end
  ac dec 40 1 100meg
  let tl = -v(out) / v(fb)
  let tdb = db(tl)
  let tph = cph(tl) * 180 / pi
  meas ac tlf find tdb at=300
  meas ac phlf find tph at=300
  * T is positive at 300 Hz (above f_hp, below the dominant pole): count the phase from there
  let turns = floor(phlf / 360 + 0.5)
  let tphr = tph - 360 * turns
  * crossover: the first fall through 0 dB above 300 Hz, and it must lie below the first
  * -180 deg point, past which the break is no longer clean; T's peak above that point
  meas ac f180 when tphr=-180 cross=1
  meas ac fc when tdb=0 fall=1 from=300
  meas ac ph find tphr at=fc
  meas ac thf max tdb from=$&f180 to=100meg
  let pm = 180 + ph
  let fc_below = f180 - fc
  echo "pm{$tag}_deg = $&pm"
  echo "fc{$tag}_hz = $&fc"
  echo "f180_{$tag}_hz = $&f180"
  echo "fc_below_f180_{$tag}_hz = $&fc_below"
  echo "t_hf_peak{$tag}_db = $&thf"
  echo "t_lf{$tag}_db = $&tlf"
  set tlf_last = "$&tlf"
end
* T at 300 Hz in the 14 dB range, where a break inside the loop would show
echo "t_lf_db = $tlf_last"
* settle held, a unity-gain loop
alter vrange dc = $vddv
alter vsettle dc = $vddv
op
ac dec 40 1k 100meg
let tl = -v(out) / v(fb)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac fcs when tdb=0 cross=1
meas ac phs find tph at=fcs
meas ac ph30k find tph at=30k
meas ac f180 when tph=-180 cross=1
meas ac t180 find tdb at=f180
* T is an integrator at 30 kHz in this loop: count the phase from there
let turns = floor((ph30k + 90) / 360 + 0.5)
let pm_settle_deg = 180 + phs - 360 * turns
let gm_settle_db = -t180
echo "pm_settle_deg = $&pm_settle_deg"
echo "gm_settle_db = $&gm_settle_db"
echo "fc_settle_hz = $&fcs"
.endc
.end
