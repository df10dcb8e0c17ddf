# Long records on the model

Written by `python3 -m sulwick.sweep build/sweeps --out build/sweeps/records -j 3 --plots doc/plots --doc
doc/model-records.md --transistors build/ci_dd1f9df/sulwick` (the last step of `make sweeps`) on
2026-12-26, on commit baf060c. The file is generated: rerun `make sweeps` rather than edit it.

Records too long for transistors, run on the Verilog-A model (`model/sulwick.va`) with the DC path's
hold. `make sweeps` first runs the model_thd bench at each locked corner, which fits the model from block
runs at that corner on the netlists named in the table of fits (fits under `build/sweeps`). The sweep
then runs the fitted model (`sulwick/sweep.py`, deck `model/decode.sp`) with the detector at baseband:
its input is the carrier's peak amplitude at the gate. Every figure below is **model**, from this run
(`build/sweeps/records/sweep.csv`), except those in the transistor column of the comparison, which name
their runs.

Each record judges dout on the pattern 11110000 at 20 kb/s with the decoder of the transistor benches
(`sulwick/decode.py`), from 20 us after the traffic or the burst ends. Margins are of the ones below vth
/ the zeros above vth, in mV; every margin should reach 13.7 mV (doc/mismatch.md). vth is 20 mV below
vcm. In each record the deck's envelope is checked against the stimulus meant at every bit's centre.

## Fits

| corner | fitted on | model THD against transistors | model baseline under the tone (transistors) | isa / isb | ut | ileak | ileak / (nf cunit) | kclamp | fit run |
|---|---|---|---|---|---|---|---|---|---|
| tt | extracted core, others schematic | 0.26 dB | -96.5 mV (-101.9; 5.4 apart) | 3.18 / 3.21 pA | 25.9 mV | 19.8 fA | 0.15 mV/ms | 40 | `build/sweeps/fit.tt/spec/model_thd/tt`, 2026-12-26 08:30 UTC |
| ss_cold | extracted core, others schematic | 0.24 dB | -111.8 mV (-110.2; 1.6 apart) | 1.86 / 2.03 pA | 20.1 mV | 85.4 fA | 0.67 mV/ms | 40 | `build/sweeps/fit.ss_cold/spec/model_thd/ss_cold`, 2026-12-26 08:29 UTC |
| ss_hot | extracted core, others schematic | 1.50 dB | -86.2 mV (-99.6; 13.4 apart) | 1.39 / 1.59 pA | 30.9 mV | 263.1 fA | 2.06 mV/ms | 40 | `build/sweeps/fit.ss_hot/spec/model_thd/ss_hot`, 2026-12-26 08:37 UTC |
| ff_hot | extracted core, others schematic | 0.49 dB | -90.6 mV (-94.3; 3.6 apart) | 5.15 / 4.66 pA | 30.9 mV | 58.2 fA | 0.45 mV/ms | 40 | `build/sweeps/fit.ff_hot/spec/model_thd/ff_hot`, 2026-12-26 08:37 UTC |

isa, isb, the slope factor and ileak, a constant current into the summing node sn, are fitted to the DC
path's recoveries in the 14 dB range, where the hold is off; ut is kT/q at the corner; kclamp is set from
the clamp's and the sn-pm channel's sizes (sulwick/fit.py), not fitted. In the model's equations, while
the hold clamps pm to vcm in the 34 dB range the sn-pm channel carries almost nothing (sn and pm both at
vcm), so ileak charges group F alone and out falls at ileak / (nf cunit) for as long as dout stays high.
The fits' own figures are in the command.log of each fit's run folder under `build/sweeps`.

## Margins against traffic duty

100 ms of traffic at 20 kb/s from 50 us, ones in the first `ones` of every `period` bits counted from t =
0 (the phase of bench/traffic_long.inc), one bit of silence, then the pattern; the traffic and the
pattern at 20 mV in the 34 dB range and at 70 mV in the 14 dB range. Plot: doc/plots/duty_margins.png.

34 dB range, margins of ones / zeros in mV (errors when any):

