#!/usr/bin/env python3
import argparse
import csv
import json
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
from linearity import BUS_NAMES, BUS_WEIGHTS, CODE_COUNT, LinearityError  # noqa: E402

measure = linearity.measure

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_MAP = ROOT / "build" / "array" / "dac_array.map"
MODEL_SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "dac_model.sv"]

SEED_COUNT = 500
SEED_BASE = 20100   # numpy seeds are (SEED_BASE, seed) for seed 1..500
MEASURED_LABEL = 0  # element block of the measured currents, no gradient
NOMINAL_LABEL = 9000        # element block with no error at all, as the transistor tone bench
ROW_MAJOR_BASE = 1000       # seed k with its gradient scaled by row-major switching
QUADRATIC_BASE = 2000       # seed k with a quadratic gradient alone
LAYOUT_BASE = 3000          # seed k with the layout's element pattern in place of its gradient
LAYOUT_SEEDED_BASE = 4000   # seed k with its gradient and the layout's element pattern
SEQUENTIAL_INL_LSB = 4.0
FRACTION = 0.99
TONES = {"10m": 103, "1m": 11}
STAIRCASE_CODES = np.arange(64) * 16
# Codes 16k - 1 switch every binary bit, so with 16k they compare each major carry
HELDOUT_CODES = np.array([0] + [code for k in range(1, 64) for code in (16 * k - 1, 16 * k)] + [1023])
COMMON_BUSES = BUS_NAMES[:-1]   # BD steers to AVDD, so its common node moves no output
RECORD_LENGTH = 64
RECORD_CYCLES = 7
RECORD_PHASE = 0.03         # rad
HARMONICS = (2, 3, 5)
END_MARKER = "end of model run"
PATTERN_HEADER = ["row", "col", "source_mv", "current_ratio"]
PATTERN_MEAN_LIMIT = 1e-4   # current_ratio is taken against the mean of all 1024 elements

SCALAR_KEYS = ("avdd_v", "load_ohm", "load_zero_ohm", "unit_current_ua", "unit_sigma_ratio",
               "element_rout_ohm", "rout_reference_v", "step_delay_ns", "step_tau_ns")
MODEL_PARAMETER_KEYS = ("avdd_v", "load_ohm", "unit_current_ua", "element_rout_ohm",
                        "rout_reference_v", "step_delay_ns", "step_tau_ns")


class ModelError(Exception):
    pass


# PARAMETERS

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite: {value!r}")
    return float(value)


def read_pitch(text):
    """X pitch, Y pitch and channel width in um from "X,Y" or "X,Y,CHANNEL"."""
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise ModelError(f"pitch {text!r} is not X,Y or X,Y,CHANNEL in um") from None
    if len(values) not in (2, 3):
        raise ModelError(f"pitch {text!r} is not X,Y or X,Y,CHANNEL in um")
    if len(values) == 2:
        values.append(0.0)
    if not all(math.isfinite(value) for value in values) or min(values[:2]) <= 0.0 or values[2] < 0.0:
        raise ModelError(f"pitch {text!r} needs positive pitches and a channel of zero or more")
    return tuple(values)


