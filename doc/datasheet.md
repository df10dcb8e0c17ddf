# Sulwick datasheet

Sulwick is the baseband of a wake-up receiver in SKY130. It takes an on-off-keyed 10 MHz carrier of
20 to 100 mV peak at its detector gate and gives a clean data bit on `dout`. A subthreshold nMOS
envelope detector with a matched replica feeds a switched 34/14 dB capacitive PGA. The PGA is built
on a two-stage Miller op-amp whose triode nulling resistor tracks the second stage. A hysteresis
comparator makes the bit, and cascoded mirrors share out a 2 uA reference. The supply is 1.62 to
1.98 V over -40 to 85 C, and the chain draws about 30 uA.

The PGA core (op-amp, capacitor bank, switches, DC path and its hold) is drawn in Magic and simulated
from its C-only extraction. The bias block, detector and comparator are schematics with junction areas
and wire-load estimates, so every chain figure below is the extracted core with three schematic
blocks around it.

## Pins

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; pulse settle again after any change of vdd (Use, Settle) |
| rfin | in | detector gate, biased inside through about 300 kOhm; AC-couple the matching network with at most 3 pF |
| vcm | in | 0.45 V from the host's ladder, up to 20 kOhm; it carries about 3 nA of replica current |
| vth | in | threshold, vcm - 20 mV in both ranges; up to 20 kOhm |
| ibias | in | 2 uA reference, sunk by the host to vss |
| range | in | 1 selects 34 dB, 0 selects 14 dB; CMOS levels |
| settle | in | 1 resets the PGA and holds the detector gate at its quiet bias; hold it at least 20 us after power-up, after each range change and after any change of vdd; CMOS levels |
| dout | out | 1 while the carrier is on; CMOS levels; inside, it also holds the PGA's DC path in the 34 dB range |

## Use

- **Range.** Use 34 dB for 20 to 100 mV peak at the gate. Out clips above about 40 mV, but the
  pattern still decodes up to 100 mV. Use 14 dB for 70 to 100 mV. Between 35 and 60 mV the 34 dB
  range keeps at least 20.6 mV from vth on transistors, while the 14 dB range falls to 2.4 mV at
  35 mV (`make spots`, extracted, doc/spots.md).
- **Settle.** Hold settle high for at least 20 us after power-up and after each range change. It
  shorts the feedback capacitors and stores the quiet baseline, and it may be pulsed while a carrier
  is on. Pulse settle again after any change of vdd. A supply step after settle can take out past
  vth, and in the 34 dB range dout then stays high, with no carrier, until the next settle. No
  tolerated step or slew is stated, because no run of the project measures one.
- **Threshold.** Set vth 20 mV below vcm. The margin rows of the CI run hold each level at least
  13.7 mV from vth. 13.7 mV covers half the hysteresis plus 3 sigma of the PGA's and comparator's
  offsets measured with an ideal bias current (`make mismatch`, doc/mismatch.md). The bias block's
  own mismatch widens the output offset at 85 C, and there 13.7 mV is less than 3 sigma.
- **DC path and its hold.** The summing node's DC path is a saturating pseudo-resistor. It blocks the
  detector's DC level and slow drift, and returns out towards vcm at no more than its saturated
  current (a few pA) over the feedback capacitance. In the 34 dB range it holds while dout = 1: the
  sn half's gate follows out, and the middle node is clamped to vcm (doc/hold-design-note.md). The
  carrier-off level then sets the baseline for any duty of the traffic, the ones neither move it nor
  droop, and an overload moves no charge. In the 14 dB range the path seeks the median of out, as
  the THD row's tone needs.
- **Spans.** Use 34 dB from 20 to 100 mV and 14 dB from 70 to 100 mV (CI rows at each range's ends
  from rest). In the 34 dB range the lower end also holds after 100 ms of 25, 50 and 75 % ones and
  2 ms after a 5 ms, 100 mV burst (CI rows at every corner; under mismatch see below).
- **Long carriers.** A carrier that stays on (dout = 1) in the 34 dB range leaves the path held; out
  then drifts at a rate set by the op-amp's offset, about 1.9 mV per 10 ms for each mV of out's
  offset at the start, at ss_hot under 75 % ones (design failure 49). Pulse settle if dout must be
  cleared without a carrier-off period.