| ones in traffic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 of 8 (12.5 %) | 54.4 / 15.9 | 57.6 / 17.2 | 255.4 / -191.8 (8 errors) | 42.8 / 18.0 |
| 1 of 4 (25 %) | 60.4 / 10.0 | 58.9 / 15.9 | 262.3 / -198.8 (8 errors) | 45.1 / 15.8 |
| 3 of 8 (37.5 %) | 56.4 / 13.9 | 58.8 / 16.1 | 256.6 / -193.0 (8 errors) | 43.6 / 17.2 |
| 1 of 2 (50 %) | 116.9 / -46.8 (8 errors) | 66.2 / 8.7 | 270.0 / -206.4 (8 errors) | 51.0 / 10.1 |
| 5 of 8 (62.5 %) | 61.1 / 9.4 | 62.6 / 12.4 | 256.5 / -192.9 (8 errors) | 45.5 / 15.4 |
| 3 of 4 (75 %) | 90.8 / -20.5 (8 errors) | 114.1 / -39.3 (8 errors) | 260.5 / -196.9 (8 errors) | 53.4 / 7.7 |
| 7 of 8 (87.5 %) | 78.9 / -8.5 (8 errors) | 119.4 / -44.7 (8 errors) | 255.0 / -191.4 (8 errors) | 65.6 / -4.3 (8 errors) |

The zeros' level at the traffic's end, 34 dB range: out - vcm over the central half of the traffic's last
bit, a zero at every duty, in mV:

| ones in traffic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 of 8 | -4.0 | -2.7 | -210.9 | -1.8 |
| 1 of 4 | -10.0 | -4.0 | -217.8 | -4.2 |
| 3 of 8 | -6.0 | -3.8 | -212.0 | -2.7 |
| 1 of 2 | -66.7 | -11.3 | -225.4 | -10.0 |
| 5 of 8 | -10.7 | -7.7 | -212.0 | -4.7 |
| 3 of 4 | -40.4 | -59.0 | -215.9 | -12.5 |
| 7 of 8 | -28.4 | -64.3 | -210.4 | -24.2 |

14 dB range, margins of ones / zeros in mV (errors when any):

| ones in traffic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 of 8 (12.5 %) | 59.7 / 26.3 | 66.5 / 24.1 | 59.2 / 18.7 | 48.7 / 27.4 |
| 1 of 4 (25 %) | 52.1 / 33.8 | 59.8 / 30.7 | 48.1 / 29.7 | 40.4 / 35.7 |
| 3 of 8 (37.5 %) | 43.7 / 42.1 | 50.9 / 39.6 | 45.0 / 32.8 | 33.0 / 42.9 |
| 1 of 2 (50 %) | 34.9 / 50.8 | 44.2 / 46.2 | 30.2 / 47.6 | 23.4 / 52.4 |
| 5 of 8 (62.5 %) | 24.8 / 60.8 | 27.6 / 62.7 | 30.7 / 47.0 | 14.0 / 61.6 |
| 3 of 4 (75 %) | 16.8 / 68.7 | 21.8 / 68.4 | 19.7 / 58.0 | 7.1 / 68.4 |
| 7 of 8 (87.5 %) | -0.1 / 85.4 (8 errors) | 1.4 / 88.7 (8 errors) | 11.9 / 65.8 | -5.7 / 81.0 (8 errors) |

The zeros' level at the traffic's end, 14 dB range: out - vcm over the central half of the traffic's last
bit, a zero at every duty, in mV:

| ones in traffic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 of 8 | 5.8 | 3.8 | -1.5 | 6.8 |
| 1 of 4 | 13.5 | 10.5 | 9.6 | 15.3 |
| 3 of 8 | 22.0 | 19.5 | 12.7 | 22.8 |
| 1 of 2 | 30.9 | 26.2 | 27.6 | 32.5 |
| 5 of 8 | 41.1 | 42.9 | 27.1 | 42.1 |
| 3 of 4 | 49.1 | 48.7 | 38.2 | 49.0 |
| 7 of 8 | 66.1 | 69.2 | 46.0 | 62.0 |

Records with errors: 1 of 2 at tt (34 dB), 3 of 4 at tt (34 dB), 7 of 8 at tt (34 dB), 7 of 8 at tt (14
dB), 3 of 4 at ss_cold (34 dB), 7 of 8 at ss_cold (34 dB), 7 of 8 at ss_cold (14 dB), 1 of 8 at ss_hot
(34 dB), 1 of 4 at ss_hot (34 dB), 3 of 8 at ss_hot (34 dB), 1 of 2 at ss_hot (34 dB), 5 of 8 at ss_hot
(34 dB), 3 of 4 at ss_hot (34 dB), 7 of 8 at ss_hot (34 dB), 7 of 8 at ff_hot (34 dB), 7 of 8 at ff_hot
(14 dB). Records without errors but with a margin under 13.7 mV: 1 of 4 at tt (34 dB), 5 of 8 at tt (34
dB), 1 of 2 at ss_cold (34 dB), 5 of 8 at ss_cold (34 dB), 7 of 8 at ss_hot (14 dB), 1 of 2 at ff_hot (34
dB), 3 of 4 at ff_hot (34 dB), 3 of 4 at ff_hot (14 dB).

