import numpy as np
import pytest

from sulwick import decode, records
from conftest import printed, write_record

VDD, T0, TB, TW = 1.8, 50e-6, 50e-6, 30e-6
BITS = [1, 1, 1, 1, 0, 0, 0, 0]
T = np.arange(0, 475e-6, 50e-9)
VTH = 0.422
US = 1e-6


def logic(intervals, low=0.0, high=VDD):
    """dout at `high` over each (start, stop) interval and at `low` elsewhere, with 5 ns edges."""
    v = np.zeros_like(T)
    for a, b in intervals:
        v = np.maximum(v, np.clip(np.minimum((T - a) / 5e-9, (b - T) / 5e-9), 0, 1))
    return low + (high - low) * v


def pattern(latency=2 * US, fall_late=0.0):
    """11110000 with its rising edge `latency` after t0 and its falling edge `fall_late` after its place."""
    return [(T0 + latency, T0 + 4 * TB + latency + fall_late)]


def errors(dout, bits=BITS):
    return decode.count_errors(T, dout, VDD, T0, TB, bits, TW)


@pytest.mark.parametrize("latency", [3 * US, 7.3 * US, 20 * US])
def test_clean_pattern_with_latency(latency):
    n, found, sampled = errors(logic(pattern(latency)))
    assert n == 0 and sampled == BITS
    assert found == pytest.approx(latency, abs=60e-9)


def test_edge_time_is_interpolated():
    # a 1 us ramp from 3.01 us after t0 crosses vdd/2 at 3.51 us, between two samples
    v = VDD * np.clip((T - T0 - 3.01 * US) / US, 0, 1)
    v[T > T0 + 4 * TB + 2 * US] = 0.0
    n, latency, _ = errors(v)
    assert n == 0 and latency == pytest.approx(3.51 * US, abs=2e-9)


def test_stray_edge_at_the_end_of_the_pattern_is_an_error():
    n, _, sampled = errors(logic(pattern() + [(T0 + 8 * TB + 6 * US, 470 * US)]))
    assert sampled == BITS and n == 1


def test_inverted_pattern_is_eight_errors():
    n, _, sampled = errors(logic([(T0 + 4 * TB + 2 * US, T0 + 8 * TB + 2 * US)]))
    assert sampled == [0, 0, 0, 0, 1, 1, 1, 1] and n == 8


def test_missing_falling_edge():
    n, _, sampled = errors(logic([(T0 + 2 * US, 1.0)]))
    assert sampled == [1] * 8 and n == 4            # the missing edge falls in bit 4, a wrong zero


@pytest.mark.parametrize("level", [0.0, VDD])
def test_no_edge_at_all_is_eight_errors(level):
    assert errors(np.full_like(T, level)) == (8, None, [])


def test_glitch_between_samples_is_an_error():
    # a 2 us drop in bit 2 that sampling alone would miss
    high = [(T0 + 2 * US, T0 + 2 * TB + 12 * US), (T0 + 2 * TB + 14 * US, T0 + 4 * TB + 2 * US)]
    n, _, sampled = errors(logic(high))
    assert sampled == BITS and n == 1


@pytest.mark.parametrize("late, n", [(10 * US, 0), (-10 * US, 0), (15 * US, 1), (-15 * US, 2), (20 * US, 1)])
def test_edge_within_a_quarter_bit_of_its_place(late, n):
    # late: bit 4 holds the stray edge; early: bit 3 holds it and bit 4 lacks its edge
    found, _, sampled = errors(logic(pattern(2 * US, late)))
    assert sampled == BITS and found == n


def test_first_edge_before_the_pattern_is_an_error():
    # rising 5 us before t0: inside a quarter bit of its place, but no latency can be measured
    n, latency, sampled = errors(logic([(T0 - 5 * US, T0 + 4 * TB + 2 * US)]))
    assert latency is None and sampled == BITS and n == 1


def test_first_edge_later_than_half_a_bit_gives_no_latency():
    n, latency, _ = errors(logic(pattern(30 * US)))
    assert latency is None and n == 2


