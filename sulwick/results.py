"""The results table of README.md and doc/datasheet.md, from the report.json of signoff runs."""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table: written by python3 -m sulwick.results; rerun it rather than edit -->"
END = "<!-- end of results table -->"
HEADER = "| row | limit | figure | provenance | run | where | status |\n|---|---|---|---|---|---|---|"

# signoff's text of a judged row: worst value, unit, limit, where; then the spread when there are more
ITEM = re.compile(r"^(?P<value>[-+0-9.eE]+|nan) (?P<unit>[^ (]*) ?\((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                  r"(?:; (?P<count>\d+) values from (?P<lo>[-+0-9.eE]+) to (?P<hi>[-+0-9.eE]+)"
                  r"(?:, (?P<outside>\d+) outside)?)?$")
STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>met|missed)[^:]*: (?P<text>.*)$")
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")
LIMIT = re.compile(r"^(at least (?P<min>[-+0-9.eE]+))?(, )?(at most (?P<max>[-+0-9.eE]+))?$")


class ReportError(Exception):
    pass


def rows_of(config):
    """{row: (bench, stretch)} of a configuration and the limits files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = {}
    for other in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows |= rows_of(ROOT / other)
    for spec in data.get("spec", []):
        figure = spec.get("figure", "")
        rows[spec["name"]] = (figure.split(".")[0] if "." in figure else figure, bool(spec.get("stretch")))
    return rows


def limit_text(limit):
    match = LIMIT.match(limit)
    if not match or not (match["min"] or match["max"]):
        raise ReportError(f"limit not read: {limit!r}")
    parts = []
    if match["min"]:
        parts.append(f">= {match['min']}")
    if match["max"]:
        parts.append(f"<= {match['max']}")
    return " ".join(parts)


def figure_text(item):
    """(limit, figure, where) of one row's item text."""
    match = ITEM.match(item["text"])
    if not match:
        raise ReportError(f"row {item['name']}: text not read: {item['text']!r}")
    unit = match["unit"]
    limit = f"{limit_text(match['limit'])} {unit}".strip()
    if match["count"] and match["lo"] != match["hi"]:
        figure = f"{float(match['lo']):.4g} to {float(match['hi']):.4g} {unit}".strip()
    else:
        figure = f"{float(match['value']):.4g} {unit}".strip()
    where = match["where"].strip()
    sample = SAMPLE.match(where)
    if sample and match["count"]:
        where = f"{match['count']} samples at {sample['corner']}, worst sample {sample['sample']}"
    elif match["count"] and int(match["count"]) > 1:
        where = f"worst {where}"
    if match["outside"]:
        where += f", {match['outside']} outside"
    return limit, figure, where


def provenance(config_name, bench):
    if config_name == "pga_core":
        return "extracted core alone"
    if bench.startswith("model"):
        return "model against extracted core, others schematic"
    return "extracted core, others schematic"


def status_text(item, stretch):
    status = {"pass": "met", "fail": "missed"}.get(item["status"])
    if status is None:
        raise ReportError(f"row {item['name']}: status {item['status']!r} not known")
    if item["status"] == "fail" and item.get("pending"):
        status = "missed, pending"
    return f"{status} (stretch)" if stretch and status == "met" else status


def table(reports):
    """The markdown table of every judged row of the given (config, report.json) pairs."""
    lines = [HEADER]
    for config, report in reports:
        name = Path(config).stem
        rows = rows_of(config)
        data = json.loads(Path(report).read_text())
        spec = data.get("checks", {}).get("spec")
        if not spec or "items" not in spec:
            raise ReportError(f"{report}: no spec check")
        for item in spec["items"]:
            if item["name"] in ("corners", "samples"):
                continue
            if item["name"] not in rows:
                raise ReportError(f"{report}: row {item['name']} is not in {config}")
            bench, stretch = rows[item["name"]]
            limit, figure, where = figure_text(item)
            lines.append(f"| {item['name']} | {limit} | {figure} | {provenance(name, bench)} | {name}: {bench} | "
                         f"{where} | {status_text(item, stretch)} |")
        # stretch rows are judged in notes
        for note in spec.get("notes", []):
            match = STRETCH.match(note)
            if match and match["name"] in rows:
                bench = rows[match["name"]][0]
                limit, figure, where = figure_text({"name": match["name"], "text": match["text"]})
                lines.append(f"| {match['name']} | {limit} | {figure} | {provenance(name, bench)} | {name}: {bench} | "
                             f"{where} | {match['status']} (stretch) |")
    return "\n".join(lines)


def write_between(path, text):
    path = Path(path)
    whole = path.read_text()
    if whole.count(BEGIN) != 1 or whole.count(END) != 1:
        raise ReportError(f"{path}: needs one '{BEGIN}' and one '{END}'")
    head, rest = whole.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", nargs=2, metavar=("CONFIG", "REPORT"), required=True,
                        help="a configuration and the report.json of its signoff run")
    parser.add_argument("files", nargs="+", help="markdown files whose results table is rewritten")
    args = parser.parse_args(argv)
    try:
        text = table(args.run)
        for path in args.files:
            write_between(path, text)
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