## Recovery against burst length

A 100 mV burst from 50 us, then the pattern 2 ms after the burst ends, at 20 mV in the 34 dB range and at
70 mV in the 14 dB range. out - vcm is averaged over 10 us ending 0.5 and 1 ms after the burst, and from
1.98 to 1.99 ms, as bench/burst_long.inc measures it. Plot: doc/plots/burst_recovery.png.

34 dB range, margins of ones / zeros in mV (errors when any):

| burst | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 ms | 51.4 / 18.7 | 56.1 / 18.6 | 51.5 / 12.2 | 41.7 / 19.0 |
| 0.3 ms | 51.5 / 18.6 | 56.2 / 18.6 | 51.8 / 11.9 | 41.8 / 18.9 |
| 1 ms | 51.6 / 18.6 | 56.4 / 18.4 | 52.9 / 10.8 | 41.9 / 18.8 |
| 3 ms | 51.7 / 18.5 | 57.1 / 17.7 | 55.9 / 7.9 | 42.1 / 18.6 |
| 5 ms | 51.7 / 18.4 | 57.8 / 17.1 | 58.7 / 5.2 | 42.4 / 18.4 |
| 10 ms | 52.0 / 18.1 | 59.6 / 15.3 | 69.4 / -5.3 (8 errors) | 43.1 / 17.7 |
| 20 ms | 52.7 / 17.6 | 63.4 / 11.5 | 90.0 / -25.8 (8 errors) | 44.6 / 16.3 |

34 dB range, out - vcm 0.5 / 1 / 2 ms after the burst, in mV:

| burst | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 ms | -1.4 / -1.2 / -0.9 | -0.6 / -0.8 / -1.1 | -4.4 / -5.7 / -6.8 | -0.9 / -0.8 / -0.8 |
| 0.3 ms | -1.6 / -1.3 / -1.0 | -0.7 / -0.9 / -1.2 | -4.8 / -6.1 / -7.1 | -0.9 / -0.9 / -0.8 |
| 1 ms | -1.7 / -1.4 / -1.0 | -1.1 / -1.2 / -1.4 | -6.1 / -7.4 / -8.2 | -1.2 / -1.1 / -0.9 |
| 3 ms | -2.0 / -1.6 / -1.1 | -2.2 / -2.2 / -2.1 | -9.8 / -10.8 / -11.2 | -1.8 / -1.5 / -1.1 |
| 5 ms | -2.0 / -1.7 / -1.2 | -3.4 / -3.1 / -2.8 | -13.3 / -14.0 / -14.0 | -2.4 / -2.0 / -1.4 |
| 10 ms | -2.7 / -2.2 / -1.5 | -6.2 / -5.6 / -4.5 | -21.6 / -22.6 / -24.5 | -4.2 / -3.3 / -2.1 |
| 20 ms | -3.9 / -3.2 / -2.1 | -12.1 / -10.7 / -8.4 | -42.0 / -43.0 / -45.0 | -7.6 / -5.9 / -3.6 |

14 dB range, margins of ones / zeros in mV (errors when any):

| burst | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 ms | 65.2 / 20.8 | 70.2 / 20.4 | 58.0 / 19.9 | 55.1 / 21.1 |
| 0.3 ms | 64.6 / 21.4 | 69.9 / 20.7 | 57.7 / 20.2 | 54.4 / 21.9 |
| 1 ms | 62.7 / 23.3 | 68.7 / 21.9 | 56.8 / 21.0 | 51.7 / 24.5 |
| 3 ms | 57.1 / 28.8 | 65.2 / 25.3 | 54.4 / 23.4 | 44.0 / 32.0 |
| 5 ms | 51.6 / 34.2 | 61.7 / 28.8 | 52.1 / 25.8 | 36.4 / 39.5 |
| 10 ms | 37.7 / 48.0 | 53.0 / 37.4 | 46.1 / 31.7 | 17.5 / 58.2 |
| 20 ms | 9.3 / 76.0 | 35.2 / 55.1 | 34.3 / 43.4 | -18.9 / 93.9 (8 errors) |

14 dB range, out - vcm 0.5 / 1 / 2 ms after the burst, in mV:

| burst | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 ms | 0.3 / 0.3 / 0.3 | 0.1 / 0.1 / 0.0 | 0.1 / -0.1 / -0.3 | 0.5 / 0.4 / 0.3 |
| 0.3 ms | 1.0 / 0.9 / 0.9 | 0.5 / 0.5 / 0.4 | 0.4 / 0.2 / -0.0 | 1.4 / 1.3 / 1.1 |
| 1 ms | 3.1 / 3.0 / 2.8 | 1.8 / 1.7 / 1.6 | 1.3 / 1.1 / 0.8 | 4.4 / 4.2 / 3.8 |
| 3 ms | 9.2 / 8.9 / 8.4 | 5.5 / 5.4 / 5.0 | 3.8 / 3.6 / 3.2 | 13.0 / 12.5 / 11.5 |
| 5 ms | 15.2 / 14.8 / 13.9 | 9.2 / 9.0 / 8.5 | 6.2 / 6.0 / 5.6 | 21.6 / 20.8 / 19.2 |
| 10 ms | 30.4 / 29.5 / 27.9 | 18.5 / 18.1 / 17.3 | 12.4 / 12.1 / 11.6 | 42.7 / 41.2 / 38.3 |
| 20 ms | 60.4 / 59.1 / 56.6 | 37.2 / 36.5 / 35.2 | 24.6 / 24.3 / 23.5 | 81.6 / 79.4 / 75.0 |

Records with errors: 10 ms at ss_hot (34 dB), 20 ms at ss_hot (34 dB), 20 ms at ff_hot (14 dB). Records
without errors but with a margin under 13.7 mV: 20 ms at tt (14 dB), 20 ms at ss_cold (34 dB), 0.1 ms at
ss_hot (34 dB), 0.3 ms at ss_hot (34 dB), 1 ms at ss_hot (34 dB), 3 ms at ss_hot (34 dB), 5 ms at ss_hot
(34 dB).

## Model against transistors

Each model figure beside the transistor row of the same bench at the same corner, read from
spec/values.csv of the signoff run folders `build/ci_dd1f9df/sulwick`. The difference is model -
transistors. The provenance of each transistor row is read from its run's cell netlist. The transistor
benches drive the PGA with the detector's Thevenin equivalent, its conversion measured in the whole
chain; the model runs its fitted detector.

