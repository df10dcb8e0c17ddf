# Test cases

Hand-written inputs for the measurement tests, each one flaw.

Records refused by `tests/test_records.py`: `garbled.txt` (a corrupt number), `short_row.txt` (a row
with a field missing), `no_header.txt` (no wr_vecnames header), `time_backwards.txt` (the scale does
not rise), `nan.txt` (a non-finite value).

`noise_three_points.txt`: an output noise spectrum of three points over three decades, refused by
`tests/test_noise.py` for too few points a decade.

`thd_no_settle.par`: a THD parameter file without `settle_periods`, refused by `tests/test_thd.py`.

Records that the tests make themselves are written under `run/` at test time and are not committed.
