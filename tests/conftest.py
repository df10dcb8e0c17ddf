import shutil
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_folder(request, monkeypatch):
    folder = CASES / "run" / request.node.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def write_record(path, names, columns):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    columns = [np.asarray(c, float) for c in columns]
    with open(path, "w") as out:
        out.write(" ".join(f"{n:<15}" for n in names) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{v: .8e}" for v in row) + "\n")


def printed(text):
    """The `name = number` lines of a post script's output as {name: float}."""
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}
