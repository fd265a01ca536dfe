#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class PlotError(Exception):
    pass


def read_columns(path, names):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != names:
                raise PlotError(f"{path} does not have the columns {','.join(names)}")
            rows = list(reader)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def values(rows, name, path, allow_blank=False):
    result = []
    for line, row in enumerate(rows, start=2):
        text = row[name]
        if allow_blank and text == "":
            result.append(float("nan"))
            continue
        try:
            result.append(float(text))
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{line}: unparsed {name}") from None
    return result


def plot_linearity(source, target):
    rows = read_columns(source, ["seed", "code", "inl_lsb", "dnl_lsb"])
    codes = values(rows, "code", source)
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    inl_axis.plot(codes, values(rows, "inl_lsb", source), linewidth=0.8)
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_title(f"Model, seed {rows[0]['seed']} at the INL 99th percentile")
    dnl_axis.plot(codes, values(rows, "dnl_lsb", source, allow_blank=True), linewidth=0.8)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    for axis in (inl_axis, dnl_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    plt.close(figure)


def plot_spectrum(source, target):
    rows = read_columns(source, ["seed", "bin", "frequency_mhz", "level_dbc"])
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(values(rows, "frequency_mhz", source), values(rows, "level_dbc", source), linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"Model, 10 MHz tone at 100 MS/s, seed {rows[0]['seed']}")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's INL, DNL and 10 MHz spectrum.")
    parser.add_argument("--dir", required=True, help="run folder of model/run_model.py")
    parser.add_argument("--out", help="folder for the PNG files (default: the run folder)")
    args = parser.parse_args(argv)
    source = Path(args.dir)
    target = Path(args.out) if args.out else source
    try:
        target.mkdir(parents=True, exist_ok=True)
        plot_linearity(source / "inl_dnl.csv", target / "model_inl_dnl.png")
        plot_spectrum(source / "spectrum_10m.csv", target / "model_spectrum_10m.png")
    except PlotError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