- **Mismatch.** Under mismatch the held path's level follows the op-amp's offset: 30 samples of 75 %
  ones at ss_hot left 13 of 30 samples' ones under 13.7 mV from vth and 8 with errors
  (doc/mismatch.md; signoff/pending: traffic_mismatch_30). The 34 dB range after unbalanced traffic
  is not yet held under mismatch.
- **Simulating.** A record that resolves the carrier needs a step of 4 ns or less (at 4 ns every
  margin lies within 1.14 mV of its figure at 2 ns), and a reltol tight enough that one ten times
  tighter moves out by no more than 1 mV. reltol 1e-4 and abstol 1e-15 are enough in the project's
  carrier-resolved benches, which drive settle and range through 1 kOhm from ideal sources. With
  sky130_fd_sc_hd__buf_2 cells on those pins, reltol 1e-4 still lets out climb under the carrier where
  the circuit does not: +11.8 mV over 175 us at tt, against +0.6 mV at reltol 1e-5 and +0.2 mV at 1e-6
  (scratch runs of 2026-12-27, extracted core, doc/resolution.md); at tt 1e-5 passes the test. With
  ngspice's default reltol and abstol the project's benches climb too: after 2 ms of 75 % ones the
  ones sit 5.2 mV (tt) and -1.0 mV (ff_hot) from vth instead of 42.5 and 28.8 mV (`make tolerance`,
  doc/resolution.md).

## Results

From the clean-clone run of `.ci/run` of 2026-12-27 on commit 00e26fc, over the four locked corners
(tt 1.8 V 27 C; ss 1.62 V at -40 C and 85 C; ff 1.98 V 85 C) unless the row says typical. **extracted
core alone** means the drawn pga_core from its C-only extraction; **extracted core, others schematic**
means the chain with that core and the bias block, detector and comparator as schematics; **model**
means the Verilog-A model fitted at that corner. The run column names the configuration
(`signoff/NAME.toml`) and bench; `make results` writes the table from the run's report.json files.
signoff/pga_core.toml ended SIGNOFF PASS and signoff/sulwick.toml SIGNOFF OPEN, with the three rows
marked pending below in signoff/pending.

