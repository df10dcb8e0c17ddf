# Crossing runs

Each block's shortest bench, and the 20 mV / 34 dB decode of the whole chain, run once outside CI at
the crossings that the specification's ranges allow beyond the four locked corners:
`make crossings` (configuration `bench/crossings.toml`, `signoff sim` one bench at one corner each),
2026-12-25. All figures schematic. Block benches feed their block from ideal bias currents; the decode
is the whole chain with the real bias block.

| corner | process | vdd | temp | res/cap |
|---|---|---|---|---|
| ff_lv_hot | ff | 1.62 V | 85 C | low |
| ff_lv_cold | ff | 1.62 V | -40 C | low |
| ss_rc_low | ss | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

| bench: figure | ff_lv_hot | ff_lv_cold | ss_rc_low | ff_rc_high | budget |
|---|---|---|---|---|---|
| bias_dc: isnk_det / isnk_amp (uA) | 1.000 / 2.002 | 0.999 / 2.001 | 1.000 / 2.001 | 1.001 / 2.004 | 1 / 2 |
| bias_dc: i_rep_diff (nA) | -0.57 | -0.47 | -0.53 | -0.45 | 50 |
| bias_dc: own current (uA) | 4.07 | 4.09 | 4.06 | 4.09 | <= 6 |
| envdet_tran: dVs at 20 mV / 100 mV (mV) | 1.65 / 34.5 | 2.00 / 39.7 | 1.56 / 32.8 | 1.67 / 34.9 | >= 1.3 / 30 to 40 |
| envdet_tran: envelope fall (us) | 0.68 | 0.57 | 0.67 | 0.73 | < 1 |
| pga_ac: gain34 / gain14 (dB) | 33.83 / 13.96 | 33.87 / 13.97 | 33.86 / 13.97 | 33.82 / 13.96 | 34 +- 1 / 14 +- 1 |
| pga_ac: pm34 / pm14 (deg) | 94.3 / 108.3 | 95.2 / 109.6 | 94.3 / 109.0 | 94.8 / 113.3 | >= 55 |
| pga_ac: f_hp (Hz) | 13.8 | 2.9 | 13.8 | 10.2 | <= 30 |
| comparator_dc: hysteresis (mV) | 8.2 | 9.0 | 9.8 | 8.6 | 6 to 12 |
| comparator_dc: delay fall / rise (us) | 1.30 / 1.26 | 1.07 / 1.05 | 1.34 / 1.32 | 1.27 / 1.26 | <= 2 |
| comparator_dc: pair V_SD (V) | 0.20 | 0.37 | 0.30 | 0.25 | > 0 |
| decode34: errors (eye, mV) | 0 (62.2) | 0 (74.8) | 0 (61.5) | 0 (67.6) | 0 |
| decode34: ones / zeros from vth (mV) | 28.3 / 33.9 | 31.4 / 43.4 | 24.3 / 37.2 | 34.7 / 32.9 | > 0 |

No block stopped working or missed its budget at a crossing, so no crossing became a row. The
comparator's pair V_SD is smallest (0.20 V) fast and hot at low supply, and the decode's ones margin
smallest (24.3 mV) with slow transistors and low passives.
