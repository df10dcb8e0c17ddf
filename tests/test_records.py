import pytest

from sulwick import records
from conftest import CASES

WANTED = ["v(dout)", "v(out)", "v(vth)"]


@pytest.mark.parametrize("name, words", [
    ("garbled.txt", "not a number"),
    ("short_row.txt", "fields where the header has"),
    ("no_header.txt", "not a header"),
    ("time_backwards.txt", "does not rise"),
    ("nan.txt", "not finite"),
])
def test_flawed_records_are_refused(name, words):
    with pytest.raises(records.RecordError, match=words):
        records.read(CASES / name, WANTED)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.read(tmp_path / "absent.txt", WANTED)


def test_missing_column_is_refused(run_folder):
    from conftest import write_record
    write_record(run_folder / "r.txt", ["time", "v(out)"], [[0, 1, 2], [0.4, 0.4, 0.4]])
    with pytest.raises(records.RecordError, match=r"no column v\(dout\)"):
        records.read(run_folder / "r.txt", ["v(dout)"])


def test_good_record_reads_by_name(run_folder):
    from conftest import write_record
    write_record(run_folder / "r.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1, 2, 3], [7, 8, 9]])
    rec = records.read(run_folder / "r.txt", ["v(b)", "v(a)"])
    assert rec["v(b)"] == [7, 8, 9] and rec["v(a)"] == [1, 2, 3] and rec["scale"] == [0, 1, 2]


def test_params_need_numbers(run_folder):
    (run_folder / "p.par").write_text("f0=5000 periods=ten")
    with pytest.raises(records.RecordError, match="no number"):
        records.read_params(run_folder / "p.par")


def test_params_need_key_value_words(run_folder):
    (run_folder / "p.par").write_text("f0=5000 periods")
    with pytest.raises(records.RecordError, match="'periods' is not key=value"):
        records.read_params(run_folder / "p.par")


def test_missing_parameter_is_named(run_folder):
    params = records.read_params_text("F0=5000 periods=4", run_folder / "p.par")
    assert params == {"f0": 5000.0, "periods": 4.0}
    assert records.need(params, "p.par", "periods", "f0") == [4.0, 5000.0]
    with pytest.raises(records.RecordError, match="parameter settle_periods missing"):
        records.need(params, "p.par", "f0", "settle_periods")
