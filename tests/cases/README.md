# Test cases

Each file here holds one flaw that a measurement test must refuse.

| file | flaw | test |
| --- | --- | --- |
| `garbled.txt` | a corrupt number | `test_records.py` |
| `short_row.txt` | a row with a field missing | `test_records.py` |
| `no_header.txt` | no wr_vecnames header | `test_records.py` |
| `time_backwards.txt` | a scale that does not rise | `test_records.py` |
| `nan.txt` | a value that is not finite | `test_records.py` |
| `noise_three_points.txt` | an output noise spectrum of three points over three decades | `test_noise.py` |
| `thd_no_settle.par` | a THD parameter file without `settle_periods` | `test_thd.py` |
| `hd_rest_baseline.txt` | a 0.2 Vpp tone whose period means fall 0.61 mV over the four recorded periods, as the fit's targets at the rest baseline did | `test_fit.py` |

The tests write their own records under `run/`, which is not committed.
