# Sulwick datasheet

Sulwick is the baseband of a wake-up receiver in SKY130. It takes an on-off-keyed 10 MHz carrier of
20 to 100 mV peak at its detector gate and gives a clean data bit on `dout`. A subthreshold nMOS
envelope detector with a matched replica feeds a switched 34/14 dB capacitive PGA. The PGA is built
on a two-stage Miller op-amp whose triode nulling resistor tracks the second stage. A hysteresis
comparator makes the bit, and cascoded mirrors share out a 2 uA reference. The supply is 1.62 to
1.98 V over -40 to 85 C, and the chain draws about 30 uA.

The PGA core (op-amp, capacitor bank, switches and DC path) is drawn in Magic and simulated from its
C-only extraction. The bias block, detector and comparator are schematics with junction areas and
wire-load estimates.

## Pins

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfin | in | detector gate, biased inside through about 300 kOhm; AC-couple the matching network with at most 3 pF |
| vcm | in | 0.45 V from the host's ladder, up to 20 kOhm; it carries about 3 nA of replica current |
| vth | in | threshold, vcm - 14 mV in both ranges; up to 20 kOhm |
| ibias | in | 2 uA reference, sunk by the host to vss |
| range | in | 1 selects 34 dB, 0 selects 14 dB; CMOS levels |
| settle | in | 1 resets the PGA and holds the detector gate at its quiet bias; CMOS levels |
| dout | out | 1 while the carrier is on; CMOS levels |

## Use

- **Range.** Use 34 dB for 20 to 100 mV peak at the gate. Out clips above about 40 mV, but the
  pattern still decodes up to 100 mV. Use 14 dB for 70 to 100 mV. Between 35 and 60 mV the 34 dB
  range keeps at least 20.6 mV from vth on transistors, while the 14 dB range falls to 2.4 mV at
  35 mV (`make spots`, extracted, doc/spots.md).
- **Settle.** Hold settle high for at least 20 us after power-up and after each range change. It
  shorts the feedback capacitors and stores the quiet baseline, and it may be pulsed while a carrier
  is on.
- **Threshold.** Set vth 14 mV below vcm. Each level then clears vth by at least 13.7 mV, half the
  hysteresis plus 3 sigma of the untrimmed offsets at the worst corner (`make mismatch`,
  doc/mismatch.md; margin rows of the CI run), except in the first pattern after power-up.
- **DC block.** The summing node's DC path is a saturating pseudo-resistor. It blocks the
  detector's DC level and slow drift, and it returns out to vcm at no more than its saturated
  current over C_F. From the model's fits at the four corners (`make sweeps`, model): the high-pass
  corner lies at 42 to 125 Hz in the 34 dB range and 4.9 to 14.8 Hz in the 14 dB range; out returns
  at 12.5 to 42 V/s at most in the 34 dB range; and a drift of vdet is blocked up to 0.25 V/s
  (ss_hot) to 0.83 V/s (ff_hot) in the 34 dB range. A faster drift moves out.
- **Spans and recovery.** Both ranges decode their ends from rest and after balanced traffic long
  enough for steady state (doc/spans.md, extracted; doc/model-records.md, model, after 1 s). A 100 mV
  burst of 300 us leaves out 6.35 to 7.77 mV above vcm 2 ms later, and the 20 mV pattern then
  decodes (overload, CI run, extracted). On the model, out is back within 5 mV of vcm 1.5 to 3.6 ms
  after any burst of 50 mV or more in the 34 dB range, and within 1.5 us in the 14 dB range.
- **After power-up.** The first pattern after power-up decodes, but its zeros clear vth by only 5.9 to
  11.7 mV (powerup, CI run, extracted), because the DC path's replica gates take about a millisecond
  to charge.

## Results

From the CI run of 2026-12-25 on commit 8ca6ee7 (`make check` on a clean clone), worst over the four
locked corners (tt 1.8 V 27 C; ss 1.62 V at -40 C and 85 C; ff 1.98 V 85 C) unless the row says
typical. **extracted** means the drawn pga_core from its C-only extraction; in `sulwick` runs the bias
block, detector and comparator, which have no layout, are schematics. **model** means the Verilog-A
model fitted at that corner. The run column names the configuration (`signoff/NAME.toml`) and bench.
Both configurations ended SIGNOFF PASS.

