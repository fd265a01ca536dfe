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

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_MAP = ROOT / "build" / "array" / "dac_array.map"
MODEL_SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "dac_model.sv"]

SEED_COUNT = 500
SEED_BASE = 20100   # numpy seeds are (SEED_BASE, seed) for seed 1..500
MEASURED_LABEL = 0  # element block of the measured currents, no gradient
SEQUENTIAL_INL_LSB = 4.0
FRACTION = 0.99
TONES = {"10m": 103, "1m": 11}
TRANSIENT_NEIGHBOURS = 11   # lowest settled SFDR seeds of each tone rerun in transient
STAIRCASE_CODES = np.arange(64) * 16
END_MARKER = "end of model run"
ICARUS_SECONDS = 600

SCALAR_KEYS = ("avdd_v", "load_ohm", "unit_current_ua", "unit_sigma_ratio",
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

    required = ("corner",) + SCALAR_KEYS + ("element_currents_ua", "transistor_staircase_v")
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

    staircase = params["transistor_staircase_v"]
    if not isinstance(staircase, list) or len(staircase) != len(STAIRCASE_CODES):
        count = len(staircase) if isinstance(staircase, list) else "no list of"
        raise ModelError(f"transistor_staircase_v has {count} values, expected {len(STAIRCASE_CODES)}")
    checked["transistor_staircase_v"] = [
        number(value, f"transistor_staircase_v[{index}]") for index, value in enumerate(staircase)]
    return checked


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


# SEEDS

class Array:
    def __init__(self, rows, columns, buses):
        self.rows = rows
        self.columns = columns
        self.buses = buses
        self.x, self.y = linearity.element_centres(rows, columns)
        self.row_major = linearity.row_major_buses(rows, columns)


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
    lines = [f"seed {label} {mode}"]
    for index in range(array.rows.size):
        lines.append(f"{array.rows[index]} {array.columns[index]} {BUS_NAMES[array.buses[index]]} "
                     f"{mismatch[index]:.10e} {gradient[index]:.10e}")
    return "\n".join(lines) + "\n"


# ICARUS

def write_model_parameters(path, params):
    path.write_text("".join(f"{key} {params[key]!r}\n" for key in MODEL_PARAMETER_KEYS))


def compile_model(work):
    binary = work / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in MODEL_SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=ICARUS_SECONDS)
    except FileNotFoundError:
        raise ModelError("iverilog not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError("iverilog did not finish") from None
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"the model did not compile; see {work / 'compile.log'}")
    return binary


def run_model(binary, work, name, parameters, blocks):
    elements = work / f"{name}_elements.txt"
    results = work / f"{name}_results.txt"
    elements.write_text("".join(blocks))
    results.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+params={parameters}", f"+elements={elements}",
               f"+out={results}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=ICARUS_SECONDS)
    except FileNotFoundError:
        raise ModelError("vvp not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the {name} run did not finish") from None
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the {name} run failed (exit {result.returncode}); see {log}")
    if "FATAL" in result.stdout + result.stderr or "ERROR" in result.stdout + result.stderr:
        raise ModelError(f"the {name} run reported an error; see {log}")
    records = parse_results(results, len(blocks))

    # Tens of megabytes a corner, and the fixed seeds write them again
    elements.unlink()
    results.unlink()
    return records