def test_first_edge_in_the_wrong_direction_gives_no_latency():
    n, latency, _ = errors(logic([(T0 + 4 * TB + 2 * US, T0 + 8 * TB + 2 * US)]))
    assert latency is None and n == 8


def test_idle_pulses_count_one_each():
    # two pulses before, one after
    pulses = [(32 * US, 34 * US), (36 * US, 37.5 * US), (466 * US, 470 * US)]
    n, latency, sampled = errors(logic(pulses + pattern()))
    assert sampled == BITS and n == 3 and latency == pytest.approx(2 * US, abs=60e-9)


def test_two_idle_pulses_after_the_pattern_count_two():
    n, _, _ = errors(logic(pattern() + [(466 * US, 468 * US), (470 * US, 472 * US)]))
    assert n == 2


def test_awake_at_start_of_watch():
    # high at the start of the watch, falling in the idle time: one error, not two
    n, _, _ = errors(logic([(0, 33 * US)] + pattern()))
    assert n == 1


@pytest.mark.parametrize("low, high, n, sampled", [
    (0.0, VDD, 0, BITS),
    (0.2, 1.0, 9, ["x"] * 8),                        # neither rail; idle not low either
    (0.1, 1.0, 4, ["x"] * 4 + [0] * 4),               # ones short of the top
    (0.2, 1.7, 5, [1] * 4 + ["x"] * 4),               # zeros short of the bottom, and the idle
    (0.15, 1.68, 0, BITS),                            # 8 % and 93 % of vdd
    (0.25, VDD, 5, [1] * 4 + ["x"] * 4),              # 14 %
    (0.0, 1.55, 4, ["x"] * 4 + [0] * 4),              # 86 %
])
def test_dout_must_reach_the_rails(low, high, n, sampled):
    found, _, bits = errors(logic(pattern(), low, high))
    assert (found, bits) == (n, sampled)


def test_dout_that_only_touches_half_vdd_is_eight_errors():
    # 0.2 to exactly 0.9 V: no crossing of vdd/2, so no edge
    dout = np.where(logic(pattern()) > VDD / 2, 0.9, 0.2)
    assert errors(dout) == (8, None, [])


def test_truncated_record_fails():
    short = T < T0 + 6 * TB
    with pytest.raises(records.RecordError, match="truncated"):
        decode.count_errors(T[short], np.zeros(short.sum()), VDD, T0, TB, BITS, TW)


@pytest.mark.parametrize("end, fails", [(8.1, True), (8.3, False)])
def test_record_must_hold_a_quarter_bit_after_the_pattern(end, fails):
    keep = T <= T0 + end * TB
    call = lambda: decode.count_errors(T[keep], logic(pattern())[keep], VDD, T0, TB, BITS, TW)
    if fails:
        with pytest.raises(records.RecordError, match="truncated"):
            call()
    else:
        assert call()[0] == 0


def test_record_starting_after_the_watch_fails():
    late = T > TW + 1 * US
    with pytest.raises(records.RecordError, match="truncated"):
        decode.count_errors(T[late], logic(pattern())[late], VDD, T0, TB, BITS, TW)


def out_levels(levels, idle=0.450):
    """The PGA output at levels[k] during bit k, and at `idle` outside the pattern."""
    v = np.full_like(T, idle)
    for k, level in enumerate(levels):
        v[(T >= T0 + k * TB) & (T < T0 + (k + 1) * TB)] = level
    return v


ONES = [0.380, 0.395, 0.370, 0.388]
ZEROS = [0.450, 0.440, 0.460, 0.455]


