import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

LENGTHS_UM = (0.15, 0.5, 1.05, 2.0, 5.2)
WIDTH_UM = 5.0
VDS_V = 0.9
VGS_STOP_V = 1.8
VGS_STEP_V = 0.01
VDD = 1.8
FANOUTS = (1, 4)
PARAMETERS = ("id", "gm", "gds", "vdsat", "vth")

# ngspice reports pfet id, vdsat and vth as magnitudes, and the pfet gate is driven to -VG,
# so both tables read the same way
DEVICE_PREFIXES = {"nfet_01v8": "xn", "pfet_01v8": "xp"}

DEVICE_FIELDS = ["l_um", "w_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_id_per_v",
                 "vdsat_v", "vth_v", "gds_id_per_v"]
INVERTER_FIELDS = ["fanout", "rise_delay_ps", "fall_delay_ps",
                   "rise_transition_ps", "fall_transition_ps"]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LOG_FAILURES = re.compile(r"^.*\b(error|singular matrix|timestep too small)\b.*$",
                          re.IGNORECASE | re.MULTILINE)


class TableError(Exception):
    pass


# DECKS

def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"missing model library {library}")
    return library


def probe(prefix, index, kind, parameter):
    return f"@m.{prefix}{index}.msky130_fd_pr__{kind}[{parameter}]"


def diffusion(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def device_deck(library):
    lines = ["gm/ID sweep of nfet_01v8 and pfet_01v8",
             f".lib {library} tt",
             ".temp 27",
             "",
             "* BIAS",
             "* The pfets sit with source and bulk at 0 V and their drain and gate below it",
             f"VD dn 0 {VDS_V}",
             f"VDP dp 0 {-VDS_V}",
             "VG gn 0 0",
             "EG gp 0 gn 0 -1",
             "",
             "* DEVICES"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"XN{index} dn gn 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH_UM} l={length} {diffusion(WIDTH_UM)}")
        lines.append(f"XP{index} dp gp 0 0 sky130_fd_pr__pfet_01v8 w={WIDTH_UM} l={length} {diffusion(WIDTH_UM)}")

    probes = [probe(prefix, index, kind, parameter)
              for kind, prefix in DEVICE_PREFIXES.items() for index in range(len(LENGTHS_UM)) for parameter in PARAMETERS]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(probes)}",
              f"dc VG 0 {VGS_STOP_V} {VGS_STEP_V}",
              f"wrdata devices.dat {' '.join(probes)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def inverter_deck(library):
    lines = ["Minimum inverter delay at fan-out 1 and 4",
             f".lib {library} tt",
             ".temp 27",
             "",
             ".subckt inverter a y vdd vss",
             "XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42",
             ".ends inverter",
             "",
             f"VDD vdd 0 {VDD}",
             f"VIN src 0 PULSE(0 {VDD} 0.2n 20p 20p 1n 2n)"]
    for fanout in FANOUTS:
        lines += ["",
                  f"* FAN-OUT {fanout}",
                  f"* Two stages at the same fan-out give the device under test a fan-out {fanout} input edge",
                  f"XA{fanout} src a{fanout} vdd 0 inverter",
                  f"XB{fanout} a{fanout} in{fanout} vdd 0 inverter",
                  f"XDUT{fanout} in{fanout} out{fanout} vdd 0 inverter"]
        for k in range(1, fanout):
            lines.append(f"XA{fanout}L{k} a{fanout} na{fanout}l{k} vdd 0 inverter")
            lines.append(f"XB{fanout}L{k} in{fanout} nb{fanout}l{k} vdd 0 inverter")
        for k in range(fanout):
            lines.append(f"XLOAD{fanout}L{k} out{fanout} nl{fanout}l{k} vdd 0 inverter")

    nodes = " ".join(f"v(in{fanout}) v(out{fanout})" for fanout in FANOUTS)
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran 1p 2.4n 0 1p",
              f"wrdata inverter.dat {nodes}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION

def run_ngspice(deck, workdir):
    workdir = Path(workdir)
    log = workdir / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).name)], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode}, see {log}")
    match = LOG_FAILURES.search(text)
    if match:
        raise TableError(f"{log}: '{match.group(0).strip()}'")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing data file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated column name in header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    key = name.lower()
    if key not in data:
        raise TableError(f"missing column {name}")
    return data[key]