| corner | record | figure | model | transistors | difference | transistor row, run |
|---|---|---|---|---|---|---|
| tt | 1 of 4 traffic | errors | 0 bits | 0 bits | +0 bits | decode_34db_after_traffic25, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| tt | 1 of 4 traffic | margin_one_mv | 60.4 mV | 48.6 mV | +11.8 mV | after_traffic25_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| tt | 1 of 4 traffic | margin_zero_mv | 10.0 mV | 22.6 mV | -12.6 mV | after_traffic25_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| tt | 1 of 2 traffic | errors | 8 bits | 0 bits | +8 bits | decode_34db_after_traffic, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| tt | 1 of 2 traffic | margin_one_mv | 116.9 mV | 42.7 mV | +74.2 mV | after_traffic_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| tt | 1 of 2 traffic | margin_zero_mv | -46.8 mV | 28.0 mV | -74.8 mV | after_traffic_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| tt | 3 of 4 traffic | errors | 8 bits | 0 bits | +8 bits | decode_34db_after_traffic75, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| tt | 3 of 4 traffic | margin_one_mv | 90.8 mV | 40.9 mV | +49.9 mV | after_traffic75_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| tt | 3 of 4 traffic | margin_zero_mv | -20.5 mV | 29.7 mV | -50.2 mV | after_traffic75_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ss_cold | 1 of 4 traffic | errors | 0 bits | 0 bits | +0 bits | decode_34db_after_traffic25, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ss_cold | 1 of 4 traffic | margin_one_mv | 58.9 mV | 53.1 mV | +5.8 mV | after_traffic25_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ss_cold | 1 of 4 traffic | margin_zero_mv | 15.9 mV | 22.4 mV | -6.5 mV | after_traffic25_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ss_cold | 1 of 2 traffic | errors | 0 bits | 0 bits | +0 bits | decode_34db_after_traffic, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ss_cold | 1 of 2 traffic | margin_one_mv | 66.2 mV | 48.4 mV | +17.8 mV | after_traffic_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ss_cold | 1 of 2 traffic | margin_zero_mv | 8.7 mV | 26.8 mV | -18.1 mV | after_traffic_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ss_cold | 3 of 4 traffic | errors | 8 bits | 0 bits | +8 bits | decode_34db_after_traffic75, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ss_cold | 3 of 4 traffic | margin_one_mv | 114.1 mV | 47.0 mV | +67.2 mV | after_traffic75_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ss_cold | 3 of 4 traffic | margin_zero_mv | -39.3 mV | 28.1 mV | -67.5 mV | after_traffic75_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ss_hot | 1 of 4 traffic | errors | 8 bits | 0 bits | +8 bits | decode_34db_after_traffic25, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ss_hot | 1 of 4 traffic | margin_one_mv | 262.3 mV | 38.5 mV | +223.9 mV | after_traffic25_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ss_hot | 1 of 4 traffic | margin_zero_mv | -198.8 mV | 26.4 mV | -225.2 mV | after_traffic25_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ss_hot | 1 of 2 traffic | errors | 8 bits | 0 bits | +8 bits | decode_34db_after_traffic, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ss_hot | 1 of 2 traffic | margin_one_mv | 270.0 mV | 27.0 mV | +243.0 mV | after_traffic_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ss_hot | 1 of 2 traffic | margin_zero_mv | -206.4 mV | 37.6 mV | -244.0 mV | after_traffic_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ss_hot | 3 of 4 traffic | errors | 8 bits | 0 bits | +8 bits | decode_34db_after_traffic75, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ss_hot | 3 of 4 traffic | margin_one_mv | 260.5 mV | 23.7 mV | +236.8 mV | after_traffic75_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ss_hot | 3 of 4 traffic | margin_zero_mv | -196.9 mV | 40.7 mV | -237.6 mV | after_traffic75_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ff_hot | 1 of 4 traffic | errors | 0 bits | 0 bits | +0 bits | decode_34db_after_traffic25, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ff_hot | 1 of 4 traffic | margin_one_mv | 45.1 mV | 38.4 mV | +6.7 mV | after_traffic25_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ff_hot | 1 of 4 traffic | margin_zero_mv | 15.8 mV | 23.1 mV | -7.3 mV | after_traffic25_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic25) |
| ff_hot | 1 of 2 traffic | errors | 0 bits | 0 bits | +0 bits | decode_34db_after_traffic, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ff_hot | 1 of 2 traffic | margin_one_mv | 51.0 mV | 30.1 mV | +20.9 mV | after_traffic_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ff_hot | 1 of 2 traffic | margin_zero_mv | 10.1 mV | 30.6 mV | -20.6 mV | after_traffic_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic) |
| ff_hot | 3 of 4 traffic | errors | 0 bits | 0 bits | +0 bits | decode_34db_after_traffic75, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ff_hot | 3 of 4 traffic | margin_one_mv | 53.4 mV | 27.3 mV | +26.1 mV | after_traffic75_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| ff_hot | 3 of 4 traffic | margin_zero_mv | 7.7 mV | 33.0 mV | -25.3 mV | after_traffic75_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench traffic75) |
| tt | 5 ms burst | errors | 0 bits | 0 bits | +0 bits | overload5_recovery, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| tt | 5 ms burst | margin_one_mv | 51.7 mV | 50.7 mV | +1.0 mV | overload5_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| tt | 5 ms burst | margin_zero_mv | 18.4 mV | 20.6 mV | -2.1 mV | overload5_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ss_cold | 5 ms burst | errors | 0 bits | 0 bits | +0 bits | overload5_recovery, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ss_cold | 5 ms burst | margin_one_mv | 57.8 mV | 55.8 mV | +2.0 mV | overload5_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ss_cold | 5 ms burst | margin_zero_mv | 17.1 mV | 19.9 mV | -2.8 mV | overload5_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ss_hot | 5 ms burst | errors | 0 bits | 0 bits | +0 bits | overload5_recovery, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ss_hot | 5 ms burst | margin_one_mv | 58.7 mV | 41.2 mV | +17.5 mV | overload5_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ss_hot | 5 ms burst | margin_zero_mv | 5.2 mV | 23.7 mV | -18.5 mV | overload5_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ff_hot | 5 ms burst | errors | 0 bits | 0 bits | +0 bits | overload5_recovery, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ff_hot | 5 ms burst | margin_one_mv | 42.4 mV | 39.1 mV | +3.3 mV | overload5_ones_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |
| ff_hot | 5 ms burst | margin_zero_mv | 18.4 mV | 22.5 mV | -4.1 mV | overload5_zeros_margin, build/ci_dd1f9df/sulwick (extracted core; bench overload5) |