<!-- results table: written by python3 -m sulwick.results; rerun it rather than edit -->
| row | limit | figure | provenance | run | where | status |
|---|---|---|---|---|---|---|
| gain_34db | >= 33 <= 35 dB | 33.23 to 33.5 dB | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| gain_14db | >= 13 <= 15 dB | 13.96 to 13.97 dB | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| pm_34db | >= 55 deg | 93.91 to 95.46 deg | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| pm_14db | >= 55 deg | 102 to 110.7 deg | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| gain_34db | >= 33 <= 35 dB | 33.27 to 33.51 dB | extracted core, others schematic | sulwick: gain | worst ff_hot | met |
| gain_14db | >= 13 <= 15 dB | 13.96 to 13.97 dB | extracted core, others schematic | sulwick: gain | worst ff_hot | met |
| pm_34db | >= 55 deg | 99.46 to 100.6 deg | extracted core, others schematic | sulwick: loop | worst tt | met |
| pm_14db | >= 55 deg | 93.37 to 100.5 deg | extracted core, others schematic | sulwick: loop | worst ff_hot | met |
| thd_14db | <= -50 dBc | -75.65 to -68.81 dBc | extracted core, others schematic | sulwick: thd | worst ff_hot | met |
| noise_34db | <= 40 uVrms | 10.24 to 14.56 uVrms | extracted core, others schematic | sulwick: noise | worst ff_hot | met |
| decode_34db_20mv_typical | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34 | tt | met |
| decode_14db_100mv_typical | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode14 | tt | met |
| decode_34db_20mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34 | worst tt | met |
| decode_14db_100mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode14 | worst tt | met |
| decode_34db_20mv_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34 | 8 samples at tt, worst sample 1 | met |
| startup_decode | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: powerup | worst tt | met |
| supply_current | <= 100 uA | 30.03 uA | extracted core, others schematic | sulwick: supply | tt | met |
| model_thd_agreement | <= 3 dB | 0.2362 to 1.495 dB | model against extracted core, others schematic | sulwick: model_thd | worst ss_hot | met |
| vout_rest | <= 5 mV | 0.07994 to 0.2702 mV | extracted core, others schematic | sulwick: supply | worst ff_hot | met |
| tail_vsd | >= 0.15 V | 0.4594 to 1.205 V | extracted core, others schematic | sulwick: gain | worst ss_cold | met |
| rz_headroom | >= 0 V | 0.117 to 0.695 V | extracted core, others schematic | sulwick: loop | worst ss_cold | met |
| decode_34db_settle_carrier_on | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: settle_on | worst tt | met |
| decode_34db_no_settle | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: nosettle | worst tt | met |
| decode_34db_after_traffic | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic | worst tt | met |
| after_traffic_ones_margin | >= 13.7 mV | 26.96 to 48.41 mV | extracted core, others schematic | sulwick: traffic | worst ss_hot | met |
| after_traffic_zeros_margin | >= 13.7 mV | 26.78 to 37.6 mV | extracted core, others schematic | sulwick: traffic | worst ss_cold | met |
| decode_34db_after_traffic_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic | 8 samples at tt, worst sample 1 | met |
| after_traffic_ones_margin_mismatch | >= 13.7 mV | 33.55 to 58.56 mV | extracted core, others schematic | sulwick: traffic | 8 samples at tt, worst sample 4 | met |
| after_traffic_zeros_margin_mismatch | >= 13.7 mV | 12.64 to 36.64 mV | extracted core, others schematic | sulwick: traffic | 8 samples at tt, worst sample 2, 1 outside | missed, pending |
| traffic_duty | >= 0.45 <= 0.55 | 0.4885 to 0.5144 | extracted core, others schematic | sulwick: traffic | worst ss_cold | met |
| traffic75_duty | >= 0.7 <= 0.8 | 0.7419 to 0.7561 | extracted core, others schematic | sulwick: traffic75 | worst ss_hot | met |
| traffic25_duty | >= 0.2 <= 0.3 | 0.2559 to 0.2609 | extracted core, others schematic | sulwick: traffic25 | worst ss_cold | met |
| decode_34db_after_traffic75 | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic75 | worst tt | met |
| after_traffic75_ones_margin | >= 13.7 mV | 23.69 to 46.95 mV | extracted core, others schematic | sulwick: traffic75 | worst ss_hot | met |
| after_traffic75_zeros_margin | >= 13.7 mV | 28.12 to 40.74 mV | extracted core, others schematic | sulwick: traffic75 | worst ss_cold | met |
| decode_34db_after_traffic75_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic75 | 8 samples at tt, worst sample 1 | met |
| after_traffic75_ones_margin_mismatch | >= 13.7 mV | 27.14 to 60.06 mV | extracted core, others schematic | sulwick: traffic75 | 8 samples at tt, worst sample 4 | met |
| after_traffic75_zeros_margin_mismatch | >= 13.7 mV | 11.31 to 42.27 mV | extracted core, others schematic | sulwick: traffic75 | 8 samples at tt, worst sample 2, 1 outside | missed, pending |
| decode_34db_after_traffic25 | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic25 | worst tt | met |
| after_traffic25_ones_margin | >= 13.7 mV | 38.39 to 53.14 mV | extracted core, others schematic | sulwick: traffic25 | worst ff_hot | met |
| after_traffic25_zeros_margin | >= 13.7 mV | 22.39 to 26.42 mV | extracted core, others schematic | sulwick: traffic25 | worst ss_cold | met |
| rangeswitch_decode | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: rangeswitch | worst tt | met |
| rangeswitch_decode_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: rangeswitch | 8 samples at tt, worst sample 1 | met |
| decode_34db_100mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34_hi | worst tt | met |
| decode_14db_70mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode14_lo | worst tt | met |
| decode_14db_70mv_ones_margin | >= 13.7 mV | 50.17 to 61.59 mV | extracted core, others schematic | sulwick: decode14_lo | worst ff_hot | met |
| decode_14db_70mv_zeros_margin | >= 13.7 mV | 20.61 to 21.9 mV | extracted core, others schematic | sulwick: decode14_lo | worst ss_hot | met |
| decode_34db_20mv_zeros_margin | >= 13.7 mV | 22.75 to 28.53 mV | extracted core, others schematic | sulwick: decode34 | worst ss_cold | met |
| overload_recovery | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: overload | worst tt | met |
| overload5_recovery | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: overload5 | worst tt | met |
| overload5_ones_margin | >= 13.7 mV | 39.06 to 55.81 mV | extracted core, others schematic | sulwick: overload5 | worst ff_hot | met |
| overload5_zeros_margin | >= 13.7 mV | 19.89 to 23.74 mV | extracted core, others schematic | sulwick: overload5 | worst ss_cold | met |
| decode_34db_carrier75 | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: carrier75 | worst tt | met |
| carrier75_ones_margin | >= 13.7 mV | 28.75 to 49.37 mV | extracted core, others schematic | sulwick: carrier75 | worst ff_hot | met |
| carrier75_zeros_margin | >= 13.7 mV | 22.83 to 29.1 mV | extracted core, others schematic | sulwick: carrier75 | worst ss_cold | met |
| startup_ones_margin | >= 13.7 mV | 34.51 to 53.94 mV | extracted core, others schematic | sulwick: powerup | worst ff_hot | met |
| startup_zeros_margin | >= 13.7 mV | 15.41 to 24.04 mV | extracted core, others schematic | sulwick: powerup | worst ss_cold | met |
| model_thd_close | <= 1.5 dB | 0.2362 to 1.495 dB | model against extracted core, others schematic | sulwick: model_thd | worst ss_hot | met |
| model_baseline | <= 10 mV | 1.616 to 13.42 mV | model against extracted core, others schematic | sulwick: model_thd | worst ss_hot, 1 outside | missed, pending |
| settle_pm | >= 35 deg | 42.15 to 54.23 deg | extracted core, others schematic | sulwick: loop | worst ff_hot | met |
| settle_gm | >= 4 dB | 6.232 to 10.82 dB | extracted core, others schematic | sulwick: loop | worst ff_hot | met |
| thd_14db_typical | <= -60 dBc | -71.85 dBc | extracted core, others schematic | sulwick: thd | tt | met (stretch) |
| noise_34db_typical | <= 20 uVrms | 12.57 uVrms | extracted core, others schematic | sulwick: noise | tt | met (stretch) |
<!-- end of results table -->

