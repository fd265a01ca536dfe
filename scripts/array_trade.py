#!/usr/bin/env python3
import argparse
import csv
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import model_bench  # noqa: E402

# DRAWN GEOMETRY (um), as array/draw_array.py draws today's array
TRUNK_START = 1.5           # first trunk's distance from the active cells
TRUNK_PITCH = 0.9
STUB_X = 2.5                # drain stub from the element origin
TRUNK_DROP = 3.0            # lowest point of a trunk above its lowest element's origin
CHANNEL_HEIGHT = 11.7       # track channel and shield rails above the element band
PIN_HEIGHT = 2.0
PORTS = [f"S{k}" for k in range(1, 64)] + ["B3", "B2", "B1", "B0", "BD"]
UNARY = [f"S{k}" for k in range(1, 64)]

TODAY_TRIAL = "today"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_iref_high"]
MARGINS = ["source", "cascode", "switch"]
FIGURES = ["unit_sigma_ratio", "inl_p99_lsb", "ccom_pf", "sfdr_10m_dbc", "switch_gain"] + \
    [f"{device}_margin_{code}_v" for device in MARGINS for code in (0, 1023)]


class TradeError(Exception):
    pass


@dataclass(frozen=True)
class Outline:
    pitch_x: float
    pitch_y: float
    centre_trunks: bool = False

    def channel(self):
        """Width of the trunk channel between columns 16 and 17, zero with the trunks at the left edge."""
        return 2 * TRUNK_START + len(PORTS) * TRUNK_PITCH if self.centre_trunks else 0.0


# MAP

