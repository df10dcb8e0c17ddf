# Test cases

Hand-written records for the measurement tests (`tests/test_records.py`), each one flaw:
`garbled.txt` (a corrupt number), `short_row.txt` (a row with a field missing), `no_header.txt` (no
wr_vecnames header), `time_backwards.txt` (the scale does not rise), `nan.txt` (a non-finite value).
Records that the tests make themselves are written under `run/` at test time and are not committed.
