# Long records on the model

The records below are of the model and the circuit before the DC path's hold (commit 3983d33). The
model has since gained the hold and a new fit, and `make sweeps` was not rerun (signoff/pending:
model_long_records).

Records too long for transistors run on the Verilog-A model (`model/sulwick.va`). `make sweeps` first
runs the model_thd bench at each locked corner. That bench fits the model from block runs on the
extracted pga_core and the schematic bias, detector and comparator at that corner. The sweep then
runs the fitted model (`sulwick/sweep.py`, deck `model/decode.sp`) with the detector at baseband:
its input is the carrier's peak amplitude at the gate. Every figure here is **model**, from the run
of 2026-12-25 at commit 148239e (`build/sweeps/records/sweep.csv`). The transistor figures beside
them are named with their runs.

Each record settles the chain, then sends the pattern 11110000 at 20 kb/s and judges dout with the
decoder of the transistor benches. A margin is the worse level of the ones or the zeros, measured from
vth. Every margin should reach 13.7 mV (doc/mismatch.md).

## Fits

| corner | model THD against transistors | model baseline under the tone | isa / isb | ut |
|---|---|---|---|---|
| tt | 0.28 dB | -26.5 mV (transistors -83.9) | 3.29 / 3.34 pA | 23.1 mV |
| ss_cold | 1.15 dB | -14.6 mV (-92.3) | 2.00 / 2.11 pA | 19.1 mV |
| ss_hot | 2.94 dB | +22.2 mV (-82.9) | 1.60 / 1.92 pA | 26.1 mV |
| ff_hot | 0.28 dB | -26.9 mV (-76.6) | 5.32 / 5.45 pA | 26.7 mV |

The model's THD agrees within 3 dB at every corner, but its steady baseline under the 0.4 Vpp tone
sits 50 to 105 mV above the transistors' (design failure 33). The transistors' baselines are those of
the thd bench in the CI run of 2026-12-25 on commit 8ca6ee7; the fits of `make sweeps` give the same
agreement figures as that run. Records that rest on the pump of the
DC path under large swings (traffic at 100 mV, overload) are therefore less trustworthy than the
amplitude sweep.

## Amplitude sweep

10 to 150 mV peak at the gate in 5 mV steps, from rest, both ranges, four corners: 232 records.
The curve is doc/plots/amplitude_sweep.png.

| range | errors | margin at least 13.7 mV |
|---|---|---|
| 34 dB | at 10 mV (tt, ss_hot, ff_hot); none from 15 mV | from 15 to 150 mV at every corner |
| 14 dB | from 10 to 30 mV at every corner; none from 35 mV | from 40 mV (tt, ss_cold) or 45 mV (ss_hot, ff_hot) to 150 mV |

Beside the transistor spot runs (doc/spots.md, `make spots`; margins of ones / zeros in mV at tt):

| range, amplitude | transistors | model |
|---|---|---|
| 34 dB, 35 mV | 193.8 / 27.0 | 201.7 / 21.5 |
| 34 dB, 45 mV | 334.7 / 28.0 | 340.0 / 24.2 |
| 34 dB, 60 mV | 435.2 / 29.0 | 429.0 / 26.6 |
| 14 dB, 35 mV | 5.0 / 14.9 | 8.6 / 14.3 |
| 14 dB, 45 mV | 18.5 / 15.1 | 22.8 / 14.4 |
| 14 dB, 60 mV | 44.4 / 15.3 | 49.9 / 14.6 |

Both give 0 errors at every spot. The model's zeros lie up to 5.5 mV nearer vth in the 34 dB range,
and its ones up to 5.5 mV further in the 14 dB range. We did not trace these differences further. No
decode differs between the two.

## The pattern after traffic

1 s of balanced 1010 data, then the pattern, at each range's ends. On transistors `make spans` reaches
100 ms (34 dB) and 300 ms (14 dB), which is not steady state at the cold corner. Margins of ones / zeros
in mV:

| range, amplitude | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 34 dB, 20 mV | 25.2 / 46.7 | 27.2 / 49.8 | 19.5 / 46.4 | 18.8 / 42.7 |
| 34 dB, 100 mV | 428.9 / 346.7 | 428.8 / 402.1 | 381.4 / 528.7 | 429.0 / 336.0 |
| 14 dB, 70 mV | 33.7 / 51.8 | 34.7 / 55.5 | 24.5 / 53.2 | 27.6 / 48.2 |
| 14 dB, 100 mV | 79.1 / 82.6 | 78.4 / 91.4 | 52.9 / 94.3 | 68.9 / 75.9 |

Every record decodes with 0 errors and every margin is 18.8 mV or more. At 20 mV in the 34 dB range
the model agrees with the transistors after 100 ms within 0.2 to 5.1 mV (doc/spans.md: ones 19.4 to
32.3 mV, zeros 42.9 to 45.8 mV). At 100 mV in the 34 dB range the two disagree: the transistors end
with the baseline 188 to 195 mV below vcm and the zeros 128 to 135 mV above vth, while the model ends
with the zeros 336 to 529 mV above vth: out clips there, and the model's baseline moves the other way.
Both decode.

## Recovery after overload

A burst of 20 to 300 mV for 300 us, then the time until out stays within 5 mV of vcm (recorded over
10 ms), and the pattern at the range's low end 2 ms after the burst. The curve is
doc/plots/overload_recovery.png.

| burst | 34 dB: tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 20 mV | 0.69 ms | 0.06 ms | 0.004 ms | 0.88 ms |
| 50 mV | 1.93 ms | 1.42 ms | 2.99 ms | 1.71 ms |
| 100 mV | 2.01 ms | 1.47 ms | 3.46 ms | 1.84 ms |
| 300 mV | 2.05 ms | 1.50 ms | 3.55 ms | 1.88 ms |

- The recovery time stops growing above about 50 mV: out clips, and the DC path saturates at its
  current whatever the burst.
- In the 14 dB range out stays within 5 mV of vcm within 1.5 us of every burst's end, at every corner.
- The pattern 2 ms after the burst decodes with 0 errors in every record, with dout judged from 20 us
  after the burst's end, as the overload bench judges it (sweep stage rerun on the same fits after
  that change, same figures). Its margins are 17.8 mV or
  more in the 34 dB range and 14.2 mV or more in the 14 dB range.
- On transistors (overload bench, CI) out is 6.3 to 7.8 mV above vcm 2 ms after a 100 mV burst, so it
  crosses 5 mV a little after 2 ms, in line with the model at tt, ss_cold and ff_hot. At ss_hot the
  model recovers later (3.5 ms).
