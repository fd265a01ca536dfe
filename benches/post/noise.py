import argparse
import os
import sys
from pathlib import Path

import numpy as np

import measure

FREQUENCIES = {"1m": 1e6, "10m": 10e6}
FREQUENCY_TOLERANCE = 1e-6
CODES = (512, 1023)

# The kit's poly resistor must give 4kTR within this ratio, or the analysis has lost device noise
CHECK_TOLERANCE = 0.02


def read_spectrum(path, columns):
    """Rows of a wrdata file keyed by frequency, with the named columns in order."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"missing noise file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no data rows")

    header = [measure.column_key(name) for name in lines[0].split()]
    wanted = ["frequency", *columns]
    if header != wanted:
        raise measure.MeasureError(f"{path}: header is {' '.join(header)}, expected {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unparsed line") from None
        if len(row) != len(wanted) or not np.all(np.isfinite(row)):
            raise measure.MeasureError(f"{path}:{number}: {len(row)} fields or a non-finite value")
        rows.append(row)
    return np.array(rows)


def at_frequency(rows, frequency, path):
    match = np.flatnonzero(np.abs(rows[:, 0] / frequency - 1.0) < FREQUENCY_TOLERANCE)
    if len(match) != 1:
        raise measure.MeasureError(f"{path}: no single point at {frequency:g} Hz")
    return rows[match[0], 1:]


def density_figures(rows, code, path):
    figures = {}
    for label, frequency in FREQUENCIES.items():
        (density,) = at_frequency(rows, frequency, path)
        if not density > 0.0:
            raise measure.MeasureError(f"{path}: noise density {density:g} at {frequency:g} Hz is not positive")
        figures[f"noise_{code}_{label}_pa"] = density * 1e12
    return figures


def check_ratio(rows, path):
    """Worst ratio of the check resistor's noise to 4kTR over the frequencies read."""
    ratios = []
    for frequency in FREQUENCIES.values():
        density, expected = at_frequency(rows, frequency, path)
        if not expected > 0.0:
            raise measure.MeasureError(f"{path}: expected 4kTR density {expected:g} is not positive")
        ratios.append(density / expected)
    worst = max(ratios, key=lambda ratio: abs(ratio - 1.0))
    if abs(worst - 1.0) > CHECK_TOLERANCE:
        raise measure.MeasureError(f"the load resistor's noise is {worst:.4g} times 4kTR, so the .noise run "
                                   "does not count device noise")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output current noise density of the held DC state")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the noise files and run.log (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def figures():
        if not args.dir:
            raise measure.MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
        run_dir = Path(args.dir)
        measure.check_run_log(run_dir / "run.log")

        check_path = run_dir / "noise_check.dat"
        result = {"load_noise_ratio": check_ratio(read_spectrum(check_path, ["onoise_spectrum", "expected"]),
                                                  check_path)}
        for code in CODES:
            path = run_dir / f"noise_{code}.dat"
            result.update(density_figures(read_spectrum(path, ["onoise_spectrum"]), code, path))
        return result

    return measure.run(figures)


if __name__ == "__main__":
    sys.exit(main())
