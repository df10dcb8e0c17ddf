* Sulwick plot_loop: loop gain of the PGA in the chain, each range, written for the datasheet
.param ramp0=1
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out fb sulwick_chain
* the loop as in loop.sp, broken from out to fb, so T = -v(out)/v(fb)
vinj fb out dc 0 ac 1

vrange range_src 0 {vdd}
vsettle settle_src 0 0
venv env 0 0

.control
alter @vrfac[acmag] = 0
op
let vddv = v(vdd)
set vddv = "$&vddv"
set wr_singlescale
set wr_vecnames
* 34 dB range, then 14 dB
foreach tag 34 14
  if $tag = 34
    alter vrange dc = $vddv
  else
    alter vrange dc = 0
  end
  ac dec 40 1 100meg
  let tl = -v(out) / v(fb)
  let t_db = db(tl)
  let t_deg = cph(tl) * 180 / pi
  meas ac fc when t_db=0 cross=last
  meas ac ph find t_deg at=fc
  meas ac phlf find t_deg at=300
  let turns = floor(phlf / 360 + 0.5)
  let pm = 180 + ph - 360 * turns
  echo "pm{$tag}_deg = $&pm"
  echo "fc{$tag}_hz = $&fc"
  wrdata loop{$tag}.txt t_db t_deg
end
.endc
.end