@pytest.mark.parametrize("ones, zeros, m1, m0", [
    (ONES, ZEROS, 0.027, 0.018),
    (ONES[::-1], ZEROS[::-1], 0.027, 0.018),
    ([0.400, 0.410, 0.405, 0.395], [0.470, 0.480, 0.475, 0.465], 0.012, 0.043),
    ([0.395, 0.405, 0.410, 0.400], [0.465, 0.475, 0.480, 0.470], 0.012, 0.043),
])
def test_eye_takes_the_worst_bit_of_each_side(ones, zeros, m1, m0):
    opening, margin_one, margin_zero = decode.eye(T, out_levels(ones + zeros), VTH, T0, TB, BITS, 0.0)
    assert margin_one == pytest.approx(m1, abs=1e-9)
    assert margin_zero == pytest.approx(m0, abs=1e-9)
    assert opening == pytest.approx(m1 + m0, abs=1e-9)


@pytest.mark.parametrize("ones, zeros, m1, m0", [
    ([0.470, 0.460, 0.480, 0.465], [0.380, 0.395, 0.370, 0.388], 0.038, 0.027),
    ([0.440, 0.450, 0.445, 0.460], [0.400, 0.390, 0.380, 0.385], 0.018, 0.022),
])
def test_eye_with_ones_above_the_threshold(ones, zeros, m1, m0):
    opening, margin_one, margin_zero = decode.eye(T, out_levels(ones + zeros), VTH, T0, TB, BITS, 0.0, one_low=False)
    assert (margin_one, margin_zero, opening) == pytest.approx((m1, m0, m1 + m0), abs=1e-9)


def test_eye_sign_follows_polarity():
    wave = out_levels([0.380] * 4 + [0.450] * 4)
    low = decode.eye(T, wave, VTH, T0, TB, BITS, 0.0, one_low=True)
    high = decode.eye(T, wave, VTH, T0, TB, BITS, 0.0, one_low=False)
    assert low == pytest.approx((0.070, 0.042, 0.028))
    assert high == pytest.approx((-0.070, -0.042, -0.028))


def bump(wave, bit, frac_from, frac_to, level, latency=0.0):
    """wave at level over [frac_from, frac_to] of a bit's length into bit `bit`."""
    a = T0 + latency + (bit + frac_from) * TB
    wave[(T > a) & (T < T0 + latency + (bit + frac_to) * TB)] = level
    return wave


@pytest.mark.parametrize("one_low, bit, level, margins", [
    (True, 2, 0.415, (0.007, 0.028)),          # a one creeps up to the threshold
    (True, 5, 0.430, (0.042, 0.008)),          # a zero creeps down to it
    (False, 1, 0.428, (0.006, 0.042)),         # ones above: a one sags
    (False, 6, 0.413, (0.028, 0.009)),         # ones above: a zero rises
])
def test_eye_sees_the_worst_point_in_a_bit(one_low, bit, level, margins):
    ones, zeros = ([0.380] * 4, [0.450] * 4) if one_low else ([0.450] * 4, [0.380] * 4)
    wave = bump(out_levels(ones + zeros), bit, 0.40, 0.45, level)
    found = decode.eye(T, wave, VTH, T0, TB, BITS, 0.0, one_low)
    assert found[1:] == pytest.approx(margins, abs=1e-9)


@pytest.mark.parametrize("frac", [(0.05, 0.2), (0.8, 0.95)])
def test_eye_ignores_the_edges_of_a_bit(frac):
    wave = bump(out_levels([0.380] * 4 + [0.450] * 4), 5, *frac, 0.400)
    assert decode.eye(T, wave, VTH, T0, TB, BITS, 0.0)[2] == pytest.approx(0.028, abs=1e-9)


@pytest.mark.parametrize("latency, margin", [(0.0, 0.028), (10 * US, 0.008)])
def test_eye_window_follows_the_latency(latency, margin):
    # a dip 40 to 42.5 us into bit 4: outside its central half at no latency, inside at 10 us
    wave = bump(out_levels([0.380] * 4 + [0.450] * 4), 4, 0.80, 0.85, 0.430)
    assert decode.eye(T, wave, VTH, T0, TB, BITS, latency)[2] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("bits", [[1] * 8, [0] * 8])
