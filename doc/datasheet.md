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
  35 mV (doc/spots.md).
- **Settle.** Hold settle high for at least 20 us after power-up and after each range change. It
  shorts the feedback capacitors and stores the quiet baseline, and it may be pulsed while a carrier
  is on.
- **Threshold.** Set vth 14 mV below vcm. Each level then clears vth by at least 13.7 mV, half the
  hysteresis plus 3 sigma of the untrimmed offsets at the worst corner (doc/mismatch.md).
- **DC block.** The summing node's DC path is a saturating pseudo-resistor. It blocks the
  detector's DC level and slow drift, and it passes DC offsets of out back to vcm at a rate of at
  most I_sat / C_F.
- **Spans and recovery.** Both ranges decode their ends from rest and after balanced traffic long
  enough for steady state (doc/spans.md). A 100 mV burst of 300 us leaves out within 8 mV of vcm
  2 ms later, and the 20 mV pattern then decodes.
- **After power-up.** The first pattern after power-up decodes, but its zeros clear vth by only 6 to
  12 mV, because the DC path's replica gates take about a millisecond to charge.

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

All at tt. The chain runs simulate the extracted pga_core with the other blocks as schematics.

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
