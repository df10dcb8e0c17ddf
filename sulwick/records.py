import math
import os
from pathlib import Path


class RecordError(Exception):
    """A record that is missing, empty, truncated or garbled."""


def run_dir():
    """The run folder that signoff gives a post script, or the current folder when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def read(path, wanted):
    """Columns of a wrdata record as {name: list of floats}, the first also as "scale"."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: record is empty or has fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    if not names or any(_is_number(name) for name in names):
        raise RecordError(f"{path}: first line is not a header of vector names (wr_vecnames)")
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite: {line.strip()[:60]}")
        for column, value in zip(columns, values):
            column.append(value)
    scale = columns[0]
    for k in range(1, len(scale)):
        if not scale[k] > scale[k - 1]:
            raise RecordError(f"{path}:{k + 2}: scale {names[0]} does not rise ({scale[k - 1]!r} then {scale[k]!r})")
    record = {name: column for name, column in zip(names, columns)}
    record["scale"] = scale
    return {name.lower(): record[name.lower()] for name in ["scale", *wanted]}


def read_params(path):
    """A bench's parameter line `key=value key=value ...` as {key: float}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: parameter file is missing")
    return read_params_text(path.read_text(errors="replace"), path)


def read_params_text(text, path):
    """`key=value ...` words as {key: float}; path names the file in errors."""
    params = {}
    for word in text.split():
        key, sep, value = word.partition("=")
        if not sep:
            raise RecordError(f"{path}: '{word}' is not key=value")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise RecordError(f"{path}: '{word}' has no number") from None
    return params


def need(params, path, *keys):
    missing = [key for key in keys if key not in params]
    if missing:
        raise RecordError(f"{path}: parameter {', '.join(missing)} missing")
    return [params[key] for key in keys]


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def main_wrapper(run, argv=None):
    """Run a post script's body; print its figures as `name = number`; exit 1 with the reason on a bad record."""
    import sys
    try:
        figures = run(argv)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"post script failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