def parse_results(path, blocks):
    """Records by kind: dc by label, tone by (label, cycles), transient by
    (label, cycles, phase_ns), alternate by (label, lower, upper) with its period count."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ModelError(f"the model wrote no results file {path}") from None
    if not lines or not lines[-1].startswith(END_MARKER):
        raise ModelError(f"{path} does not reach its end marker")
    if lines[-1] != f"{END_MARKER}, {blocks} blocks":
        raise ModelError(f"{path} ends with '{lines[-1]}', expected {blocks} blocks")

    key_counts = {"dc": 1, "tone": 2, "transient": 3, "alternate": 4}
    records = {kind: {} for kind in key_counts}
    for line_number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        kind = fields[0] if fields else ""
        if kind not in key_counts:
            raise ModelError(f"{path}:{line_number}: unknown record")
        keys = fields[1:1 + key_counts[kind]]
        try:
            key = tuple(float(field) if kind == "transient" and index == 2 else int(field)
                        for index, field in enumerate(keys))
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
        if values.size != CODE_COUNT:
            raise ModelError(f"{path}:{line_number}: {values.size} values in a {kind} record, "
                             f"expected {CODE_COUNT}")
        records[kind][key[0] if kind == "dc" else key] = values
    return records


# FIGURES

def agreement_rms(model_staircase, transistor_staircase):
    errors = []
    for values in (model_staircase, transistor_staircase):
        try:
            _, error = linearity.measure.endpoint_errors(STAIRCASE_CODES, np.asarray(values))
        except linearity.measure.MeasureError as failure:
            raise ModelError(f"staircase: {failure}") from None
        errors.append(error)
    return float(np.sqrt(np.mean((errors[0] - errors[1]) ** 2)))


def seed_at_level(labels, values, level):
    matches = [label for label, value in zip(labels, values) if value == level]
    if not matches:
        raise ModelError(f"no seed has the level {level}")
    return matches[0]


def transient_sfdr(records, label, cycles):
    """Lowest SFDR over the sampling phases of one seed's transient tone, with its record."""
    figures = [(linearity.sfdr_dbc(values, cycles), values)
               for (seed, tone, _), values in records["transient"].items()
               if seed == label and tone == cycles]
    if not figures:
        raise ModelError(f"seed {label} has no transient record of the {cycles}-cycle tone")
    return min(figures, key=lambda figure: figure[0])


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