def read_map(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TradeError(f"cannot read map {path}: {error}") from None
    if not rows or set(rows[0]) != {"row", "col", "source", "port"}:
        raise TradeError(f"{path} is not a map with columns row,col,source,port")
    placement = {}
    for entry in rows:
        try:
            position = (int(entry["row"]), int(entry["col"]))
        except (TypeError, ValueError):
            raise TradeError(f"{path}: unreadable position {entry}") from None
        if entry["port"] not in PORTS:
            raise TradeError(f"{path}: unknown port {entry['port']!r}")
        placement[position] = entry["port"]
    if len(placement) != 1024:
        raise TradeError(f"{path} places {len(placement)} elements, not 1024")
    return placement


# TRACK LENGTHS

def bus_lengths(placement, outline):
    """Met2 track, met3 track and trunk length of each bus in um.

    Odd columns run on met2 and even ones on met3. With the trunks at the left
    edge every track runs left to its trunk; with a trunk channel between
    columns 16 and 17 each half runs to the channel."""
    rows = max(row for row, _ in placement)
    half = max(col for _, col in placement) // 2
    channel = outline.channel()
    ports = [port for port in PORTS if port in set(placement.values())]
    if outline.centre_trunks:
        start = (half + 1) * outline.pitch_x + TRUNK_START
        trunk_x = {port: start + index * TRUNK_PITCH for index, port in enumerate(ports)}
    else:
        trunk_x = {port: -TRUNK_START - index * TRUNK_PITCH for index, port in enumerate(ports)}

    lengths = {port: [0.0, 0.0, 0.0] for port in ports}
    lowest = {}
    for (row, col), port in placement.items():
        x = col * outline.pitch_x + (channel if col > half else 0.0) + STUB_X
        lengths[port][0 if col % 2 else 1] += abs(x - trunk_x[port])
        lowest[port] = max(lowest.get(port, row), row)  # the lowest element has the highest row
    ceiling = (rows + 1) * outline.pitch_y + outline.pitch_y - CHANNEL_HEIGHT + PIN_HEIGHT
    for port in ports:
        origin = (rows + 1 - lowest[port]) * outline.pitch_y
        lengths[port][2] = ceiling - origin - TRUNK_DROP
    return {port: tuple(values) for port, values in lengths.items()}


# CAPACITANCE PER UM

def bus_wiring(netlist_text):
    """Extracted capacitance of each bus to everything else, and between each pair of buses, in F."""
    totals = {port: 0.0 for port in PORTS}
    pairs = {}
    try:
        for line, fields in model_bench.array_lines(netlist_text):
            if not fields[0].lower().startswith("c"):
                continue
            value = model_bench.spice_value(fields[3]) if len(fields) > 3 else None
            if value is None or not 0.0 <= value < 1e-9:
                raise TradeError(f"unparsed capacitor line: {line}")
            ends = [node for node in fields[1:3] if node in totals]
            for node in ends:
                totals[node] += value
            if len(ends) == 2:
                key = tuple(sorted(ends))
                pairs[key] = pairs.get(key, 0.0) + value
    except model_bench.BenchError as error:
        raise TradeError(str(error)) from None
    return totals, pairs


def fit_capacitance(totals, pairs, lengths):
    """Capacitance per um of trunk and of track, from today's extraction.

    A trunk's own part is its coupling to the two trunks beside it, and all
    the rest of a bus's capacitance is taken to grow with its track length.
    The stubs and via stacks, which do not grow, are counted with the tracks,
    so a longer trial's estimate errs high."""
    missing = [bus for bus in UNARY if totals.get(bus, 0.0) <= 0.0 or bus not in lengths]
    if missing:
        raise TradeError(f"no capacitance or length for {', '.join(missing[:5])}")
    trunk_values, track_values = [], []
    for bus in UNARY:
        index = PORTS.index(bus)
        beside = [PORTS[other] for other in (index - 1, index + 1) if 0 <= other < len(PORTS)]
        trunk = sum(pairs.get(tuple(sorted((bus, other))), 0.0) for other in beside) * 2 / len(beside)
        track_length = lengths[bus][0] + lengths[bus][1]
        if trunk <= 0.0 or track_length <= 0.0:
            raise TradeError(f"bus {bus} has no trunk coupling or no track")
        trunk_values.append(trunk / lengths[bus][2])
        track_values.append((totals[bus] - trunk) / track_length)
    return {"track_f_per_um": float(np.mean(track_values)), "trunk_f_per_um": float(np.mean(trunk_values)),
            "track_spread": float(np.std(track_values) / np.mean(track_values))}


def unary_mean(fit, lengths, track_factor=1.0):
    """Mean unary bus capacitance in F, with the tracks' capacitance per um scaled by track_factor."""
    values = [track_factor * fit["track_f_per_um"] * (lengths[bus][0] + lengths[bus][1])
              + fit["trunk_f_per_um"] * lengths[bus][2] for bus in UNARY]
    return float(np.mean(values))


def bus_scale(fit, today, trial, track_factor=1.0):
    """Trial bus wiring over today's, both from the same fit."""
    return unary_mean(fit, trial, track_factor) / unary_mean(fit, today)


# TRIALS

def trial_arguments(trial):
    out = []
    if trial.get("unit"):
        out.append(f"--trial-unit {trial['unit']}")
    if trial.get("switch_length"):
        out.append(f"--switch-length {trial['switch_length']}")
    out.append(f"--bus-scale {trial['bus_scale']:.4f}")
    out.append(f"--pitch {trial['pitch']}")
    return " ".join(out)


def read_trials(path):
    try:
        trials = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TradeError(f"cannot read trials {path}: {error}") from None
    for name, trial in trials.items():
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise TradeError(f"trial name {name!r} is not lower case letters, digits and underscores")
        for key in ("pitch_x", "pitch_y"):
            if not isinstance(trial.get(key), (int, float)) or trial[key] <= 0:
                raise TradeError(f"trial {name} has no positive {key}")
    return trials


def resolve(trials, fit, placement):
    today = bus_lengths(placement, Outline(7.0, 20.5))
    resolved = {}
    for name, trial in trials.items():
        outline = Outline(trial["pitch_x"], trial["pitch_y"], trial.get("centre_trunks", False))
        lengths = bus_lengths(placement, outline)
        channel = outline.channel()
        resolved[name] = dict(trial,
                              bus_scale=bus_scale(fit, today, lengths, trial.get("track_factor", 1.0))
                              * trial.get("bus_margin", 1.0),
                              pitch=f"{outline.pitch_x:g},{outline.pitch_y:g}" + (f",{channel:g}" if channel else ""),
                              width_um=32 * outline.pitch_x + channel,
                              height_um=32 * outline.pitch_y,
                              track_um=float(np.mean([sum(lengths[bus][:2]) for bus in UNARY])),
                              trunk_um=float(np.mean([lengths[bus][2] for bus in UNARY])))
    return resolved


# RESULTS

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([a-z0-9_]+)\s*=\s*{model_bench.NUMBER}\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def corner_figures(run_dir, corner):
    log = Path(run_dir) / "spec" / "model_trial" / corner / "command.log"
    try:
        figures = read_figures(log.read_text())
    except OSError:
        raise TradeError(f"no model run at {corner} in {run_dir}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TradeError(f"the run at {corner} in {run_dir} printed no {', '.join(missing)}")
    return figures


def least_margin(figures, device):
    """Least Vds - Vdsat of a device group at codes 0 and 1023."""
    return worst([figures[f"{device}_margin_{code}_v"] for code in (0, 1023)], False)


def worst(values, higher_is_worse):
    """Worst of the corner values: the highest when higher is worse, else the lowest."""
    if not values:
        raise TradeError("no values to pick the worst of")
    return max(values) if higher_is_worse else min(values)


def verdict(figures, today_ccom_pf=1.06, inl_max=0.3, sfdr_min=60.0, sfdr_margin=3.0):
    """Whether a trial may be chosen: INL and SFDR at every corner, and C_com above today's only with the margin."""
    inl = worst([figures[corner]["inl_p99_lsb"] for corner in figures], True)
    sfdr = worst([figures[corner]["sfdr_10m_dbc"] for corner in figures], False)
    ccom = figures["ss_hot"]["ccom_pf"]
    reasons = []
    if inl > inl_max:
        reasons.append(f"INL {inl:.3f} LSB")
    if sfdr < sfdr_min:
        reasons.append(f"SFDR {sfdr:.1f} dBc")
    if ccom > today_ccom_pf and sfdr < sfdr_min + sfdr_margin:
        reasons.append(f"C_com {ccom:.3f} pF with SFDR {sfdr:.1f} dBc")
    return not reasons, reasons


# COMMANDS

def command_fit(args):
    placement = read_map(args.map)
    totals, pairs = bus_wiring(Path(args.netlist).read_text())
    lengths = bus_lengths(placement, Outline(7.0, 20.5))
    fit = fit_capacitance(totals, pairs, lengths)
    fit["measured_unary_mean_f"] = float(np.mean([totals[bus] for bus in UNARY]))
    fit["estimated_unary_mean_f"] = unary_mean(fit, lengths)
    fit["track_um"] = float(np.mean([sum(lengths[bus][:2]) for bus in UNARY]))
    fit["trunk_um"] = float(np.mean([lengths[bus][2] for bus in UNARY]))
    Path(args.out).write_text(json.dumps(fit, indent=1) + "\n")
    for key, value in fit.items():
        print(f"{key} = {value:.6g}")
    return 0


def command_plan(args):
    fit = json.loads(Path(args.fit).read_text())
    resolved = resolve(read_trials(args.trials), fit, read_map(args.map))
    Path(args.out).write_text(json.dumps(resolved, indent=1) + "\n")
    for name, trial in resolved.items():
        print(f"{name}: {trial_arguments(trial)}  ({trial['width_um']:.0f} x {trial['height_um']:.0f} um, "
              f"tracks {trial['track_um']:.0f} um, trunk {trial['trunk_um']:.0f} um)")
    return 0


def run_trial(trial, name, out, jobs):
    command = ["signoff", "sim", "benches/trade.toml", "model_trial", "--corner", ",".join(CORNERS),
               "-j", str(jobs), "-D", f"trial={trial_arguments(trial)}", "--out", str(Path(out) / name)]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def command_run(args):
    plan = json.loads(Path(args.plan).read_text())
    if args.trial not in plan:
        raise TradeError(f"no trial {args.trial} in {args.plan}")
    return run_trial(plan[args.trial], args.trial, args.out, args.jobs)


def command_all(args):
    """Today's array first, whose extraction gives the capacitance per um, then every other trial."""
    out = Path(args.out)
    trials = read_trials(args.trials)
    if TODAY_TRIAL not in trials or set(trials[TODAY_TRIAL]) - {"pitch_x", "pitch_y"}:
        raise TradeError(f"{args.trials} needs a trial {TODAY_TRIAL} with today's pitch alone")
    today = {"bus_scale": 1.0, "pitch": f"{trials[TODAY_TRIAL]['pitch_x']:g},{trials[TODAY_TRIAL]['pitch_y']:g}"}
    status = run_trial(today, TODAY_TRIAL, out / "runs", args.jobs)
    fit_args = argparse.Namespace(netlist=out / "runs" / TODAY_TRIAL / "spec" / "model_trial" / "tt" / "cells.spice",
                                  map=args.map, out=out / "fit.json")
    command_fit(fit_args)
    command_plan(argparse.Namespace(trials=args.trials, fit=out / "fit.json", map=args.map, out=out / "plan.json"))
    for name in trials:
        if name != TODAY_TRIAL:
            status = run_trial(json.loads((out / "plan.json").read_text())[name], name, out / "runs", args.jobs) or status
    command_table(argparse.Namespace(plan=out / "plan.json", out=out / "runs", write=out / "table.md"))
    return status


def pitch_text(pitch):
    values = pitch.split(",")
    text = f"{values[0]} x {values[1]}"
    return text + (f", channel {values[2]}" if len(values) > 2 else "")


def command_table(args):
    plan = json.loads(Path(args.plan).read_text())
    lines = ["| trial | corner | unit sigma (%) | INL p99 (LSB) | C_com (pF) | SFDR 10 MHz (dBc) | 1 + A "
             "| least margin of source, cascode, switch (mV) |", "|---|---|---|---|---|---|---|---|"]
    summary = ["| trial | unit W x L (um) | pitch (um) | outline (um) | area (mm2) | aspect | bus scale "
               "| worst INL p99 (LSB) | worst SFDR (dBc) | C_com at ss_hot (pF) | verdict |",
               "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in plan:
        run_dir = Path(args.out) / name
        figures = {corner: corner_figures(run_dir, corner) for corner in CORNERS}
        for corner in CORNERS:
            f = figures[corner]
            lines.append(f"| {name} | {corner} | {100 * f['unit_sigma_ratio']:.3f} | {f['inl_p99_lsb']:.3f} "
                         f"| {f['ccom_pf']:.3f} | {f['sfdr_10m_dbc']:.1f} | {f['switch_gain']:.1f} "
                         f"| {', '.join(f'{1000 * least_margin(f, device):.0f}' for device in MARGINS)} |")
        chosen, reasons = verdict(figures)
        trial = plan[name]
        unit = trial.get("unit", "5,5.2").split(",")
        summary.append(f"| {name} | {unit[0]} x {unit[1]} | {pitch_text(trial['pitch'])} "
                       f"| {trial['width_um']:.0f} x {trial['height_um']:.0f} "
                       f"| {trial['width_um'] * trial['height_um'] * 1e-6:.3f} "
                       f"| {trial['height_um'] / trial['width_um']:.2f} | {trial['bus_scale']:.3f} "
                       f"| {worst([f['inl_p99_lsb'] for f in figures.values()], True):.3f} "
                       f"| {worst([f['sfdr_10m_dbc'] for f in figures.values()], False):.1f} "
                       f"| {figures['ss_hot']['ccom_pf']:.3f} "
                       f"| {'may be chosen' if chosen else 'fails: ' + ', '.join(reasons)} |")
    text = "\n".join(summary + [""] + lines) + "\n"
    print(text, end="")
    if getattr(args, "write", None):
        Path(args.write).write_text(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Array trade study on the model bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="capacitance per um of track from today's extracted array")
    fit.add_argument("--netlist", required=True)
    fit.add_argument("--map", required=True)
    fit.add_argument("--out", required=True)
    plan = commands.add_parser("plan", help="bus scale, pitch and outline of every trial")
    plan.add_argument("--trials", required=True)
    plan.add_argument("--fit", required=True)
    plan.add_argument("--map", required=True)
    plan.add_argument("--out", required=True)
    run = commands.add_parser("run", help="one trial on the model bench at every corner")
    run.add_argument("--plan", required=True)
    run.add_argument("--trial", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("-j", "--jobs", type=int, default=3)
    table = commands.add_parser("table", help="figures of every trial")
    table.add_argument("--plan", required=True)
    table.add_argument("--out", required=True)
    every = commands.add_parser("all", help="every trial from today's extraction on, then the table")
    every.add_argument("--trials", required=True)
    every.add_argument("--map", required=True)
    every.add_argument("--out", required=True)
    every.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    handlers = {"fit": command_fit, "plan": command_plan, "run": command_run, "table": command_table,
                "all": command_all}
    try:
        return handlers[args.command](args)
    except (TradeError, model_bench.BenchError) as error:
        print(f"array_trade: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