| row | limit | figure | provenance | run | where | status |
|---|---|---|---|---|---|---|
| gain, 34 dB, 5 kHz, core alone | 34 +- 1 dB | 33.89 to 33.95 dB | extracted | pga_core: pga_ac | ss_hot worst | met |
| gain, 14 dB, 5 kHz, core alone | 14 +- 1 dB | 13.97 dB | extracted | pga_core: pga_ac | ff_hot worst | met |
| phase margin, 34 dB, core alone, 1.3 pF | >= 55 deg | 94.8 deg | extracted | pga_core: pga_ac | ff_hot | met |
| phase margin, 14 dB, core alone, 1.3 pF | >= 55 deg | 102.1 deg | extracted | pga_core: pga_ac | ff_hot | met |
| gain, 34 dB / 14 dB, in the chain | 34 +- 1 / 14 +- 1 dB | 33.91 / 13.96 dB | extracted | sulwick: gain | ss_hot / ff_hot | met |
| phase margin, 34 dB / 14 dB, comparator + 1 pF | >= 55 deg | 99.6 / 93.4 deg | extracted | sulwick: loop | tt / ff_hot | met |
| THD, 0.4 Vpp out, 5 kHz, 14 dB, at the steady baseline | <= -50 dBc | -68.8 dBc | extracted | sulwick: thd | ff_hot | met |
| THD stretch, typical | <= -60 dBc | -71.6 dBc | extracted | sulwick: thd | tt | met (stretch) |
| input noise 200 Hz to 40 kHz, 34 dB | <= 40 uVrms | 14.6 uVrms | extracted | sulwick: noise | ff_hot | met |
| noise stretch, typical | <= 20 uVrms | 12.6 uVrms | extracted | sulwick: noise | tt | met (stretch) |
| decode 20 mV, 34 dB, typical | 0 errors | 0 (eye 71.8 mV) | extracted | sulwick: decode34 | tt | met |
| decode 100 mV, 14 dB, typical | 0 errors | 0 (eye 155.2 mV) | extracted | sulwick: decode14 | tt | met |
| decode 20 mV, 34 dB | 0 errors | 0 (eye 61.5 mV) | extracted | sulwick: decode34 | every corner | met |
| decode 100 mV, 14 dB | 0 errors | 0 (eye 140.6 mV) | extracted | sulwick: decode14 | every corner | met |
| decode 20 mV, 8 mismatch samples | 0 errors | 0 in every sample | extracted | sulwick: decode34 | tt | met |
| start-up: 0 V ramp, settle, 20 mV pattern | 0 errors | 0 (eye 55.5 mV) | extracted | sulwick: powerup | every corner | met |
| supply current, typical | <= 100 uA | 30.0 uA | extracted | sulwick: supply | tt | met |
| model THD against transistor THD | <= 3 dB | 0.28 / 1.15 / 2.94 / 0.28 dB | model against extracted | sulwick: model_thd | tt / ss_cold / ss_hot / ff_hot | met |
| project: \|out - vcm\| at rest (R7) | <= 5 mV | 0.24 mV | extracted | sulwick: supply | ff_hot | met |
| project: op-amp tail V_SD (R6) | >= 0.15 V | 0.46 V | extracted | sulwick: gain | ss_cold | met |
| project: Rz gate headroom (R5) | >= 0 V | 0.117 V | extracted | sulwick: loop | ss_cold | met |
| project: settle with the carrier on | 0 errors | 0 | extracted | sulwick: settle_on | every corner | met |
| project: pattern from DC, no settle | 0 errors | 0 | extracted | sulwick: nosettle | every corner | met |
| project: 20 mV pattern after 100 ms of balanced data | 0 errors | 0 | extracted | sulwick: traffic | every corner | met |
| project: the same, ones / zeros from vth | >= 13.7 mV | 19.4 / 42.8 mV | extracted | sulwick: traffic | ff_hot | met |
| project: 14 -> 34 dB at idle, settle, 20 mV pattern (R3) | 0 errors | 0 | extracted | sulwick: rangeswitch | every corner | met |
| project: the same, 8 mismatch samples | 0 errors | 0 in every sample | extracted | sulwick: rangeswitch | tt | met |
| project: 34 dB range's upper end, 100 mV | 0 errors | 0 (zeros 19.2 mV from vth) | extracted | sulwick: decode34_hi | every corner | met |
| project: 14 dB range's lower end, 70 mV | 0 errors | 0 | extracted | sulwick: decode14_lo | every corner | met |
| project: the same, ones / zeros from vth | >= 13.7 mV | 56.0 / 14.7 mV | extracted | sulwick: decode14_lo | ff_hot / ss_hot | met |
| project: 20 mV pattern from rest, zeros from vth | >= 13.7 mV | 20.3 mV | extracted | sulwick: decode34 | ss_hot | met |
| project: 100 mV burst of 300 us, 20 mV pattern 2 ms later | 0 errors | 0 (out 6.35 to 7.77 mV above vcm at 2 ms) | extracted | sulwick: overload | every corner | met |
| project: settle-mode loop, phase / gain margin | >= 35 deg / 4 dB | 42.4 deg / 6.3 dB | extracted | sulwick: loop | ff_hot | met |