def read_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read params file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"params file {path} is not JSON: {error}") from None
    if not isinstance(params, dict):
        raise ModelError(f"params file {path} does not hold an object")

    required = ("corner",) + SCALAR_KEYS + ("element_currents_ua", "common_node", "transistor_staircase_v",
                                            "transistor_heldout_v")
    missing = [key for key in required if key not in params]
    if missing:
        raise ModelError(f"params file {path} lacks {', '.join(missing)}")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ModelError("corner is not a name")

    checked = {"corner": params["corner"]}
    for key in SCALAR_KEYS:
        checked[key] = number(params[key], key)
        if key != "unit_sigma_ratio" and checked[key] <= 0.0:
            raise ModelError(f"{key} must be positive, not {checked[key]}")
    if not 0.0 <= checked["unit_sigma_ratio"] < 0.1:
        raise ModelError(f"unit_sigma_ratio of {checked['unit_sigma_ratio']} is not a fraction below 0.1")

    currents = params["element_currents_ua"]
    if not isinstance(currents, dict) or sorted(currents) != sorted(BUS_NAMES):
        raise ModelError("element_currents_ua must hold exactly the buses "
                         "S1..S63, B3, B2, B1, B0 and BD")
    checked["element_currents_ua"] = {}
    for bus, weight in zip(BUS_NAMES, BUS_WEIGHTS):
        values = currents[bus]
        if not isinstance(values, list) or len(values) != weight:
            count = len(values) if isinstance(values, list) else "no list of"
            raise ModelError(f"bus {bus} has {count} element currents, expected {weight}")
        checked["element_currents_ua"][bus] = [
            number(value, f"element_currents_ua {bus}[{index}]") for index, value in enumerate(values)]
        if min(checked["element_currents_ua"][bus]) <= 0.0:
            raise ModelError(f"bus {bus} has an element current that is not positive")

    draws = np.concatenate([checked["element_currents_ua"][bus] for bus in BUS_NAMES])
    mean = draws.mean()
    if abs(mean / checked["unit_current_ua"] - 1.0) > 1e-3:
        raise ModelError(f"unit_current_ua {checked['unit_current_ua']} is not the mean "
                         f"{mean:.6g} of the element currents")
    spread = draws.std(ddof=1) / mean
    if abs(spread - checked["unit_sigma_ratio"]) > 0.1 * spread + 1e-6:
        raise ModelError(f"unit_sigma_ratio {checked['unit_sigma_ratio']} is not the "
                         f"spread {spread:.4g} of the element currents")

    for key, codes in (("transistor_staircase_v", STAIRCASE_CODES), ("transistor_heldout_v", HELDOUT_CODES)):
        values = params[key]
        if not isinstance(values, list) or len(values) != len(codes):
            count = len(values) if isinstance(values, list) else "no list of"
            raise ModelError(f"{key} has {count} values, expected {len(codes)}")
        checked[key] = [number(value, f"{key}[{index}]") for index, value in enumerate(values)]

    checked["common_node"] = read_common_nodes(params["common_node"])
    return checked


def read_common_nodes(nodes):
    if not isinstance(nodes, dict) or sorted(nodes) != sorted(COMMON_BUSES):
        raise ModelError("common_node must hold exactly the buses S1..S63, B3, B2, B1 and B0")
    checked = {}
    for bus in COMMON_BUSES:
        node = nodes[bus]
        if not isinstance(node, dict) or "ccom_pf" not in node or "switch_gain" not in node:
            raise ModelError(f"common_node {bus} lacks ccom_pf or switch_gain")
        capacitance = number(node["ccom_pf"], f"common_node {bus} ccom_pf")
        gain = number(node["switch_gain"], f"common_node {bus} switch_gain")
        if not 0.0 <= capacitance < 100.0:
            raise ModelError(f"common_node {bus} has C_com {capacitance} pF, outside 0 to 100 pF")
        if not 1.0 <= gain < 1e4:
            raise ModelError(f"common_node {bus} has 1 + A of {gain}, outside 1 to 1e4")
        checked[bus] = {"ccom_pf": capacitance, "switch_gain": gain}
    return checked


def formula_record():
    """The tone record of the transistor tone bench, from its defining formula."""
    middle = (CODE_COUNT - 1) / 2.0
    samples = np.arange(RECORD_LENGTH)
    wave = middle + middle * np.sin(2.0 * math.pi * RECORD_CYCLES * samples / RECORD_LENGTH + RECORD_PHASE)
    return [int(code) for code in np.clip(np.round(wave), 0, CODE_COUNT - 1)]