32 margins compared, 6 of them within 5 mV; the largest difference is -244.0 mV
(after_traffic_zeros_margin at ss_hot). The error counts differ in 6 of 16 records:
decode_34db_after_traffic at tt, decode_34db_after_traffic75 at tt, decode_34db_after_traffic75 at
ss_cold, decode_34db_after_traffic25 at ss_hot, decode_34db_after_traffic at ss_hot,
decode_34db_after_traffic75 at ss_hot.

## Amplitude sweep

10 to 150 mV peak at the gate in 5 mV steps, from rest, both ranges. Plot: doc/plots/amplitude_sweep.png.

| range | amplitudes with errors | every margin at least 13.7 mV from |
|---|---|---|
| 34 dB | tt: 10 mV; ss_cold: 10 mV; ss_hot: 10 mV; ff_hot: 10 mV | tt: 15 mV; ss_cold: 15 mV; ss_hot: 15 mV; ff_hot: 15 mV |
| 14 dB | tt: 10, 15, 20, 25, 30, 35 mV; ss_cold: 10, 15, 20, 25, 30, 35 mV; ss_hot: 10, 15, 20, 25, 30, 35 mV; ff_hot: 10, 15, 20, 25, 30, 35 mV | tt: 45 mV; ss_cold: 45 mV; ss_hot: 50 mV; ff_hot: 50 mV |

## Recovery against burst amplitude

A burst of 20 to 300 mV for 300 us from 50 us, then the time until out stays within 5 mV of vcm (recorded
over 10 ms), and the margins of ones / zeros in mV of the pattern at the range's low end 2 ms after the
burst. Plot: doc/plots/overload_recovery.png.

| range, burst | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 34 dB, 20 mV | 0.00 ms; 51.0 / 19.1 | 0.00 ms; 56.1 / 18.7 | never; 49.1 / 14.4 | 0.00 ms; 41.6 / 19.1 |
| 34 dB, 50 mV | 0.01 ms; 51.4 / 18.7 | 0.01 ms; 56.1 / 18.7 | never; 51.5 / 12.1 | 0.01 ms; 41.7 / 19.0 |
| 34 dB, 100 mV | 0.01 ms; 51.5 / 18.6 | 0.01 ms; 56.2 / 18.6 | never; 51.8 / 11.9 | 0.01 ms; 41.8 / 18.9 |
| 34 dB, 150 mV | 0.01 ms; 51.5 / 18.6 | 0.01 ms; 56.1 / 18.6 | never; 51.8 / 11.9 | 0.01 ms; 41.8 / 18.9 |
| 34 dB, 200 mV | 0.01 ms; 51.6 / 18.6 | 0.01 ms; 56.1 / 18.6 | never; 51.9 / 11.7 | 0.01 ms; 41.7 / 19.0 |
| 34 dB, 300 mV | 0.01 ms; 51.4 / 18.7 | 0.01 ms; 56.1 / 18.6 | never; 51.8 / 11.8 | 0.01 ms; 41.8 / 18.9 |
| 14 dB, 20 mV | 0.00 ms; 65.4 / 20.6 | 0.00 ms; 70.3 / 20.3 | 0.00 ms; 58.2 / 19.7 | 0.00 ms; 55.4 / 20.8 |
| 14 dB, 50 mV | 0.00 ms; 64.9 / 21.1 | 0.00 ms; 70.0 / 20.6 | 0.00 ms; 58.0 / 19.9 | 0.00 ms; 54.9 / 21.3 |
| 14 dB, 100 mV | 0.00 ms; 64.6 / 21.4 | 0.00 ms; 69.9 / 20.7 | 0.00 ms; 57.7 / 20.2 | 0.00 ms; 54.4 / 21.9 |
| 14 dB, 150 mV | 0.00 ms; 64.3 / 21.6 | 0.00 ms; 69.8 / 20.7 | 0.00 ms; 57.5 / 20.3 | 0.00 ms; 54.2 / 22.0 |
| 14 dB, 200 mV | 0.00 ms; 64.2 / 21.8 | 0.00 ms; 69.8 / 20.8 | 0.00 ms; 57.3 / 20.6 | 0.00 ms; 54.1 / 22.1 |
| 14 dB, 300 mV | 0.00 ms; 64.1 / 21.9 | 0.00 ms; 69.8 / 20.8 | 0.00 ms; 57.2 / 20.7 | 0.00 ms; 54.1 / 22.1 |