Design runs outside CI, each recorded with its run; all but the model's, the traffic under mismatch,
the step and the tolerance runs on the circuit before the hold (commit 3983d33):

| figure | value | provenance | run |
|---|---|---|---|
| output offset, sigma | 1.56 to 2.17 mV | extracted | `make mismatch`, doc/mismatch.md |
| comparator trip centre, sigma | 1.49 to 1.51 mV | schematic | `make mismatch` |
| hysteresis, mean | 8.55 to 9.82 mV | schematic | `make mismatch` |
| ends after traffic, 100 to 300 ms | 0 errors, margins 19.4 mV or more | extracted | `make spans`, doc/spans.md |
| 35, 45, 60 mV in both ranges | 0 errors; 34 dB zeros 20.6 mV or more | extracted | `make spots`, doc/spots.md |
| amplitude sweep, 10 to 150 mV | 34 dB: 0 errors from 15 mV, margins met from 15 mV; 14 dB: errors up to 35 mV, margins met from 45 to 50 mV | model, held DC path | `make sweeps` of 2026-12-26, doc/model-records.md |
| 100 ms of traffic at 12.5 to 87.5 % ones, both ranges | the model disagrees with the transistor rows in the 34 dB range (8 errors at ss_hot at every duty, where the transistors make none; signoff/pending: model_long_records) | model, held DC path | `make sweeps` of 2026-12-26 |
| decode at 20 mV, 34 dB, at four crossing corners | 0 errors, eye 61.6 mV or more | extracted | `make crossings`, doc/crossings.md |
| decode34, powerup, overload and carrier75 at 4 ns and at 2 ns, every corner | errors unchanged; margins move 1.00 mV or less, but carrier75's ones at ff_hot by +1.14 mV | extracted | `make resolution` of 2026-12-27, doc/resolution.md |
| carrier75 with ngspice's default tolerances, tt and ff_hot | ones 5.2 and -1.0 mV from vth, against 42.5 and 28.8 mV at the project's tolerances, 0 errors | extracted | `make tolerance` of 2026-12-27, doc/resolution.md |
| 75 % ones for 100 ms, then 20 mV, 30 samples at ss_hot | ones mean 14.0 mV, sigma 30.6 mV, 13 of 30 under 13.7 mV, 8 with errors | extracted, held path | `signoff run bench/traffic_mismatch.toml -j 4` of 2026-12-26 (the configuration of `make traffic-mismatch`), doc/mismatch.md |

## Model

`model/sulwick.va` is a continuous-time Verilog-A model of the chain, compiled with OpenVAF
(`make model`). It has one module a block:

- **sulwick_envdet**: square-law conversion with compression, dv = kconv ms / (1 + ms / msat), through
  one envelope pole tau. ms is the carrier's mean square at the gate. With `baseband = 1` the input
  is the carrier's peak amplitude, which lets long records skip the carrier.
- **sulwick_pga**: the capacitor bank (groups A, B and F) around an integrating op-amp, one
  unity-gain frequency for each range, and a follower that clips softly at its rails. The summing
  node's DC path is drawn as built: two subthreshold channels in series, each saturating at its own
  current (isa into the summing node, isb out of it), with the slope factor fitted and U_T = kT/q; the
  middle node pm with its capacitance to vcm (cpv) and to out (cpf); the second channel's gate gb on
  its replica diode; and the 34 dB hold, which moves the first channel's gate with out and clamps pm
  to vcm (kclamp, from the sizes). Under a large swing the channels rectify, which sets the baseline.
  The transistors' HD2 is larger than the channels give (design failure 33), so group F's charge
  carries explicit second- and third-order terms that saturate beyond a width; their mechanism is not
  identified.
- **sulwick_comparator**: a latch state s obeys tau ds/dt = tanh((u + s h / 2) / vsharp) - s, with u
  the input below vth less the trip centre. The hysteresis is the continuous state s, with no event.

`sulwick/fit.py` fits every parameter at a corner from block runs at that corner:

| parameters | run | from |
|---|---|---|
| vgate, vrest, kconv, msat, tau | envdet_tran (loaded by the PGA) | rest level, the 20 and 100 mV bursts, the envelope's fall |
| na, nb_units, fu34, fu14, a0 | pga_ac | the two gains, the two loop crossovers, the loop gain at 100 Hz |
| vlo, vhi | pga_hd | out under a 1.5 V demand in the 34 dB range |
| isa, isb, slope, ileak | dcpath | out's recovery from +0.3 and -0.3 V in the 34 dB range, the hold kept off; U_T = kT/q at the corner |
| cpv, cpf, kgate, square, cube, width | pga_hd | THD and the steady baseline under 0.2 and 0.3 Vpp tones at 5 kHz, 14 dB range, each at the baseline where its period means stop moving, through the THD row's code and refusals |
| hyst, centre, tau, cin | comparator_dc | the trip points, the delays at 10 mV overdrive, the input capacitance |

Model constants, not fitted: the unit capacitor (64 fF), F = 2 units, the follower's output resistance
(1 kOhm) and knee (10 mV), the gate replica's current (3 nA), capacitance (3.5 pF) and slope factor
(1.3), the clamp's conductance ratio (40, from MEC 2.4/2 against MEA 0.6/20), the switch conductance,
and the latch's sharpness (0.2 mV). The THD run itself is never used by the fit. A fit that fails, or
misses a target by more than its bound (DC path: 0.05 rms; tones: 1.5 dB of THD and 10 mV of
baseline), fails the model_thd bench.

## Curves

The transistor curves are at tt, from `make plots` and `make demo` of 2026-12-26 on commit c87c872 (the
held DC path, vth at vcm - 20 mV, the gax reroute), but for the overload curve, from `make plots` of
2026-12-27 on commit 9fed299 with the overload bench at 4 ns; the model's from `make sweeps` of
2026-12-26. The
chain runs simulate the extracted pga_core with the other blocks as schematics. The layout picture is
of the core as drawn now.

![decode](plots/decode_tt.png)

*The whole chain decoding the pattern: 20 mV in the 34 dB range (left), 100 mV in the 14 dB range
(right). Extracted core; `make demo`.*

![loop gain](plots/loop_gain_tt.png)

*Loop gain in both ranges, loaded by the comparator and 1 pF: crossover 106 kHz and 99.5 deg of phase
margin in the 34 dB range, 1.58 MHz and 97.1 deg in the 14 dB range. Extracted core; bench plot_loop,
`make plots`.*

![THD spectrum](plots/thd_spectrum_tt.png)

*Harmonics at the THD row's condition, 0.4 Vpp at 5 kHz in the 14 dB range, at the steady baseline:
THD -71.9 dBc, HD2 -72.6 dBc, HD3 -88.1 dBc, the baseline 101.9 mV below vcm. Extracted core; bench thd, `make plots`.*

![noise density](plots/noise_density_tt.png)

*Input-referred noise density of the PGA in the 34 dB range: 205 nV/rtHz at 200 Hz, 61 nV/rtHz at
10 kHz; 12.6 uVrms from 200 Hz to 40 kHz. Extracted core; bench noise, `make plots`.*