Design runs outside CI, each recorded with its run:

| figure | value | provenance | run |
|---|---|---|---|
| output offset, sigma | 1.56 to 2.17 mV | extracted | `make mismatch`, doc/mismatch.md |
| comparator trip centre, sigma | 1.49 to 1.51 mV | schematic | `make mismatch` |
| hysteresis, mean | 8.55 to 9.82 mV | schematic | `make mismatch` |
| ends after traffic, 100 to 300 ms | 0 errors, margins 19.4 mV or more | extracted | `make spans`, doc/spans.md |
| 35, 45, 60 mV in both ranges | 0 errors; 34 dB zeros 20.6 mV or more | extracted | `make spots`, doc/spots.md |
| amplitude sweep, 10 to 150 mV | 34 dB: 0 errors from 15 mV; 14 dB: from 35 mV | model | `make sweeps`, doc/model-records.md |
| pattern after 1 s of traffic, ends of both ranges | 0 errors, margins 18.8 mV or more | model | `make sweeps` |
| decode at 20 mV, 34 dB, at four crossing corners | 0 errors, eye 61.6 mV or more | extracted | `make crossings`, doc/crossings.md |

## Model

`model/sulwick.va` is a continuous-time Verilog-A model of the chain, compiled with OpenVAF
(`make model`). It has one module a block:

- **sulwick_envdet**: square-law conversion with compression, dv = kconv ms / (1 + ms / msat), through
  one envelope pole tau. ms is the carrier's mean square at the gate. With `baseband = 1` the input
  is the carrier's peak amplitude, which lets long records skip the carrier.
- **sulwick_pga**: the capacitor bank (groups A, B and F) around an integrating op-amp, one
  unity-gain frequency for each range, and a follower that clips softly at its rails. The summing
  node's DC path is drawn as built: two subthreshold channels in series, each saturating at its own
  current (isa into the summing node, isb out of it), the middle node pm with its capacitance to vcm
  (cpv) and to out (cpf), and the second channel's gate gb on its replica diode. Under a large swing
  the channels rectify. This sets the baseline and is the PGA's second- and third-order distortion.
- **sulwick_comparator**: a latch state s obeys tau ds/dt = tanh((u + s h / 2) / vsharp) - s, with u
  the input below vth less the trip centre. The hysteresis is the continuous state s, with no event.

`sulwick/fit.py` fits every parameter at a corner from block runs at that corner:

| parameters | run | from |
|---|---|---|
| vgate, vrest, kconv, msat, tau | envdet_tran (loaded by the PGA) | rest level, the 20 and 100 mV bursts, the envelope's fall |
| na, nb_units, fu34, fu14, a0 | pga_ac | the two gains, the two loop crossovers, the loop gain at 100 Hz |
| vlo, vhi | pga_hd | out under a 1.5 V demand in the 34 dB range |
| isa, isb, ut, ileak | dcpath | out's recovery from +0.3 and -0.3 V in the 34 dB range |
| cpv, cpf, kgate | pga_hd | HD2, HD3 and the baseline's drift under 0.2 and 0.6 Vpp tones at 5 kHz, 14 dB range |
| hyst, centre, tau, cin | comparator_dc | the trip points, the delays at 10 mV overdrive, the input capacitance |