def read_record(path):
    """The tone record from a code file of the benches, which lists its words without the pre-roll."""
    try:
        words, _ = measure.read_codes(path)
    except measure.MeasureError as error:
        raise ModelError(f"tone codes: {error}") from None
    numbers = [word["word"] for word in words]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise ModelError(f"tone codes: {path} does not list consecutive words")
    if len(words) != RECORD_LENGTH:
        raise ModelError(f"tone codes: {path} holds {len(words)} words, expected {RECORD_LENGTH}")
    codes = [word["code"] for word in words]
    if min(codes) < 0 or max(codes) >= CODE_COUNT:
        raise ModelError(f"tone codes: {path} holds a code outside 0..{CODE_COUNT - 1}")
    return codes


def read_map(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "col", "source", "port"]:
                raise ModelError(f"{path} is not a map with columns row,col,source,port")
            entries = list(reader)
    except OSError as error:
        raise ModelError(f"cannot read the array map {path}: {error.strerror}") from None
    rows, columns, buses = [], [], []
    for line, entry in enumerate(entries, start=2):
        try:
            row, column = int(entry["row"]), int(entry["col"])
        except (TypeError, ValueError):
            raise ModelError(f"{path}:{line}: unreadable position") from None
        if entry["port"] not in BUS_NAMES:
            raise ModelError(f"{path}:{line}: unknown port {entry['port']!r}")
        rows.append(row)
        columns.append(column)
        buses.append(BUS_NAMES.index(entry["port"]))
    positions = set(zip(rows, columns))
    full = {(row, column) for row in range(1, 33) for column in range(1, 33)}
    if positions != full or len(rows) != len(full):
        raise ModelError(f"{path} does not place every element of the 32 x 32 array once")
    buses = np.array(buses)
    if not np.array_equal(np.bincount(buses, minlength=len(BUS_NAMES)), BUS_WEIGHTS):
        raise ModelError(f"{path} does not give every bus its element count")
    return np.array(rows), np.array(columns), buses


