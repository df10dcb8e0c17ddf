import math
import re
from pathlib import Path

import numpy as np
import pytest

from sulwick import records, sweep

DECK = Path(__file__).resolve().parent.parent / "model" / "decode.sp"
HEADER = "row,where,value,unit,netlist\n"
EXTRACTED = "* The cells of bench traffic\n* pga_core, extracted by Magic\n.subckt pga_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench traffic\n.subckt pga_core a b\n.ends\n"


# the duty pattern

@pytest.mark.parametrize("ones, period", sweep.DUTIES)
def test_duty_bits_are_the_word_repeated(ones, period):
    # the word of `ones` ones then zeros, written out over 100 ms, the first bit silenced (gate from 50 us)
    text = ("1" * ones + "0" * (period - ones)) * (2000 // period + 1)
    text = "0" + text[1:2000]
    assert "".join(map(str, sweep.traffic_bits(ones, period, 100e-3))) == text


@pytest.mark.parametrize("ones, period, count", [(1, 8, 249), (1, 4, 499), (3, 8, 749), (1, 2, 999), (5, 8, 1249),
                                                 (3, 4, 1499), (7, 8, 1749)])
def test_duty_bits_count(ones, period, count):
    # 2000 slots: 2000 / period words of `ones` ones, less the silenced first slot
    bits = sweep.traffic_bits(ones, period, 100e-3)
    assert len(bits) == 2000 and sum(bits) == count
    # the last slot before the pattern's gap is a zero for every duty under 100 %
    assert bits[-1] == 0


def spice_number(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    return re.sub(r"(\d+(?:\.\d+)?)([num])\b", lambda m: f"({m.group(1)}*{scale[m.group(2)]!r})", text)


def deck_source(name, values):
    """The deck's source `name` with its {expressions} evaluated for the given parameters."""
    line = next(line for line in DECK.read_text().splitlines() if line.lower().startswith(name + " "))
    args = line[line.index("(") + 1:line.rindex(")")]
    words = re.findall(r"\{[^}]*\}|\S+", args)
    return [eval(spice_number(word.strip("{}")), {}, dict(values)) for word in words]


def pulse(t, v1, v2, td, tr, tf, pw, per):
    # ngspice PULSE: v2 from td + tr to td + tr + pw in every period
    phase = (t - td) % per
    if t < td:
        return v1
    if phase < tr:
        return v1 + (v2 - v1) * phase / tr
    if phase <= tr + pw:
        return v2
    if phase < tr + pw + tf:
        return v2 + (v1 - v2) * (phase - tr - pw) / tf
    return v1


def pwl(t, points):
    times, values = points[0::2], points[1::2]
    return float(np.interp(t, times, values))


@pytest.mark.parametrize("ones, period", sweep.DUTIES)
def test_duty_bits_are_what_the_deck_sends(ones, period):
    ttraffic = 100e-3
    data = deck_source("vdata", {"ones": ones, "period": period})
    gate = deck_source("vgate", {"ttraffic": ttraffic})
    sent = [round(pulse((k + 0.5) * 50e-6, *data) * pwl((k + 0.5) * 50e-6, gate)) for k in range(2000)]
    assert sent == sweep.traffic_bits(ones, period, ttraffic)
    # and nothing after the traffic's end
    assert pwl(ttraffic + 25e-6, gate) == 0


def test_traffic_needs_ones_and_zeros():
    for ones, period in ((0, 4), (4, 4)):
        with pytest.raises(records.RecordError, match="no ones or no zeros"):
            sweep.traffic_bits(ones, period, 100e-3)


def test_envelope_known_values():
    t = np.array([25e-6, 75e-6, 125e-6, 175e-6, 225e-6, 275e-6])
    # 1 of 2 at 20 mV to 200 us (slots 0 to 3, slot 0 silenced), the pattern from 250 us
    env = sweep.envelope(t, 0.02, traffic=(1, 2, 0.02, 200e-6), tpat=250e-6)
    assert list(env) == [0, 0, 0.02, 0, 0, 0.02]
    env = sweep.envelope(np.array([25e-6, 60e-6, 140e-6, 160e-6, 2.2e-3]), 0.02, burst=(0.1, 100e-6), tpat=2.15e-3)
    assert list(env) == [0, 0.1, 0.1, 0, 0.02]


def test_window_mean_of_a_ramp():
    # v = t on uneven steps: the mean over [a, b] is (a + b) / 2
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    assert sweep.window_mean(t, t, 0.2, 0.6) == pytest.approx(0.4)
    with pytest.raises(records.RecordError, match="window"):
        sweep.window_mean(t, t, 0.5, 1.5)


# values.csv of a transistor run

def run_folder(base, name, text, cells=None, benches=()):
    folder = base / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    for bench, corner in benches:
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "cells.spice").write_text(cells)
    return folder


def test_values_are_read(tmp_path):
    folder = run_folder(tmp_path, "run", HEADER + "after_traffic_ones_margin,ss_hot,27.1843,mV,schematic\n"
                                                  "decode_34db_after_traffic,ss_hot,0.0,bits,schematic\n"
                                                  "traffic_duty,ss_hot,0.488937,,schematic\n")
    assert sweep.read_values(folder) == {("after_traffic_ones_margin", "ss_hot"): (27.1843, "mV", "schematic"),
                                         ("decode_34db_after_traffic", "ss_hot"): (0.0, "bits", "schematic"),
                                         ("traffic_duty", "ss_hot"): (0.488937, "", "schematic")}


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\nx,tt,1,mV\n", "header is not"),
    (HEADER + "x,tt,1,mV\n", r"values.csv:2: 4 fields"),
    (HEADER + "x,tt,1,mV,schematic\ny,tt,failed,mV,schematic\n", r"values.csv:3: value 'failed' is not a number"),
    (HEADER + "x,tt,,mV,schematic\n", "value '' is not a number"),
    (HEADER + "x,tt,nan,mV,schematic\n", "not finite"),
    (HEADER + "x,tt,1,mV,schematic\nx,tt,2,mV,schematic\n", "x at tt a second time"),
    (HEADER + ",tt,1,mV,schematic\n", "no row name"),
    ("", "header is not"),
])
def test_values_refused(tmp_path, text, words):
    folder = run_folder(tmp_path, "run", text)
    with pytest.raises(records.RecordError, match=words):
        sweep.read_values(folder)


