import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
STIM_DIR = ROOT / "benches" / "stim"

VBN_KICK_LIMIT_UV = 20.0
VCAS_KICK_LIMIT_MV = 2.0

# Any of these in run.log means the operating point or the transient is not trustworthy.
LOG_FAILURES = [
    re.compile(r"transient op (started|failed|finished)", re.IGNORECASE),
    re.compile(r"stepping failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
]


class MeasureError(Exception):
    pass


# INPUT FILES

def column_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    if match:
        key = match.group(1).strip()
    return key


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"empty waveform file {path}")

    names = [column_key(field) for field in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    key = column_key(name)
    if key not in waves:
        raise MeasureError(f"missing column {name}")
    return waves[key]


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing code file {path}")
    stop_ns = None
    body = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"#\s*stop_ns\s*=\s*(\S+)\s*", line)
        if match:
            try:
                stop_ns = float(match.group(1))
            except ValueError:
                raise MeasureError(f"{path}: unparsed stop_ns") from None
        elif line.strip() and not line.startswith("#"):
            body.append(line)
    if stop_ns is None:
        raise MeasureError(f"{path}: no stop_ns line")

    reader = csv.DictReader(body)
    if reader.fieldnames != ["word", "code", "edge_ns", "sample_ns"]:
        raise MeasureError(f"{path}: header is not word,code,edge_ns,sample_ns")
    words = []
    for row in reader:
        try:
            words.append({
                "word": int(row["word"]),
                "code": int(row["code"]),
                "edge": float(row["edge_ns"]) * 1e-9,
                "sample": float(row["sample_ns"]) * 1e-9,
            })
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: unparsed row {row}") from None
    if not words:
        raise MeasureError(f"{path}: no words")
    return words, stop_ns * 1e-9


def check_run_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing run log {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"empty run log {path}")
    for pattern in LOG_FAILURES:
        match = pattern.search(text)
        if match:
            raise MeasureError(f"{path}: '{match.group(0)}'")


# WAVEFORM ARITHMETIC

def value_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"t = {t * 1e9:g} ns is outside the waveform")
    return float(np.interp(t, time, values))


def window(time, values, start, stop):
    """Samples strictly inside (start, stop) plus interpolated end points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e9:g}..{stop * 1e9:g} ns is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, v


def crossing_time(time, positive, negative, start, stop):
    t, difference = window(time, positive - negative, start, stop)
    sign = np.sign(difference)
    nonzero = np.flatnonzero(sign)
    changes = nonzero[:-1][sign[nonzero[:-1]] != sign[nonzero[1:]]]
    if len(changes) != 1:
        raise MeasureError(f"{len(changes)} crossings in the window, expected one")
    first = changes[0]
    second = nonzero[np.searchsorted(nonzero, first) + 1]
    fraction = difference[first] / (difference[first] - difference[second])
    return t[first] + fraction * (t[second] - t[first])


def vdiff(waves):
    return column(waves, "outn") - column(waves, "outp")


def settled_values(waves, words):
    time = waves["time"]
    differential = vdiff(waves)
    return np.array([value_at(time, differential, word["sample"]) for word in words])


# FIGURES

def bias_kick(waves, words):
    time = waves["time"]
    sample = words[0]["sample"]
    vbn = column(waves, "xdut.vbn")
    vcas = column(waves, "xdut.vcas")
    vbn_kick_uv = (value_at(time, vbn, sample) - vbn[0]) * 1e6
    vcas_kick_mv = (value_at(time, vcas, sample) - vcas[0]) * 1e3
    if abs(vbn_kick_uv) > VBN_KICK_LIMIT_UV:
        raise MeasureError(f"VBN kick {vbn_kick_uv:.3f} uV exceeds {VBN_KICK_LIMIT_UV:g} uV")
    if abs(vcas_kick_mv) > VCAS_KICK_LIMIT_MV:
        raise MeasureError(f"VCAS kick {vcas_kick_mv:.4f} mV exceeds {VCAS_KICK_LIMIT_MV:g} mV")
    return {"vbn_kick_uv": vbn_kick_uv, "vcas_kick_mv": vcas_kick_mv}


def endpoint_errors(codes, values):
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    low = int(np.argmin(codes))
    high = int(np.argmax(codes))
    if codes[high] == codes[low]:
        raise MeasureError("run has a single code, no endpoint line")
    lsb = (values[high] - values[low]) / (codes[high] - codes[low])
    if not lsb > 0:
        raise MeasureError(f"output does not rise with the code (lsb = {lsb:g} V)")
    line = values[low] + lsb * (codes - codes[low])
    return lsb, (values - line) / lsb


def linearity(codes, values):
    lsb, errors = endpoint_errors(codes, values)
    worst = int(np.argmax(np.abs(errors)))
    figures = {
        "max_error_lsb": float(abs(errors[worst])),
        "lsb_mv": lsb * 1e3,
        "worst_code": int(codes[worst]),
    }
    return figures, errors


def mean_power_mw(waves, start, stop):
    time = waves["time"]
    power = -(column(waves, "avdd") * column(waves, "i(vavdd)")
              + column(waves, "dvdd") * column(waves, "i(vdvdd)"))
    t, p = window(time, power, start, stop)
    return float(np.trapezoid(p, t) / (stop - start)) * 1e3


# COMMAND LINE

def add_common_arguments(parser, bench):
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the waveform file and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--codes", default=str(STIM_DIR / f"{bench}.codes"))
    parser.add_argument("--dat", help=f"waveform file (default DIR/{bench}.dat)")


def check_reset(waves, first_edge, supply="dvdd"):
    # Gmin stepping can settle latches that were never reset into some state,
    # so a run only counts when RST_N held them through the operating point
    time = waves["time"]
    reset = column(waves, "rst_n")
    threshold = 0.5 * column(waves, supply)[0]
    if reset[0] > threshold:
        raise MeasureError("RST_N is high at the operating point, so no latch state is defined")
    if value_at(time, reset, first_edge) < threshold:
        raise MeasureError("RST_N is still low at the first judged edge")


def load_run(args, bench):
    if not args.dir:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    run_dir = Path(args.dir)
    check_run_log(run_dir / "run.log")
    words, stop = read_codes(args.codes)
    waves = read_waveforms(args.dat or run_dir / f"{bench}.dat")
    if waves["time"][-1] < words[-1]["sample"]:
        raise MeasureError("waveform ends before the last sample")
    check_reset(waves, words[0]["edge"])
    return words, stop, waves


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def run(measure):
    """Print every figure, or none of them when any step fails."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


# CLOCK PERIODS

def rising_crossings(time, positive, negative):
    """Every upward zero crossing of positive - negative, interpolated between time points."""
    difference = positive - negative
    index = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_integrals(time, values, bounds):
    """Trapezoidal integral over each interval between neighbouring bounds."""
    areas = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        t, v = window(time, values, start, stop)
        areas.append(np.trapezoid(v, t))
    return np.array(areas)