Model constants, not fitted: the unit capacitor (64 fF), F = 2 units, the follower's output resistance
(1 kOhm) and knee (10 mV), the gate replica's current (3 nA), capacitance (3.5 pF) and slope factor
(1.3), the switch conductance, and the latch's sharpness (0.2 mV). The THD run itself is never used
by the fit.

## Curves

All at tt, from runs of 2026-12-25 (`make plots`, `make demo`, `make sweeps`). The chain runs simulate the extracted pga_core with the other blocks as schematics.

![decode](plots/decode_tt.png)

*The whole chain decoding the pattern: 20 mV in the 34 dB range (left), 100 mV in the 14 dB range
(right). Extracted core; `make demo`.*

![loop gain](plots/loop_gain_tt.png)

*Loop gain in both ranges, loaded by the comparator and 1 pF: crossover 101 kHz and 99.6 deg of phase
margin in the 34 dB range, 1.58 MHz and 97.1 deg in the 14 dB range. Extracted core; bench plot_loop,
`make plots`.*

![THD spectrum](plots/thd_spectrum_tt.png)

*Harmonics at the THD row's condition, 0.4 Vpp at 5 kHz in the 14 dB range, at the steady baseline:
THD -71.6 dBc, HD2 -73 dBc, HD3 -91 dBc. Extracted core; bench thd, `make plots`.*

![noise density](plots/noise_density_tt.png)

*Input-referred noise density of the PGA in the 34 dB range: 205 nV/rtHz at 200 Hz, 61 nV/rtHz at
10 kHz; 12.6 uVrms from 200 Hz to 40 kHz. Extracted core; bench noise, `make plots`.*

![amplitude sweep](plots/amplitude_sweep.png)

*The worse decode margin against amplitude in both ranges at each corner. Model, fitted at each corner;
`make sweeps` (doc/model-records.md).*

![overload](plots/overload_tt.png)

*A 100 mV burst of 300 us in the 34 dB range, then the 20 mV pattern 2 ms later: out is 6.7 mV above
vcm at 2 ms and the pattern decodes. Extracted core; bench overload, `make plots`.*

![recovery against overload](plots/overload_recovery.png)

*Time for out to return within 5 mV of vcm after a 300 us burst, against the burst's amplitude. Model,
fitted at each corner; `make sweeps`.*

![layout](plots/pga_core_layout.png)

*pga_core as drawn by `layout/pga_core.tcl`, 208 x 114 um: the op-amp on the left, the common-centroid
capacitor bank inside its dummy ring on the right, the DC path's deep n-well along the top;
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

- **startup_margin.** In the first pattern after power-up the zeros clear vth by only 5.9 to
  11.7 mV, under the 13.7 mV that every other record keeps (powerup, CI run). The row itself, 0
  errors, is met. Cause: the replica gates of the DC path carry 3.5 pF each and charge at 3 nA, which
  takes about a millisecond.
- **offset_budget.** The PGA's output offset has a sigma of 2.17 mV at ss_hot, against the plan's 2 mV
  (`make mismatch`, extracted). The margins are derived from the measured spreads instead.
- **hysteresis_budget.** The comparator's hysteresis reaches 12.03 mV at 3 sigma at ss_cold, against
  the plan's 12 mV (`make mismatch`, schematic).

The model has limits of its own, which no row holds (doc/model-records.md, design failure 33):

- Its steady baseline under the THD tone sits 50 to 105 mV above the transistors'. Its THD agrees
  within 3 dB, but its baseline does not.
- At 0.2 Vpp from the rest baseline its HD3 lies 10 to 15 dB under the transistors', and its baseline
  drifts at 18 to 41 % of their rate, the other way at ss_hot (pga_hd against the model's tone run at
  the fitted values of `make sweeps`).
- After 100 mV traffic in the 34 dB range, where out clips, its baseline moves the other way from the
  transistors'. Both decode.

Not built: a third gain range and the wake-up pattern correlator, which the specification leaves to
later work.