![amplitude sweep](plots/amplitude_sweep.png)

*The worse decode margin against amplitude in both ranges at each corner. Model, fitted at each corner;
`make sweeps` (doc/model-records.md).*

![overload](plots/overload_tt.png)

*A 100 mV burst of 300 us in the 34 dB range, then the 20 mV pattern 2 ms later: out is 0.6 mV above
vcm at 2 ms and the pattern decodes, ones 47.5 mV and zeros 20.9 mV from vth. Extracted core; bench
overload with the carrier resolved at 4 ns, `make plots` of 2026-12-27.*

![recovery against overload](plots/overload_recovery.png)

*Time for out to return within 5 mV of vcm after a 300 us burst, against the burst's amplitude: at most
0.01 ms in the 34 dB range at tt, ss_cold and ff_hot; at ss_hot the model's out never returns within 5 mV,
from the drift that signoff/pending (model_long_records) describes. Model with the held DC path, fitted
at each corner; `make sweeps` of 2026-12-26.*

![layout](plots/pga_core_layout.png)

*pga_core as drawn by `layout/pga_core.tcl`, 208 x 114 um: the op-amp on the left, the common-centroid
capacitor bank inside its dummy ring on the right, the DC path's deep n-well along the top with the
hold's clamp at its left end, and the hold's logic and gates under the pMOS sources at the top left;
`make layout-png`.*

## Schematics

Drawn in xschem and exported by `make schematics-png` (`xschem/export_png.py`).

![bias](schematics/bias.png)
![envdet](schematics/envdet.png)
![opamp](schematics/opamp.png)
![pga_core](schematics/pga_core.png)
![comparator](schematics/comparator.png)

## Not met or not built

These stand in signoff/pending, which CI prints:

- **Traffic under mismatch (traffic_mismatch_30 and two rows).** The held path's level follows the
  op-amp's offset (design failure 49). 30 samples of 75 % ones at ss_hot: ones' margin mean 14.0 mV,
  sigma 30.6 mV, 13 of 30 under 13.7 mV, 8 with errors, two deaf (doc/mismatch.md). In CI's 8 samples
  at tt the zeros of sample 2 sit 12.6 mV (balanced) and 11.3 mV (75 % ones) from vth, 0 errors.
- **model_baseline.** The model's baseline under the THD row's tone lies 13.4 mV from the
  transistors' at ss_hot, against 10 mV, after three attempts (design failure 48).
- **model_long_records.** The model's records against traffic duty and burst length are built
  (doc/model-records.md) and disagree with the transistor rows in the 34 dB range: a constant leak
  into sn, fitted where the hold is off, drives out while the hold is on.
- **traffic14_margin.** In the 14 dB range the DC path still seeks the median of out, because a
  zero-level restore there would take the THD row's tone to the follower's rail. After 300 ms of 75 %
  ones at 70 mV the ones sit 6.3 to 17.1 mV from vth (worst ff_hot), under 13.7 mV at ff_hot, ss_hot
  and tt, 0 errors (bench traffic14_75, extracted core, `signoff sim` of 2026-12-26).
- **offset_budget.** The PGA's output offset has a sigma of 2.17 mV at ss_hot, against the plan's 2 mV
  (`make mismatch` of 2026-12-25, extracted core before the hold, ideal bias current). The margins are
  derived from those spreads instead; with the bias block's own mismatch, 13.7 mV is less than 3 sigma
  at 85 C.
- **hysteresis_budget.** The comparator's hysteresis reaches 12.03 mV at 3 sigma at ss_cold, against
  the plan's 12 mV (`make mismatch`, schematic).
- **model_harmonic_split.** The model meets its THD rows through the wrong split of harmonics: its
  HD2 lies under the transistors' and its HD3 over (model_thd prints both).
- **model_slope.** The DC path's fitted slope factor sits at its lower bound of 1 at every corner.
- **carrier75_step.** Halving carrier75's 4 ns step moves the ones' margin at ff_hot by +1.14 mV, past
  the 1 mV taken as resolved (`make resolution`, doc/resolution.md); the 4 ns row understates it.
- **ci_time.** CI took 77.4 minutes on 8 cores, against 40 aimed at. The carrier-resolved carrier75
  and overload records, about 16 and 13 minutes a corner, began last in the run.

Not built: a third gain range and the wake-up pattern correlator, which the specification leaves to
later work.