def read_element_pattern(path, rows, columns):
    """current_ratio of every element, in the order of the map's rows and columns."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ModelError(f"cannot read the element pattern {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise ModelError(f"element pattern {path} is not a CSV file: {error}") from None
    # A generated file names its generator in comment lines above the header
    comments = 0
    while comments < len(lines) and lines[comments] and lines[comments][0].startswith("#"):
        comments += 1
    if comments == len(lines) or lines[comments] != PATTERN_HEADER:
        raise ModelError(f"element pattern {path} does not begin with the header {','.join(PATTERN_HEADER)}")

    ratios = {}
    for line, fields in enumerate(lines[comments + 1:], start=comments + 2):
        if len(fields) != len(PATTERN_HEADER):
            raise ModelError(f"{path}:{line}: {len(fields)} fields, expected {len(PATTERN_HEADER)}")
        try:
            position = (int(fields[0]), int(fields[1]))
            source_mv, ratio = float(fields[2]), float(fields[3])
        except ValueError:
            raise ModelError(f"{path}:{line}: unreadable row") from None
        if not (math.isfinite(source_mv) and math.isfinite(ratio)):
            raise ModelError(f"{path}:{line}: a value that is not finite")
        if ratio <= -1.0:
            raise ModelError(f"{path}:{line}: current_ratio {ratio} leaves the element no current")
        if position in ratios:
            raise ModelError(f"{path}:{line}: element ({position[0]}, {position[1]}) is given twice")
        ratios[position] = ratio

    positions = list(zip(np.asarray(rows).tolist(), np.asarray(columns).tolist()))
    extra = sorted(set(ratios) - set(positions))
    if extra:
        raise ModelError(f"element pattern {path} holds {len(extra)} positions outside the map, "
                         f"the first at {extra[0]}")
    missing = [position for position in positions if position not in ratios]
    if missing:
        raise ModelError(f"element pattern {path} lacks {len(missing)} elements of the map, "
                         f"the first at {missing[0]}")
    pattern = np.array([ratios[position] for position in positions])
    if abs(pattern.mean()) > PATTERN_MEAN_LIMIT:
        raise ModelError(f"current_ratio of {path} has the mean {pattern.mean():.3g}, "
                         "not zero as a ratio to the elements' mean minus 1")
    return pattern


# SEEDS

class Array:
    def __init__(self, rows, columns, buses, pitch=None):
        self.rows = rows
        self.columns = columns
        self.buses = buses
        self.x, self.y = linearity.element_centres(rows, columns, pitch)
        self.row_major = linearity.row_major_buses(rows, columns)
        # One element line each, with the two error fields left to fill
        self.element_format = "".join(f"{row} {column} {BUS_NAMES[bus]} %.10e %.10e\n"
                                      for row, column, bus in zip(rows.tolist(), columns.tolist(), buses.tolist()))


def seed_draws(seed, sigma, count):
    """Gradient angle and element mismatch of one seed."""
    generator = np.random.default_rng([SEED_BASE, seed])
    angle = generator.uniform(0.0, 2.0 * math.pi)
    return angle, generator.normal(0.0, sigma, count)


def scaled_gradients(array, angle, linear=1.0, quadratic=1.0):
    """The gradient scaled by sequential switching along its own axis, the
    same gradient scaled by row-major sequential switching, and the own-axis
    sequential bus of every element."""
    shape = linearity.gradient_shape(array.x, array.y, angle, linear, quadratic)
    sequential = linearity.sequential_buses(array.x, array.y, angle)
    own_axis = linearity.sequential_scale(shape, sequential, SEQUENTIAL_INL_LSB) * shape
    row_major = linearity.sequential_scale(shape, array.row_major, SEQUENTIAL_INL_LSB) * shape
    return own_axis, row_major, sequential


def seed_errors(array, seed, sigma):
    """Mismatch and gradient of one seed in units of I_LSB, and the gradient
    as row-major sequential switching would scale it."""
    angle, mismatch = seed_draws(seed, sigma, array.rows.size)
    gradient, row_major, _ = scaled_gradients(array, angle)
    return mismatch, gradient, row_major


def measured_errors(array, params):
    """Each bus's measured currents given to that bus's elements, in map order."""
    errors = np.empty(array.rows.size)
    currents = params["element_currents_ua"]
    for bus_index, bus in enumerate(BUS_NAMES):
        elements = np.flatnonzero(array.buses == bus_index)
        errors[elements] = np.array(currents[bus]) / params["unit_current_ua"] - 1.0
    return errors


def element_block(array, label, mode, mismatch, gradient):
    errors = np.column_stack((mismatch, gradient)).ravel().tolist()
    return f"seed {label} {mode}\n" + array.element_format % tuple(errors)


# VERILATOR

def write_model_parameters(path, params, common=True):
    """The model's parameter file. Without common, every C_com is zero."""
    lines = [f"{key} {params[key]!r}\n" for key in MODEL_PARAMETER_KEYS]
    for bus in COMMON_BUSES:
        node = params["common_node"][bus]
        capacitance = node["ccom_pf"] if common else 0.0
        lines.append(f"common_node {bus} {capacitance!r} {node['switch_gain']!r}\n")
    path.write_text("".join(lines))


def compile_model(work):
    # -O1 builds in about 9 CPU seconds and runs faster than the default -Os. Verilator has no x, so unknown
    # values are built as 0, the model's x tests never fire here and its NaN tests decide.
    folder = work / "verilator"
    binary = folder / "model_tb"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--x-assign", "0", "--x-initial", "0",
               "-CFLAGS", "-O1", "--top-module", "model_tb", "--Mdir", str(folder), "-o", binary.name]
    command += [str(source) for source in MODEL_SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("verilator not found") from None
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"the model did not compile; see {work / 'compile.log'}")
    return binary


