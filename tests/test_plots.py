import math

import numpy as np
import pytest

from sulwick import plots, records
from conftest import write_record

F = np.geomspace(1, 100e6, 321)
A0, P1, P2 = 1000.0, 100.0, 1e6
EXTRACTED = "* The cells of bench plot_loop\n* pga_core, extracted by Magic\n.subckt pga_core a b\n.ends\n"


def two_poles(f, a0=A0, p1=P1, p2=P2):
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    return 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))


def two_pole_answer(a0=A0, p1=P1, p2=P2):
    # |T| = 1: (1 + u/p1^2)(1 + u/p2^2) = a0^2 with u = fc^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def loop_run(runs, cells=EXTRACTED, phase_offset=0.0):
    folder = runs / "plot_loop" / "spec" / "plot_loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    for tag, a0 in (("34", A0), ("14", 10 * A0)):
        db, deg = two_poles(F, a0=a0)
        write_record(folder / f"loop{tag}.txt", ["frequency", "t_db", "t_deg"], [F, db, deg + phase_offset])
    return folder


def test_crossover_known_answer():
    fc, pm = two_pole_answer()
    found, margin, turns = plots.crossover(F, *two_poles(F))
    assert found == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.5)
    assert turns == 0


@pytest.mark.parametrize("offset", [-360.0, 360.0, -720.0])
def test_phase_counted_from_300_hz(offset):
    db, deg = two_poles(F)
    _, margin, turns = plots.crossover(F, db, deg + offset)
    assert margin == pytest.approx(two_pole_answer()[1], abs=0.5)
    assert turns == round(offset / 360)


def test_last_crossing_is_taken():
    # a bump back above 0 dB at 10 MHz moves the crossover there
    db, deg = two_poles(F)
    bump = (F > 8e6) & (F < 12e6)
    db[bump] = 3.0
    found, _, _ = plots.crossover(F, db, deg)
    assert 11e6 < found < 13e6


def test_no_crossing_fails():
    db, deg = two_poles(F)
    with pytest.raises(records.RecordError, match="never falls through 0 dB"):
        plots.crossover(F, db + 200, deg)


def test_synthetic_loop_record_gives_png(tmp_path):
    loop_run(tmp_path)
    path = plots.loop_gain(tmp_path, "tt", tmp_path / "loop.png")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 100_000


def test_synthetic_noise_record_gives_png(tmp_path):
    folder = tmp_path / "noise" / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    f = np.geomspace(100, 100e3, 151)
    write_record(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], [f, 50 * 1e-7 * np.sqrt(1 + 1e3 / f)])
    write_record(folder / "noise_gain.txt", ["frequency", "gain"], [f, 50 * np.ones_like(f)])
    path = plots.noise_density(tmp_path, "tt", tmp_path / "noise.png")
    assert path.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("cells, said", [(EXTRACTED, "extracted core"), ("* bias\n* pga_core\n", "schematic")])
def test_provenance(tmp_path, cells, said):
    (tmp_path / "cells.spice").write_text(cells)
    assert plots.provenance(tmp_path) == said


def test_provenance_without_cells_fails(tmp_path):
    with pytest.raises(records.RecordError, match="provenance is unknown"):
        plots.provenance(tmp_path)


def test_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "png"
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert "run folder is missing" in err and "plot_loop" in err and "overload" in err
    assert not list(out.glob("*.png"))


def test_garbled_loop_record_fails(tmp_path, capsys):
    folder = loop_run(tmp_path)
    lines = (folder / "loop14.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "#", 1)
    (folder / "loop14.txt").write_text("\n".join(lines) + "\n")
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path / "png")]) == 1
    err = capsys.readouterr().err
    assert "loop14.txt:6: not a number" in err
    assert not (tmp_path / "png" / "loop_gain_tt.png").exists()
