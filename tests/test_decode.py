"""Bit decoding: clean, shifted, missing, doubled and swapped edges, idle faults, eye, bad records."""
import numpy as np
import pytest

from sulwick import decode, records
from conftest import write_record

VDD, T0, TB, TW = 1.8, 50e-6, 50e-6, 30e-6
BITS = [1, 1, 1, 1, 0, 0, 0, 0]
T = np.arange(0, 475e-6, 50e-9)


def logic(intervals):
    """dout high over each (start, stop) interval, with 5 ns edges."""
    v = np.zeros_like(T)
    for a, b in intervals:
        v = np.maximum(v, VDD * np.clip(np.minimum((T - a) / 5e-9, (b - T) / 5e-9), 0, 1))
    return v


def errors(dout, bits=BITS):
    return decode.count_errors(T, dout, VDD, T0, TB, bits, TW)


def test_clean_pattern_with_latency():
    n, latency, sampled = errors(logic([(T0 + 3e-6, T0 + 4 * TB + 7e-6)]))
    assert n == 0 and sampled == BITS
    assert latency == pytest.approx(3e-6, abs=60e-9)


def test_inverted_pattern_is_eight_errors():
    n, _, sampled = errors(logic([(T0 + 4 * TB + 2e-6, T0 + 8 * TB + 2e-6)]))
    assert sampled == [0, 0, 0, 0, 1, 1, 1, 1] and n == 8


def test_missing_falling_edge():
    n, _, sampled = errors(logic([(T0 + 2e-6, 1.0)]))
    assert sampled == [1] * 8 and n >= 4


def test_no_edge_at_all_is_eight_errors():
    assert errors(np.zeros_like(T))[0] == 8
    assert errors(np.full_like(T, VDD))[0] == 8


def test_glitch_between_samples_is_an_error():
    # a 2 us drop in bit 2, away from its centre: sampling alone would miss it
    high = [(T0 + 2e-6, T0 + 2 * TB + 12e-6), (T0 + 2 * TB + 14e-6, T0 + 4 * TB + 2e-6)]
    n, _, sampled = errors(logic(high))
    assert sampled == BITS and n == 1


def test_late_edge_is_an_error():
    n, _, sampled = errors(logic([(T0 + 2e-6, T0 + 4 * TB + 22e-6)]))
    assert sampled == BITS and n == 1


def test_false_wake_up_in_idle():
    n, _, _ = errors(logic([(35e-6, 38e-6), (T0 + 2e-6, T0 + 4 * TB + 2e-6)]))
    assert n == 1


def test_awake_at_start_of_watch():
    n, _, _ = errors(logic([(0, 33e-6), (T0 + 2e-6, T0 + 4 * TB + 2e-6)]))
    assert n == 1


def test_truncated_record_fails():
    short = T < T0 + 6 * TB
    with pytest.raises(records.RecordError, match="truncated"):
        decode.count_errors(T[short], np.zeros(short.sum()), VDD, T0, TB, BITS, TW)


def out_wave(one_level, zero_level):
    """The PGA output: one_level during the ones (carrier on), zero_level otherwise."""
    on = (T >= T0) & (T < T0 + 4 * TB)
    return np.where(on, one_level, zero_level)


@pytest.mark.parametrize("one, zero, m1, m0", [
    (0.380, 0.450, 0.042, 0.028),     # the ones have more margin than the zeros
    (0.400, 0.470, 0.022, 0.048),     # and the other way round
])
def test_eye_picks_each_side(one, zero, m1, m0):
    opening, margin_one, margin_zero = decode.eye(T, out_wave(one, zero), 0.422, T0, TB, BITS, 0.0)
    assert margin_one == pytest.approx(m1, abs=1e-9)
    assert margin_zero == pytest.approx(m0, abs=1e-9)
    assert opening == pytest.approx(zero - one, abs=1e-9)


def test_eye_sign_follows_polarity():
    wave = out_wave(0.380, 0.450)
    low = decode.eye(T, wave, 0.422, T0, TB, BITS, 0.0, one_low=True)[0]
    high = decode.eye(T, wave, 0.422, T0, TB, BITS, 0.0, one_low=False)[0]
    assert low == pytest.approx(0.070) and high == pytest.approx(-0.070)


def test_eye_sees_the_worst_point_in_a_bit():
    wave = out_wave(0.380, 0.450)
    wave[(T > T0 + 2.4 * TB) & (T < T0 + 2.45 * TB)] = 0.415     # one bit creeps up to the threshold
    assert decode.eye(T, wave, 0.422, T0, TB, BITS, 0.0)[1] == pytest.approx(0.007, abs=1e-9)


def write_run(folder, dout, out):
    (folder / "decode.par").write_text(f"pattern=11110000 vdd={VDD} t0={T0} tbit={TB} twatch={TW} one_low=1\n")
    write_record(folder / "decode.txt", ["time", "v(dout)", "v(out)", "v(vth)"], [T, dout, out, 0.422 + 0 * T])


def test_command(run_folder, capsys):
    write_run(run_folder, logic([(T0 + 3e-6, T0 + 4 * TB + 7e-6)]), out_wave(0.385, 0.450))
    assert records.main_wrapper(decode.run) == 0
    text = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert float(lines["errors"]) == 0
    assert float(lines["eye_mv"]) == pytest.approx(65, abs=0.01)
    assert "decoded 11110000" in text


def test_command_fails_without_parameters(run_folder, capsys):
    write_run(run_folder, logic([]), out_wave(0.385, 0.450))
    (run_folder / "decode.par").unlink()
    assert records.main_wrapper(decode.run) == 1
    assert "parameter file is missing" in capsys.readouterr().out


def test_command_fails_on_garbled_record(run_folder, capsys):
    write_run(run_folder, logic([]), out_wave(0.385, 0.450))
    text = (run_folder / "decode.txt").read_text().splitlines()
    text[100] = text[100][:20] + "?" + text[100][21:]
    (run_folder / "decode.txt").write_text("\n".join(text) + "\n")
    assert records.main_wrapper(decode.run) == 1
    assert "not a number" in capsys.readouterr().out


def test_bad_pattern_fails():
    with pytest.raises(records.RecordError, match="not a string"):
        decode.pattern_bits("1111x000")