def run_model(binary, work, name, parameters, blocks, record=None):
    elements = work / f"{name}_elements.txt"
    results = work / f"{name}_results.txt"
    elements.write_text("".join(blocks))
    results.unlink(missing_ok=True)
    command = [str(binary), f"+params={parameters}", f"+elements={elements}", f"+out={results}"]
    if record is not None:
        record_path = work / f"{name}_record.txt"
        record_path.write_text(f"{len(record)}\n" + "\n".join(str(code) for code in record) + "\n")
        command.append(f"+record={record_path}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"no model binary {binary}") from None
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the {name} run failed (exit {result.returncode}); see {log}")
    if "%Fatal" in result.stdout + result.stderr or "%Error" in result.stdout + result.stderr:
        raise ModelError(f"the {name} run reported an error; see {log}")
    records = parse_results(results, len(blocks))

    # Tens of megabytes a corner, and the fixed seeds write them again
    elements.unlink()
    results.unlink()
    return records


def parse_results(path, blocks):
    """Records by kind: dc by label, period by (label, cycles), record by
    label, alternate by (label, lower, upper) with its period count."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ModelError(f"the model wrote no results file {path}") from None
    if not lines or not lines[-1].startswith(END_MARKER):
        raise ModelError(f"{path} does not reach its end marker")
    if lines[-1] != f"{END_MARKER}, {blocks} blocks":
        raise ModelError(f"{path} ends with '{lines[-1]}', expected {blocks} blocks")

    key_counts = {"dc": 1, "period": 2, "record": 2, "alternate": 4}
    records = {kind: {} for kind in key_counts}
    for line_number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        kind = fields[0] if fields else ""
        if kind not in key_counts:
            raise ModelError(f"{path}:{line_number}: unknown record")
        keys = fields[1:1 + key_counts[kind]]
        try:
            key = tuple(int(field) for field in keys)
            values = np.array([float(field) for field in fields[1 + key_counts[kind]:]])
        except ValueError:
            raise ModelError(f"{path}:{line_number}: unparsed {kind} record") from None
        if len(key) != key_counts[kind]:
            raise ModelError(f"{path}:{line_number}: short {kind} record")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}:{line_number}: {kind} record holds a value that is not a number")

        if kind == "alternate":
            periods = key[3]
            if periods < 1 or values.size == 0 or values.size % (2 * periods):
                raise ModelError(f"{path}:{line_number}: alternate record does not hold whole periods")
            records[kind][key[:3]] = (values, periods)
            continue
        if kind == "record":
            if values.size != key[1]:
                raise ModelError(f"{path}:{line_number}: {values.size} values in a record of {key[1]}")
            records[kind][key[0]] = values
            continue
        if values.size != CODE_COUNT:
            raise ModelError(f"{path}:{line_number}: {values.size} values in a {kind} record, "
                             f"expected {CODE_COUNT}")
        records[kind][key[0] if kind == "dc" else key] = values
    return records


# FIGURES

def inl_p99(staircases):
    return linearity.level_met_by(linearity.worst_linearity(staircases)[0], FRACTION, "higher")


def pattern_inl(pattern, buses):
    """Endpoint INL in LSB of an element pattern alone, ideal element output resistance."""
    return linearity.endpoint_inl_dnl(linearity.outp_current_staircase(pattern, buses)[0])[1]


def layout_levels(binary, work, parameters, array, draws, pattern):
    """INL 99th percentiles of the seeds' mismatch with the layout's element
    pattern in place of their gradient, and with both. draws holds each
    label's mismatch and gradient."""
    blocks = []
    for label, (mismatch, gradient) in draws.items():
        blocks.append(element_block(array, LAYOUT_BASE + label, "settled", mismatch, pattern))
        blocks.append(element_block(array, LAYOUT_SEEDED_BASE + label, "settled", mismatch, gradient + pattern))
    records = run_model(binary, work, "layout", parameters, blocks)
    levels = {}
    for name, base in (("inl_p99_layout_lsb", LAYOUT_BASE), ("inl_p99_layout_seeded_lsb", LAYOUT_SEEDED_BASE)):
        levels[name] = inl_p99(np.array([record(records, "dc", base + label) for label in draws]))
    return levels


def endpoint_rms(codes, model_values, transistor_values, judged=None):
    """Rms difference in LSB of two staircases at the same codes, each taken
    against its own endpoint line through its lowest and highest code. judged
    picks the codes that count, all of them by default."""
    errors = []
    for values in (model_values, transistor_values):
        try:
            _, error = measure.endpoint_errors(codes, np.asarray(values, dtype=float))
        except measure.MeasureError as failure:
            raise ModelError(f"staircase: {failure}") from None
        errors.append(error)
    difference = errors[0] - errors[1]
    if judged is not None:
        difference = difference[judged]
    return float(np.sqrt(np.mean(difference ** 2)))


def agreement_rms(model_staircase, transistor_staircase):
    return endpoint_rms(STAIRCASE_CODES, model_staircase, transistor_staircase)


def heldout_rms(model_dc, transistor_heldout):
    """Held-out codes against the endpoint line through codes 0 and 1023, which are not judged."""
    model_dc = np.asarray(model_dc, dtype=float)
    if model_dc.size != CODE_COUNT:
        raise ModelError(f"the held-out prediction has {model_dc.size} codes, expected {CODE_COUNT}")
    inner = np.arange(1, HELDOUT_CODES.size - 1)
    return endpoint_rms(HELDOUT_CODES, model_dc[HELDOUT_CODES], transistor_heldout, inner)


def seed_at_level(labels, values, level):
    matches = [label for label, value in zip(labels, values) if value == level]
    if not matches:
        raise ModelError(f"no seed has the level {level}")
    return matches[0]


def tone_figures(samples, cycles):
    figures = {"sfdr_dbc": linearity.sfdr_dbc(samples, cycles)}
    for order in HARMONICS:
        figures[f"hd{order}_dbc"] = linearity.harmonic_dbc(samples, cycles, order)
    return figures


def spectral_dnl(records, label):
    steps = {(lower, upper): linearity.spectral_step(values, periods)
             for (seed, lower, upper), (values, periods) in records["alternate"].items() if seed == label}
    try:
        full_scale = steps[(0, CODE_COUNT - 1)]
        step_sizes = np.array([steps[(code, code + 1)] for code in range(CODE_COUNT - 1)])
    except KeyError as missing:
        raise ModelError(f"seed {label} lacks the alternating-code record {missing}") from None
    return step_sizes / (full_scale / (CODE_COUNT - 1)) - 1.0


def write_plot_data(work, inl_label, inl, dnl, sfdr_label, spectrum_samples):
    with open(work / "inl_dnl.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["seed", "code", "inl_lsb", "dnl_lsb"])
        for code in range(CODE_COUNT):
            writer.writerow([inl_label, code, f"{inl[code]:.6f}",
                             f"{dnl[code]:.6f}" if code < CODE_COUNT - 1 else ""])
    _, amplitude = linearity.one_sided_amplitude(spectrum_samples)
    fundamental = amplitude[TONES["10m"]]
    with open(work / "spectrum_10m.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["seed", "bin", "frequency_mhz", "level_dbc"])
        for index in range(1, amplitude.size):
            level = 20.0 * math.log10(max(amplitude[index], 1e-30) / fundamental)
            writer.writerow([sfdr_label, index, f"{index * 100.0 / CODE_COUNT:.5f}", f"{level:.3f}"])


def record(records, kind, key):
    try:
        return records[kind][key]
    except KeyError:
        raise ModelError(f"the model run has no {kind} record {key}") from None


def run(params_path, work, map_path, pattern_path, record_codes=None, pitch=None):
    params = read_params(params_path)
    array = Array(*read_map(map_path), pitch=pitch)
    pattern = read_element_pattern(pattern_path, array.rows, array.columns)
    tone_record = formula_record() if record_codes is None else read_record(record_codes)
    work.mkdir(parents=True, exist_ok=True)
    parameters = work / "model_params.txt"
    write_model_parameters(parameters, params)
    binary = compile_model(work)
    sigma = params["unit_sigma_ratio"]
    labels = list(range(1, SEED_COUNT + 1))
    zeros = np.zeros(array.rows.size)

    # SETTLED RUN
    # Every seed with the gradient as the specification scales it, then with
    # the row-major scale and with a quadratic gradient alone
    blocks = [element_block(array, MEASURED_LABEL, "settled", measured_errors(array, params), zeros),
              element_block(array, NOMINAL_LABEL, "settled", zeros, zeros)]
    gradient_only, row_major_only, draws = [], [], {}
    for label in labels:
        angle, mismatch = seed_draws(label, sigma, array.rows.size)
        gradient, row_major, _ = scaled_gradients(array, angle)
        quadratic = scaled_gradients(array, angle, linear=0.0, quadratic=1.0)[0]
        blocks.append(element_block(array, label, "settled", mismatch, gradient))
        blocks.append(element_block(array, ROW_MAJOR_BASE + label, "settled", mismatch, row_major))
        blocks.append(element_block(array, QUADRATIC_BASE + label, "settled", mismatch, quadratic))
        gradient_only.append(gradient)
        row_major_only.append(row_major)
        draws[label] = (mismatch, gradient)
    settled = run_model(binary, work, "settled", parameters, blocks)

    def staircases(base):
        return np.array([record(settled, "dc", base + label) for label in labels])

    inl_worst, dnl_worst = linearity.worst_linearity(staircases(0))
    inl_level = linearity.level_met_by(inl_worst, FRACTION, "higher")
    dnl_level = linearity.level_met_by(dnl_worst, FRACTION, "higher")
    row_major_level = inl_p99(staircases(ROW_MAJOR_BASE))
    quadratic_level = inl_p99(staircases(QUADRATIC_BASE))
    gradient_inl, _ = linearity.worst_linearity(
        linearity.outp_current_staircase(np.array(gradient_only), array.buses))
    row_major_inl, _ = linearity.worst_linearity(
        linearity.outp_current_staircase(np.array(row_major_only), array.buses))
    agreement = agreement_rms(record(settled, "dc", MEASURED_LABEL)[STAIRCASE_CODES],
                              params["transistor_staircase_v"])

    # LAYOUT PATTERN
    layout = layout_levels(binary, work, parameters, array, draws, pattern)

    # HELD-OUT CODES
    # The measured currents with the load of OUTN at code 0, so that nothing
    # of the prediction comes from another code's solution
    heldout_parameters = work / "model_params_heldout.txt"
    write_model_parameters(heldout_parameters, dict(params, load_ohm=params["load_zero_ohm"]))
    heldout = run_model(binary, work, "heldout", heldout_parameters, blocks[:1])
    heldout_figure = heldout_rms(record(heldout, "dc", MEASURED_LABEL), params["transistor_heldout_v"])

    # PERIOD INTEGRALS
    # Both tones of every seed, the tone bench's record with no element error,
    # and every alternating-code step of the seed at the DNL 99th percentile
    dnl_label = seed_at_level(labels, dnl_worst, dnl_level)
    blocks = [element_block(array, NOMINAL_LABEL, "periods", zeros, zeros),
              element_block(array, NOMINAL_LABEL, "record", zeros, zeros)]
    for label in labels:
        mismatch, gradient = draws[label]
        blocks.append(element_block(array, label, "periods", mismatch, gradient))
        if label == dnl_label:
            blocks.append(element_block(array, label, "alternate", mismatch, gradient))
    dynamic = run_model(binary, work, "periods", parameters, blocks, tone_record)

    sfdr_levels, sfdr_records, notes = {}, {}, []
    for name, cycles in TONES.items():
        figures = np.array([linearity.sfdr_dbc(record(dynamic, "period", (label, cycles)), cycles)
                            for label in labels])
        sfdr_levels[name] = linearity.level_met_by(figures, FRACTION, "lower")
        level_label = seed_at_level(labels, figures, sfdr_levels[name])
        sfdr_records[name] = (level_label, record(dynamic, "period", (level_label, cycles)))
        notes.append(f"sfdr_{name}: 1st percentile {sfdr_levels[name]:.3f} dBc from period integrals, "
                     f"set by seed {level_label}")
    nominal = {name: tone_figures(record(dynamic, "period", (NOMINAL_LABEL, cycles)), cycles)
               for name, cycles in TONES.items()}
    tone = tone_figures(record(dynamic, "record", NOMINAL_LABEL), RECORD_CYCLES)
    settled_tone = linearity.sfdr_dbc(record(settled, "dc", NOMINAL_LABEL)[tone_record], RECORD_CYCLES)

    _, _, dc_dnl = linearity.endpoint_inl_dnl(record(settled, "dc", dnl_label))
    spectral_error = float(np.max(np.abs(spectral_dnl(dynamic, dnl_label) - dc_dnl)))

    # PLOT DATA
    inl_label = seed_at_level(labels, inl_worst, inl_level)
    _, inl, dnl = linearity.endpoint_inl_dnl(record(settled, "dc", inl_label))
    write_plot_data(work, inl_label, inl, dnl, *sfdr_records["10m"])

    notes += [f"corner: {params['corner']}",
              f"seeds: {SEED_COUNT}, numpy seeds ({SEED_BASE}, 1..{SEED_COUNT})",
              f"element pattern: {pattern_path}",
              f"tone record: {'formula' if record_codes is None else record_codes}, "
              f"codes {' '.join(map(str, tone_record))}",
              f"alternating-code seed (DNL 99th percentile): {dnl_label}",
              f"INL 99th percentile seed: {inl_label}"]
    (work / "summary.txt").write_text("\n".join(notes) + "\n")

    return {
        "inl_p99_lsb": inl_level,
        "dnl_p99_lsb": dnl_level,
        "sfdr_10m_dbc": sfdr_levels["10m"],
        "sfdr_1m_dbc": sfdr_levels["1m"],
        "hd3_10m_dbc": nominal["10m"]["hd3_dbc"],
        "hd3_1m_dbc": nominal["1m"]["hd3_dbc"],
        "tone_sfdr_dbc": tone["sfdr_dbc"],
        "tone_hd2_dbc": tone["hd2_dbc"],
        "tone_hd3_dbc": tone["hd3_dbc"],
        "tone_hd5_dbc": tone["hd5_dbc"],
        "tone_settled_sfdr_dbc": settled_tone,
        "agreement_rms_lsb": agreement,
        "heldout_rms_lsb": heldout_figure,
        "inl_gradient_p99_lsb": linearity.level_met_by(gradient_inl, FRACTION, "higher"),
        "inl_rowmajor_p99_lsb": linearity.level_met_by(row_major_inl, FRACTION, "higher"),
        "inl_p99_rowmajor_lsb": row_major_level,
        "inl_p99_quadratic_lsb": quadratic_level,
        "inl_p99_layout_lsb": layout["inl_p99_layout_lsb"],
        "inl_p99_layout_seeded_lsb": layout["inl_p99_layout_seeded_lsb"],
        "layout_inl_lsb": float(np.max(np.abs(pattern_inl(pattern, array.buses)))),
        "element_pattern_spread": float(pattern.max() - pattern.min()),
        "spectral_step_error_lsb": spectral_error,
        "unit_sigma_ratio": sigma,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the DAC model over 500 seeds at one corner.")
    parser.add_argument("--params", required=True, help="parameters of the corner (JSON)")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--map", default=str(DEFAULT_MAP), help=f"array map (default {DEFAULT_MAP})")
    parser.add_argument("--element-pattern", required=True,
                        help="current of every element from the extracted layout (CSV row,col,source_mv,current_ratio)")
    parser.add_argument("--tone-codes", help="code file of the tone record (default: its formula)")
    parser.add_argument("--pitch", help="trial element pitch X,Y in um, and optionally the width of a channel "
                                        "between columns 16 and 17 (default: the drawn pitch)")
    args = parser.parse_args(argv)
    try:
        pitch = None if args.pitch is None else read_pitch(args.pitch)
        figures = run(Path(args.params), Path(args.work).resolve(), Path(args.map), Path(args.element_pattern),
                      None if args.tone_codes is None else Path(args.tone_codes), pitch)
    except (ModelError, LinearityError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"run_model: {cpu:.1f} CPU seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