def test_missing_run_folder_or_file_is_refused(tmp_path):
    with pytest.raises(records.RecordError, match="transistor run folder is missing"):
        sweep.read_values(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(records.RecordError, match=r"values.csv: missing"):
        sweep.read_values(tmp_path / "empty")
    with pytest.raises(records.RecordError, match="missing"):
        sweep.read_transistors([tmp_path / "absent"])


def test_row_in_two_folders_is_refused(tmp_path):
    line = HEADER + "after_traffic_ones_margin,tt,27,mV,schematic\n"
    first, second = run_folder(tmp_path, "a", line), run_folder(tmp_path, "b", line)
    with pytest.raises(records.RecordError, match="in both"):
        sweep.read_transistors([first, second])


# the difference table

def model_row(corner, record, figures, **keys):
    return {"corner": corner, "record": record, "range_db": 34, **keys, **figures}


def test_differences_known_answers(tmp_path):
    traffic = run_folder(tmp_path, "L1_traffic_ss_hot",
                         HEADER + "decode_34db_after_traffic,ss_hot,0.0,bits,schematic\n"
                                  "after_traffic_ones_margin,ss_hot,27.1843,mV,schematic\n"
                                  "after_traffic_zeros_margin,ss_hot,37.3861,mV,schematic\n"
                                  "after_traffic_ones_margin,tt,42.7699,mV,schematic\n",
                         EXTRACTED, [("traffic", "ss_hot"), ("traffic", "tt")])
    overload = run_folder(tmp_path, "L2_overload5_ff_hot",
                          HEADER + "overload5_ones_margin,ff_hot,39.0618,mV,schematic\n",
                          SCHEMATIC, [("overload5", "ff_hot")])
    transistors = sweep.read_transistors([traffic, overload])
    rows = [
        model_row("ss_hot", "duty", {"errors": 0, "margin_one_mv": 30.0, "margin_zero_mv": 35.0}, ones=1, period=2),
        model_row("ff_hot", "burst", {"errors": 2, "margin_one_mv": 40.5, "margin_zero_mv": 10.0}, burst_ms=5),
        # no transistor bench for these
        model_row("ss_hot", "duty", {"errors": 0, "margin_one_mv": 1.0, "margin_zero_mv": 1.0}, ones=1, period=8),
        model_row("ss_hot", "burst", {"errors": 0, "margin_one_mv": 1.0, "margin_zero_mv": 1.0}, burst_ms=3),
        {"corner": "tt", "record": "duty", "range_db": 14, "ones": 1, "period": 2, "errors": 0,
         "margin_one_mv": 1.0, "margin_zero_mv": 1.0},
    ]
    table = sweep.differences(rows, transistors)
    found = {(e["corner"], e["row"]): (e["model"], e["transistor"], e["difference"], e["source"]) for e in table}
    assert len(table) == 6
    model, transistor, difference, source = found[("ss_hot", "after_traffic_ones_margin")]
    assert (model, transistor) == (30.0, 27.1843) and difference == pytest.approx(2.8157)
    assert source.startswith(str(traffic)) and "extracted core" in source and "bench traffic" in source
    assert found[("ss_hot", "after_traffic_zeros_margin")][2] == pytest.approx(-2.3861)
    assert found[("ss_hot", "decode_34db_after_traffic")][:3] == (0, 0.0, 0.0)
    assert found[("ff_hot", "overload5_ones_margin")][2] == pytest.approx(1.4382)
    assert "schematic" in found[("ff_hot", "overload5_ones_margin")][3]
    for row in ("overload5_recovery", "overload5_zeros_margin"):
        assert found[("ff_hot", row)][1:] == (None, None, "no transistor row")


def test_difference_refuses_a_unit_it_does_not_expect(tmp_path):
    folder = run_folder(tmp_path, "run", HEADER + "after_traffic_ones_margin,tt,0.027,V,schematic\n",
                        EXTRACTED, [("traffic", "tt")])
    rows = [model_row("tt", "duty", {"errors": 0, "margin_one_mv": 30.0, "margin_zero_mv": 35.0}, ones=1, period=2)]
    with pytest.raises(records.RecordError, match="in 'V', not mV"):
        sweep.differences(rows, sweep.read_transistors([folder]))


def test_difference_needs_the_run_cells_for_provenance(tmp_path):
    folder = run_folder(tmp_path, "run", HEADER + "after_traffic_ones_margin,tt,27,mV,schematic\n")
    rows = [model_row("tt", "duty", {"errors": 0, "margin_one_mv": 30.0, "margin_zero_mv": 35.0}, ones=1, period=2)]
    with pytest.raises(records.RecordError, match="provenance is unknown"):
        sweep.differences(rows, sweep.read_transistors([folder]))


# the fits

def fit_folder(base, corner, log):
    folder = base / f"fit.{corner}" / "spec" / "model_thd" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "sulwick_fit.spice").write_text(".model pga_fit sulwick_pga isa=1.6e-12 isb=1.9e-12 ut=0.026\n")
    (folder / "sulwick.osdi").write_bytes(b"")
    return folder


FIT_LOG = "".join(f"{name} = {k + 1}.5\n" for k, name in enumerate(sweep.FIT_FIGURES))


def test_fit_is_read(tmp_path):
    folder = fit_folder(tmp_path, "tt", FIT_LOG)
    found, figures, card = sweep.read_fit(tmp_path, "tt")
    assert found == folder and figures["thd_dbc"] == 1.5 and figures["baseline_delta_mv"] == 6.5
    assert card["isa"] == "1.6e-12"


def test_failed_or_unfinished_fit_is_named(tmp_path):
    fit_folder(tmp_path, "tt", FIT_LOG + "post script failed: model baseline not found\n")
    fit_folder(tmp_path, "ss_hot", "thd_dbc = -70\n")
    assert sweep.read_fit(tmp_path, "tt")[:2] == (None, f"{tmp_path / 'fit.tt/spec/model_thd/tt/command.log'}: "
                                                        "post script failed: model baseline not found")
    assert "did not finish" in sweep.read_fit(tmp_path, "ss_hot")[1]
    assert sweep.read_fit(tmp_path, "ff_hot")[0] is None
