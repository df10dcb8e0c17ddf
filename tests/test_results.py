import json

import pytest

from sulwick import results


def item(text, name="gain_34db", status="pass"):
    return {"name": name, "status": status, "text": text}


def test_a_row_over_corners():
    assert results.figure_text(item("33.2309 dB (at least 33, at most 35) at ff_hot; 4 values from 33.231 to 33.497")) \
        == (">= 33 <= 35 dB", "33.23 to 33.5 dB", "worst ff_hot")


def test_a_row_at_one_corner():
    assert results.figure_text(item("30.03 uA (at most 100) at tt")) == ("<= 100 uA", "30.03 uA", "tt")


def test_a_row_without_unit():
    assert results.figure_text(item("0.48894 (at least 0.45, at most 0.55) at ss_hot; 4 values from 0.4578 to 0.5019")) \
        == (">= 0.45 <= 0.55", "0.4578 to 0.5019", "worst ss_hot")


def test_equal_values_give_one_figure():
    assert results.figure_text(item("0 bits (at most 0) at tt; 4 values from 0 to 0"))[1] == "0 bits"


def test_text_not_read_fails():
    with pytest.raises(results.ReportError, match="text not read"):
        results.figure_text(item("1 of 4 runs gave no value"))


def test_limit_not_read_fails():
    with pytest.raises(results.ReportError, match="limit not read"):
        results.limit_text("about 3")


def test_unknown_status_fails():
    with pytest.raises(results.ReportError, match="not known"):
        results.status_text(item("x", status="odd"), False)


def test_stretch_rows_say_so():
    assert results.status_text(item("x"), True) == "met (stretch)"
    assert results.status_text(item("x", status="fail"), True) == "missed"


def test_table_and_markers(tmp_path):
    config = tmp_path / "blk.toml"
    config.write_text('[[spec]]\nname = "gain_34db"\nfigure = "pga_ac.gain34_db"\nmin = 33\n')
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"items": [
        item("33.2 dB (at least 33) at tt; 4 values from 33.2 to 33.6"), {"name": "corners", "status": "pass",
                                                                          "text": "tt"}]}}}))
    text = results.table([(str(config), str(report))])
    assert text.splitlines()[2] == "| gain_34db | >= 33 dB | 33.2 to 33.6 dB | extracted core, others schematic | " \
                                   "blk: pga_ac | worst tt | met |"
    doc = tmp_path / "doc.md"
    doc.write_text(f"a\n{results.BEGIN}\nold\n{results.END}\nb\n")
    results.write_between(doc, text)
    assert doc.read_text() == f"a\n{results.BEGIN}\n{text}\n{results.END}\nb\n"
    doc.write_text("no markers\n")
    with pytest.raises(results.ReportError, match="needs one"):
        results.write_between(doc, text)


def test_a_report_without_spec_fails(tmp_path):
    config = tmp_path / "blk.toml"
    config.write_text("")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {}}))
    with pytest.raises(results.ReportError, match="no spec check"):
        results.table([(str(config), str(report))])


def test_a_row_over_samples_with_misses():
    text = "11.3071 mV (at least 13.7) at tt sample 2; 8 values from 11.307 to 42.274, 1 outside"
    assert results.figure_text(item(text)) == (">= 13.7 mV", "11.31 to 42.27 mV",
                                               "8 samples at tt, worst sample 2, 1 outside")


def test_a_missed_row_on_the_pending_list_says_so():
    assert results.status_text({"name": "r", "status": "fail", "text": "", "pending": "open"}, False) == "missed, pending"


def test_stretch_rows_from_the_notes(tmp_path):
    config = tmp_path / "blk.toml"
    config.write_text('[[spec]]\nname = "thd_typ"\nfigure = "thd.thd_dbc"\nmax = -60\nstretch = true\n')
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"items": [], "notes": [
        "stretch row thd_typ, met on the schematic: -71.8506 dBc (at most -60) at tt", "other note"]}}}))
    assert results.table([(str(config), str(report))]).splitlines()[2] == \
        "| thd_typ | <= -60 dBc | -71.85 dBc | extracted core, others schematic | blk: thd | tt | met (stretch) |"


def test_a_row_the_configuration_lacks_fails(tmp_path):
    config = tmp_path / "blk.toml"
    config.write_text("")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"items": [item("33 dB (at least 33) at tt")]}}}))
    with pytest.raises(results.ReportError, match="not in"):
        results.table([(str(config), str(report))])