def test_eye_needs_both_levels(bits):
    with pytest.raises(records.RecordError, match="both ones and zeros"):
        decode.eye(T, out_levels([0.380] * 8), VTH, T0, TB, bits, 0.0)


def write_run(folder, dout, out, vth=None):
    (folder / "decode.par").write_text(f"pattern=11110000 vdd={VDD} t0={T0} tbit={TB} twatch={TW} one_low=1\n")
    vth = VTH + 0 * T if vth is None else vth
    write_record(folder / "decode.txt", ["time", "v(dout)", "v(out)", "v(vth)"], [T, dout, out, vth])


def test_command_prints_every_figure(run_folder, capsys):
    # vth is 0.5 V outside the pattern: the eye uses its mean over the pattern
    vth = np.where((T >= T0) & (T <= T0 + 8 * TB), VTH, 0.5)
    write_run(run_folder, logic(pattern(3 * US)), out_levels(ONES + ZEROS), vth)
    assert records.main_wrapper(decode.run) == 0
    text = capsys.readouterr().out
    lines = printed(text)
    assert set(lines) == {"errors", "eye_mv", "margin_one_mv", "margin_zero_mv", "latency_us"}
    assert lines["errors"] == 0
    assert lines["margin_one_mv"] == pytest.approx(27, abs=0.1)
    assert lines["margin_zero_mv"] == pytest.approx(18, abs=0.1)
    assert lines["eye_mv"] == pytest.approx(45, abs=0.1)
    assert lines["latency_us"] == pytest.approx(3, abs=0.06)
    assert "decoded 11110000" in text


def test_command_with_the_sides_reversed(run_folder, capsys):
    write_run(run_folder, logic(pattern(7 * US)), out_levels([0.400, 0.410, 0.405, 0.395, 0.470, 0.480, 0.475, 0.465]))
    assert records.main_wrapper(decode.run) == 0
    lines = printed(capsys.readouterr().out)
    assert lines["margin_one_mv"] == pytest.approx(12, abs=0.1)
    assert lines["margin_zero_mv"] == pytest.approx(43, abs=0.1)
    assert lines["eye_mv"] == pytest.approx(55, abs=0.1)
    assert lines["latency_us"] == pytest.approx(7, abs=0.06)


def test_command_without_a_first_edge_prints_no_latency(run_folder, capsys):
    write_run(run_folder, logic([(T0 - 5 * US, T0 + 4 * TB + 2 * US)]), out_levels(ONES + ZEROS))
    assert records.main_wrapper(decode.run) == 0
    text = capsys.readouterr().out
    lines = printed(text)
    assert "latency_us" not in lines and "no first edge" in text
    assert lines["errors"] == 1


def test_command_shows_levels_short_of_the_rails(run_folder, capsys):
    write_run(run_folder, logic(pattern(), 0.1, 1.0), out_levels(ONES + ZEROS))
    assert records.main_wrapper(decode.run) == 0
    text = capsys.readouterr().out
    assert "decoded xxxx0000" in text and printed(text)["errors"] == 4


def test_command_fails_without_parameters(run_folder, capsys):
    write_run(run_folder, logic([]), out_levels(ONES + ZEROS))
    (run_folder / "decode.par").unlink()
    assert records.main_wrapper(decode.run) == 1
    assert "parameter file is missing" in capsys.readouterr().out


def test_command_fails_on_garbled_record(run_folder, capsys):
    write_run(run_folder, logic([]), out_levels(ONES + ZEROS))
    text = (run_folder / "decode.txt").read_text().splitlines()
    text[100] = text[100][:20] + "?" + text[100][21:]
    (run_folder / "decode.txt").write_text("\n".join(text) + "\n")
    assert records.main_wrapper(decode.run) == 1
    assert "not a number" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["1111x000", "", "11110002"])
def test_bad_pattern_fails(text):
    with pytest.raises(records.RecordError, match="not a string"):
        decode.pattern_bits(text)


def test_pattern_bits():
    assert decode.pattern_bits("10110") == [1, 0, 1, 1, 0]
