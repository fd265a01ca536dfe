#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class TableError(Exception):
    pass


# INPUTS

def load_config(path, seen=None):
    path = ROOT / path if not Path(path).is_absolute() else Path(path)
    seen = seen or set()
    if path in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = {}
    corners = []
    for include in includes:
        sub_rows, sub_corners = load_config(include, seen)
        rows.update(sub_rows)
        corners += sub_corners
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec.get("about", spec["name"])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def read_values(path):
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row,where,value,unit header")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: unreadable value {record['value']!r}") from None
            values[(record["row"], record["where"])] = (value, record["unit"], record.get("netlist", ""))
    return values


def read_statuses(path):
    if not path.is_file():
        raise TableError(f"missing {path}")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: unparsed line {line!r}")
        statuses[cells[0]] = (cells[1], cells[7])
    return statuses


def read_figure(spec_dir, figure, corner):
    """A printed figure (BENCH.NAME) of one run, or None where the bench did not run at that corner."""
    bench, _, name = figure.partition(".")
    if not bench or not name:
        raise TableError(f"figure {figure!r} is not BENCH.NAME")
    log = spec_dir / bench / corner / "run.log"
    if not log.is_file():
        return None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(), flags=re.MULTILINE)
    if not found:
        raise TableError(f"{log} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise TableError(f"{log}: unreadable {name} {found[-1]!r}") from None


# TABLE

def table_lines(config, spec_dir, corners, figures=()):
    rows, known = load_config(config)
    missing = [corner for corner in corners if corner not in known]
    if missing:
        raise TableError("unknown corners: " + ", ".join(missing))
    values = read_values(spec_dir / "values.csv")
    statuses = read_statuses(spec_dir / "table.md")
    names = []
    for name, where in values:
        if where in corners and name not in names:
            names.append(name)
    if not names:
        raise TableError(f"no values at {', '.join(corners)} in {spec_dir}")
    lines = ["| row | limit | " + " | ".join(corners) + " | unit | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name in names:
        if rows.get(name) not in statuses:
            raise TableError(f"row {name} is not in {spec_dir / 'table.md'}")
        limit, status = statuses[rows[name]]
        cells = []
        unit = ""
        for corner in corners:
            if (name, corner) in values:
                value, unit, _ = values[(name, corner)]
                cells.append(f"{value:.4g}")
            else:
                cells.append("not run")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {unit} | {status} |")

    # PRINTED FIGURES
    for figure in figures:
        cells = []
        for corner in corners:
            value = read_figure(spec_dir, figure, corner)
            cells.append("not run" if value is None else f"{value:.4g}")
        if all(cell == "not run" for cell in cells):
            raise TableError(f"{figure} was not run at {', '.join(corners)} in {spec_dir}")
        lines.append(f"| {figure} | | " + " | ".join(cells) + " | | information |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown table of the crossing runs")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--spec", default="build/crossings/spec", help="spec folder of the signoff sim run")
    parser.add_argument("--corners", required=True, help="corners, comma separated")
    parser.add_argument("--figures", default="", help="printed figures as BENCH.NAME, comma separated")
    args = parser.parse_args(argv)
    figures = [f for f in args.figures.split(",") if f]
    try:
        lines = table_lines(args.config, Path(args.spec), [c for c in args.corners.split(",") if c], figures)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