# DEVICE TABLES

def device_rows(data, kind):
    if kind not in DEVICE_PREFIXES:
        raise TableError(f"unknown device {kind}")
    prefix = DEVICE_PREFIXES[kind]
    vgs = column(data, "v-sweep")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("gate sweep does not rise")

    rows = []
    for index, length in enumerate(LENGTHS_UM):
        values = {parameter: column(data, probe(prefix, index, kind, parameter))
                  for parameter in PARAMETERS}
        current = values["id"]
        vdsat = values["vdsat"]
        if np.any(current <= 0) or np.any(values["gm"] <= 0) or np.any(vdsat <= 0):
            raise TableError(f"{kind} L {length}: drain current, gm or Vdsat of the wrong sign")
        for k in range(len(vgs)):
            rows.append({
                "l_um": length,
                "w_um": WIDTH_UM,
                "vds_v": VDS_V,
                "vgs_v": vgs[k],
                "id_ua_per_um": current[k] * 1e6 / WIDTH_UM,
                "gm_id_per_v": values["gm"][k] / current[k],
                "vdsat_v": vdsat[k],
                "vth_v": values["vth"][k],
                "gds_id_per_v": values["gds"][k] / current[k],
            })
    return rows


# INVERTER TABLE

def crossing(time, values, level, rising, start=None):
    """Time of the first crossing of level in one direction at or after start."""
    if start is None:
        start = time[0]
    above = values >= level
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if rising and not above[k - 1] and above[k] or not rising and above[k - 1] and not above[k]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            when = time[k - 1] + fraction * (time[k] - time[k - 1])
            if when >= start:
                return float(when)
    direction = "rising" if rising else "falling"
    raise TableError(f"no {direction} crossing of {level:g} V after {start * 1e9:g} ns")


def edge(time, values, rising, start, vdd):
    """Mid-supply crossing time and 20-80 % transition time of one edge."""
    middle = crossing(time, values, 0.5 * vdd, rising, start)
    first, last = (0.2, 0.8) if rising else (0.8, 0.2)
    begin = crossing(time, values, first * vdd, rising, start)
    end = crossing(time, values, last * vdd, rising, begin)
    if not begin <= middle <= end:
        raise TableError("edge is not monotonic")
    return middle, end - begin


def inverter_row(time, vin, vout, fanout, vdd=VDD):
    input_rise, _ = edge(time, vin, True, time[0], vdd)
    output_fall, fall_transition = edge(time, vout, False, input_rise, vdd)
    input_fall, _ = edge(time, vin, False, input_rise, vdd)
    output_rise, rise_transition = edge(time, vout, True, input_fall, vdd)
    return {
        "fanout": fanout,
        "rise_delay_ps": (output_rise - input_fall) * 1e12,
        "fall_delay_ps": (output_fall - input_rise) * 1e12,
        "rise_transition_ps": rise_transition * 1e12,
        "fall_transition_ps": fall_transition * 1e12,
    }


def inverter_rows(data):
    time = column(data, "time")
    return [inverter_row(time, column(data, f"v(in{fanout})"), column(data, f"v(out{fanout})"), fanout)
            for fanout in FANOUTS]


# OUTPUT

def write_csv(path, rows, fields):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if isinstance(value, int) else f"{value:.6g}"
                             for key, value in row.items()})


def build(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    library = model_library()
    (out / ".spiceinit").write_text(SPICEINIT)

    for name in ("devices.dat", "inverter.dat"):
        (out / name).unlink(missing_ok=True)
    (out / "devices.sp").write_text(device_deck(library))
    (out / "inverter.sp").write_text(inverter_deck(library))
    run_ngspice(out / "devices.sp", out)
    run_ngspice(out / "inverter.sp", out)

    devices = read_wrdata(out / "devices.dat")
    for kind in DEVICE_PREFIXES:
        write_csv(out / f"{kind}.csv", device_rows(devices, kind), DEVICE_FIELDS)
    write_csv(out / "inverter.csv", inverter_rows(read_wrdata(out / "inverter.dat")), INVERTER_FIELDS)


def main():
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables at tt, 27 C")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()
    try:
        build(args.out)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {', '.join(f'{kind}.csv' for kind in DEVICE_PREFIXES)} and inverter.csv in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