def run(params_path, work, map_path):
    params = read_params(params_path)
    array = Array(*read_map(map_path))
    work.mkdir(parents=True, exist_ok=True)
    parameters = work / "model_params.txt"
    write_model_parameters(parameters, params)
    binary = compile_model(work)
    sigma = params["unit_sigma_ratio"]
    labels = list(range(1, SEED_COUNT + 1))

    # SETTLED RUN
    blocks = [element_block(array, MEASURED_LABEL, "settled", measured_errors(array, params),
                            np.zeros(array.rows.size))]
    gradient_only, row_major_only = [], []
    for label in labels:
        mismatch, gradient, row_major = seed_errors(array, label, sigma)
        blocks.append(element_block(array, label, "settled", mismatch, gradient))
        gradient_only.append(gradient)
        row_major_only.append(row_major)
    settled = run_model(binary, work, "settled", parameters, blocks)

    try:
        staircases = np.array([settled["dc"][label] for label in labels])
    except KeyError as missing:
        raise ModelError(f"the settled run has no dc record of seed {missing}") from None
    inl_worst, dnl_worst = linearity.worst_linearity(staircases)
    inl_level = linearity.level_met_by(inl_worst, FRACTION, "higher")
    dnl_level = linearity.level_met_by(dnl_worst, FRACTION, "higher")
    gradient_inl, _ = linearity.worst_linearity(
        linearity.outp_current_staircase(np.array(gradient_only), array.buses))
    row_major_inl, _ = linearity.worst_linearity(
        linearity.outp_current_staircase(np.array(row_major_only), array.buses))

    if MEASURED_LABEL not in settled["dc"]:
        raise ModelError("the settled run has no record of the measured currents")
    agreement = agreement_rms(settled["dc"][MEASURED_LABEL][STAIRCASE_CODES],
                              params["transistor_staircase_v"])

    settled_sfdr = {}
    for name, cycles in TONES.items():
        try:
            settled_sfdr[name] = np.array([linearity.sfdr_dbc(settled["tone"][(label, cycles)], cycles)
                                           for label in labels])
        except KeyError as missing:
            raise ModelError(f"the settled run has no tone record {missing}") from None

    # TRANSIENT RUN
    # Every seed runs through the settled model. The seeds with the lowest
    # settled SFDR of either tone, which hold the 1st percentile and its
    # neighbours, run again through the transient model at eight phases per
    # clock, and each takes its lowest figure. The seed at the DNL 99th
    # percentile runs every alternating-code step.
    transient_labels = set()
    for name in TONES:
        order = np.argsort(settled_sfdr[name], kind="stable")
        transient_labels.update(labels[index] for index in order[:TRANSIENT_NEIGHBOURS])
    dnl_label = seed_at_level(labels, dnl_worst, dnl_level)
    blocks = []
    for label in sorted(transient_labels | {dnl_label}):
        mismatch, gradient, _ = seed_errors(array, label, sigma)
        if label in transient_labels:
            blocks.append(element_block(array, label, "transient", mismatch, gradient))
        if label == dnl_label:
            blocks.append(element_block(array, label, "alternate", mismatch, gradient))
    transient = run_model(binary, work, "transient", parameters, blocks)

    sfdr_levels, sfdr_records, notes = {}, {}, []
    for name, cycles in TONES.items():
        combined = settled_sfdr[name].copy()
        records = {label: settled["tone"][(label, cycles)] for label in labels}
        for index, label in enumerate(labels):
            if label in transient_labels:
                figure, values = transient_sfdr(transient, label, cycles)
                if figure < combined[index]:
                    combined[index] = figure
                    records[label] = values
        settled_level = linearity.level_met_by(settled_sfdr[name], FRACTION, "lower")
        combined_level = linearity.level_met_by(combined, FRACTION, "lower")
        sfdr_levels[name] = min(settled_level, combined_level)
        level_label = seed_at_level(labels, combined, combined_level)
        sfdr_records[name] = (level_label, records[level_label])
        notes.append(f"sfdr_{name}: settled 1st percentile {settled_level:.3f} dBc, with the transient "
                     f"seeds {combined_level:.3f} dBc, set by seed {level_label}")

    _, _, dc_dnl = linearity.endpoint_inl_dnl(settled["dc"][dnl_label])
    spectral_error = float(np.max(np.abs(spectral_dnl(transient, dnl_label) - dc_dnl)))

    # PLOT DATA
    inl_label = seed_at_level(labels, inl_worst, inl_level)
    _, inl, dnl = linearity.endpoint_inl_dnl(settled["dc"][inl_label])
    write_plot_data(work, inl_label, inl, dnl, *sfdr_records["10m"])

    notes += [f"corner: {params['corner']}",
              f"seeds: {SEED_COUNT}, numpy seeds ({SEED_BASE}, 1..{SEED_COUNT})",
              f"transient seeds: {' '.join(map(str, sorted(transient_labels)))}",
              f"alternating-code seed (DNL 99th percentile): {dnl_label}",
              f"INL 99th percentile seed: {inl_label}"]
    (work / "summary.txt").write_text("\n".join(notes) + "\n")

    return {
        "inl_p99_lsb": inl_level,
        "dnl_p99_lsb": dnl_level,
        "sfdr_10m_dbc": sfdr_levels["10m"],
        "sfdr_1m_dbc": sfdr_levels["1m"],
        "agreement_rms_lsb": agreement,
        "inl_gradient_p99_lsb": linearity.level_met_by(gradient_inl, FRACTION, "higher"),
        "inl_rowmajor_p99_lsb": linearity.level_met_by(row_major_inl, FRACTION, "higher"),
        "spectral_step_error_lsb": spectral_error,
        "unit_sigma_ratio": sigma,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the DAC model over 500 seeds at one corner.")
    parser.add_argument("--params", required=True, help="parameters of the corner (JSON)")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--map", default=str(DEFAULT_MAP), help=f"array map (default {DEFAULT_MAP})")
    args = parser.parse_args(argv)
    try:
        figures = run(Path(args.params), Path(args.work).resolve(), Path(args.map))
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
