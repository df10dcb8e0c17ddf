# Range spans

The runs below are of the chain before the DC path's hold and before vth moved to vcm - 20 mV
(commit 3983d33, threshold vcm - 14 mV). They were not rerun on the held path; the CI rows now hold
the 34 dB range's lower end after 25, 50 and 75 % traffic (README).

We state one span for each range:

- 34 dB: 20 to 100 mV peak at the detector gate. Out clips above about 40 mV.
- 14 dB: 70 to 100 mV peak.

The two spans overlap from 70 to 100 mV. Every level must clear vth by 13.7 mV, which is half the
hysteresis plus 3 sigma of the PGA's and comparator's offsets measured with an ideal bias current at
the worst corner (doc/mismatch.md, which says what that leaves out).

## From rest

The rows of `signoff/sulwick.toml` hold each end on the whole chain at every corner. Each run settles
the chain, then sends the pattern 11110000 at 20 kb/s:

- decode34: 20 mV in the 34 dB range;
- decode34_hi: 100 mV in the 34 dB range;
- decode14_lo: 70 mV in the 14 dB range;
- decode14: 100 mV in the 14 dB range.

Their figures are in the README's results table.

## After traffic

`make spans` (configuration `bench/spans.toml`, outside CI) runs each end after balanced 1010 data,
run of 2026-12-25, extracted pga_core. The 34 dB runs use 100 ms of data and the 14 dB runs use
300 ms. 300 ms is about 8 high-pass time constants of the 14 dB range at the slowest corner.

In each run the whole chain first measures the detector's conversion at that amplitude and corner
(`conv`). The PGA, comparator and bias block then receive the data through the detector's Thevenin
equivalent (`bench/traffic.sh`).

- **baseline** is out's mean over the last 100 us of data, less vcm.
- **drift** is the change of that mean over the last 5 ms.
- **ones** and **zeros** are the pattern's worst levels, as margins from vth.

| range, amplitude | corner | conv (mV) | baseline (mV) | drift (mV) | errors | ones (mV) | zeros (mV) |
|---|---|---|---|---|---|---|---|
| 34 dB, 20 mV | tt | 1.51 | -5.7 | -0.07 | 0 | 27.0 | 45.8 |
| | ss_cold | 1.59 | -8.2 | 0.03 | 0 | 32.3 | 45.3 |
| | ss_hot | 1.36 | -3.8 | 0.11 | 0 | 22.6 | 43.9 |
| | ff_hot | 1.32 | -3.5 | -0.03 | 0 | 19.4 | 42.9 |
| 34 dB, 100 mV | tt | 32.5 | -192.9 | -1.66 | 0 | 436.0 | 128.0 |
| | ss_cold | 34.0 | -194.5 | -1.44 | 0 | 436.0 | 127.5 |
| | ss_hot | 29.5 | -190.6 | 0.05 | 0 | 436.0 | 134.9 |
| | ff_hot | 29.2 | -187.5 | -2.43 | 0 | 436.0 | 128.6 |
| 14 dB, 70 mV | tt | 17.3 | -8.3 | -0.04 | 0 | 37.1 | 49.1 |
| | ss_cold | 17.9 | -11.5 | -0.02 | 0 | 41.9 | 47.2 |
| | ss_hot | 15.6 | -5.7 | -0.12 | 0 | 30.3 | 47.4 |
| | ff_hot | 15.5 | -5.0 | -0.12 | 0 | 29.2 | 47.8 |
| 14 dB, 100 mV | tt | 32.7 | -34.4 | -0.08 | 0 | 101.4 | 61.4 |
| | ss_cold | 33.7 | -40.6 | -0.32 | 0 | 110.3 | 57.7 |
| | ss_hot | 29.6 | -26.2 | -0.11 | 0 | 85.8 | 62.0 |
| | ff_hot | 29.6 | -24.3 | -0.09 | 0 | 83.5 | 63.8 |

At 100 mV in the 34 dB range out clips on the ones, so the element runs saturated in both
directions. Its baseline still moves by up to 2.4 mV in the last 5 ms at 100 ms. The margins there are
over 100 mV, so the remaining drift does not approach vth.

Balanced traffic moves the baseline below vcm. This moves the ones away from vth
(doc/in-use-design-note.md).
