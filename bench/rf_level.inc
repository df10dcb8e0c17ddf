* Generator level for the row's gate amplitude, in a deck's control section: needs $target (peak
* at rfin, V), $uicflag (0 for a start from zero with uic) and $tstep.
* first guess from the network gain at 10 MHz
ac lin 1 10meg 10meg
let gain = mag(v(rfin))
let ampv = $target / gain
set ampv = "$&ampv"
alter vamp dc = $ampv
* The AC gain is found at the t = 0 operating point (unpowered with uic, the detector gate held off
* rfin while settle is high), so a first run to the first bit's middle measures the gate amplitude
* and the generator is scaled before the record. The carrier must be on from 110 to 120 us.
if $uicflag < 0.5
  tran $tstep 121u 0 $tstep uic
else
  tran $tstep 121u 0 $tstep
end
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
let ampv = $ampv * $target / ((vgmax - vgmin) / 2)
set ampv = "$&ampv"
alter vamp dc = $ampv
