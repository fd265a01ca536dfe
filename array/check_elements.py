#!/usr/bin/env python3
import argparse
import csv
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
from collections import Counter, defaultdict
from pathlib import Path

PORTS = [f"S{k}" for k in range(1, 64)] + ["B3", "B2", "B1", "B0", "BD"]
BINARY_PORTS = {"B3", "B2", "B1", "B0", "BD"}
MODEL = "sky130_fd_pr__nfet_01v8"

# Lines of a Magic .ext file that carry nothing the check needs
IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "node", "substrate", "attr", "cap"}


class Undecided(Exception):
    pass


# MAP
def read_map(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise Undecided(f"cannot read map {path}: {error}")
    if not lines or lines[0] != ["row", "col", "source", "port"]:
        raise Undecided(f"{path} does not start with the header row,col,source,port")

    placement = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row, col, source = (int(field) for field in fields[:3])
            port = fields[3]
        except (ValueError, IndexError):
            raise Undecided(f"{path}:{number}: unparsed map line {','.join(fields)!r}")
        if len(fields) != 4 or port not in PORTS:
            raise Undecided(f"{path}:{number}: unparsed map line {','.join(fields)!r}")
        if (source == 64) != (port in BINARY_PORTS) or (source != 64 and port != f"S{source}"):
            raise Undecided(f"{path}:{number}: source {source} cannot drive port {port}")
        if (row, col) in placement:
            raise Undecided(f"{path}:{number}: position ({row}, {col}) appears twice")
        placement[(row, col)] = port

    if not placement:
        raise Undecided(f"{path} places no element")
    rows = max(row for row, _ in placement)
    cols = max(col for _, col in placement)
    expected = {(row, col) for row in range(1, rows + 1) for col in range(1, cols + 1)}
    if set(placement) != expected:
        raise Undecided(f"{path} does not fill a {rows} x {cols} grid from (1, 1)")
    return placement, rows, cols


# EXTRACTION
def extract(gds, cell, work):
    magic = shutil.which("magic")
    if magic is None:
        raise Undecided("magic is not on the PATH")
    pdk = os.environ.get("PDK_ROOT")
    rcfile = Path(pdk or "", "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not pdk or not rcfile.is_file():
        raise Undecided(f"no sky130A Magic startup file at {rcfile} (is PDK_ROOT set?)")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise Undecided(f"no layout at {gds}")

    # Flatten first, so every device and every net name lands in one .ext file
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    ext = work / f"{flat}.ext"
    ext.unlink(missing_ok=True)
    script = work / "check_elements.tcl"
    script.write_text(
        f"gds read {{{gds}}}\n"
        f"if {{[lsearch [cellname list allcells] {{{cell}}}] < 0}} {{ puts stderr \"no cell {cell}\"; quit -noprompt }}\n"
        f"load {{{cell}}}\n"
        f"select top cell\n"
        f"flatten {flat}\n"
        f"load {flat}\n"
        f"extract no all\n"
        f"extract all\n"
        f"quit -noprompt\n"
    )
    log = work / "check_elements.magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
            cwd=work, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0 or not ext.is_file():
        raise Undecided(f"Magic did not extract {cell} from {gds} (see {log})")
    return ext


# NETLIST
def find(aliases, name):
    while aliases.get(name, name) != name:
        name = aliases[name]
    return name


def read_ext(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Undecided(f"cannot read extraction {path}: {error}")

    devices = []
    aliases = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            fields = shlex.split(line)
        except ValueError:
            raise Undecided(f"{path}:{number}: unparsed line {line!r}")
        keyword = fields[0]
        if keyword in IGNORED:
            continue
        if keyword == "port" and len(fields) >= 2:
            continue
        if keyword == "equiv" and len(fields) == 3:
            first, second = find(aliases, fields[1]), find(aliases, fields[2])
            if first != second:
                aliases[second] = first
            continue
        if keyword == "device":
            devices.append(parse_device(fields, f"{path}:{number}"))
            continue
        raise Undecided(f"{path}:{number}: unparsed line {line!r}")

    names = defaultdict(set)
    for name in list(aliases) + [name for device in devices for name in device["nets"]]:
        names[find(aliases, name)].add(name)
    for device in devices:
        device["nets"] = [frozenset(names[find(aliases, name)]) for name in device["nets"]]
    return devices


def parse_device(fields, where):
    # device msubckt MODEL llx lly urx ury l=L w=W "bulk" "gate" len attrs "drain or source" len attrs ...
    if len(fields) != 19 or fields[1] != "msubckt":
        raise Undecided(f"{where}: unparsed device line")
    if fields[2] != MODEL:
        raise Undecided(f"{where}: device {fields[2]} is not a {MODEL}")
    try:
        x, y = int(fields[3]), int(fields[4])
        sizes = dict(field.split("=", 1) for field in fields[7:9])
        length, width = int(sizes["l"]), int(sizes["w"])
        for index in (11, 14, 17):
            int(fields[index])
    except (ValueError, KeyError):
        raise Undecided(f"{where}: unparsed device line")
    bulk, gate, first, second = fields[9], fields[10], fields[13], fields[16]
    return {"x": x, "y": y, "size": (length, width), "nets": [bulk, gate, first, second], "where": where}


# SIMULATED NETLIST
def read_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Undecided(f"cannot read netlist {path}: {error}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    inside = False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword[0] == "x":
            if len(fields) < 6 or fields[5] != MODEL:
                raise Undecided(f"{path}: device {fields[0]} of {cell} is not a {MODEL}")
            devices.append(fields[1:5])
        elif inside and keyword[0] != "c":
            raise Undecided(f"{path}: unparsed line in {cell}: {line!r}")
    raise Undecided(f"{path} holds no complete subcircuit {cell}")


def compare_netlist(placement, rows, cols, devices):
    # The figure is this circuit's only if the netlist that the sign-off simulates has the same buses
    expected = Counter(placement.values())
    found = Counter(net for drain, _, source, _ in devices for net in (drain, source) if net in PORTS)
    gates = Counter(gate for _, gate, _, _ in devices)
    if len(devices) != 2 * (rows + 2) * (cols + 2):
        raise Undecided(f"the simulated netlist has {len(devices)} devices, the map needs {2 * (rows + 2) * (cols + 2)}")
    if found != expected or gates["VBN"] != rows * cols or gates["VCAS"] != rows * cols:
        raise Undecided("the simulated netlist does not load the buses, VBN and VCAS as the map does")


# GRID
def grid_positions(devices, rows, cols):
    sizes = Counter(device["size"] for device in devices)
    if len(sizes) != 2:
        raise Undecided(f"expected two device sizes (cascode and unit source), found {len(sizes)}")
    cascode_size = min(sizes, key=lambda size: size[0] / size[1])
    expected = (rows + 2) * (cols + 2)
    if sizes[cascode_size] != expected or len(devices) != 2 * expected:
        raise Undecided(f"expected {expected} cascodes and {expected} unit sources, found "
                        f"{sizes[cascode_size]} and {len(devices) - sizes[cascode_size]}")

    cascodes = [device for device in devices if device["size"] == cascode_size]
    sources = [device for device in devices if device["size"] != cascode_size]
    columns = sorted({device["x"] for device in devices})
    cascode_rows = sorted({device["y"] for device in cascodes}, reverse=True)
    source_rows = sorted({device["y"] for device in sources}, reverse=True)
    if len(columns) != cols + 2 or len(cascode_rows) != rows + 2 or len(source_rows) != rows + 2:
        raise Undecided(f"devices do not sit on a {rows + 2} x {cols + 2} grid "
                        f"({len(source_rows)} source rows, {len(cascode_rows)} cascode rows, {len(columns)} columns)")

    # Each unit source must sit beneath its own cascode and above the next row's cascode
    for row, (cascode_y, source_y) in enumerate(zip(cascode_rows, source_rows)):
        below = cascode_rows[row + 1] if row + 1 < len(cascode_rows) else None
        if not source_y < cascode_y or (below is not None and not source_y > below):
            raise Undecided(f"unit sources of grid row {row} are not beneath their cascodes")

    positions = {}
    for kind, group, row_list in (("cascode", cascodes, cascode_rows), ("source", sources, source_rows)):
        for device in group:
            key = (row_list.index(device["y"]), columns.index(device["x"]), kind)
            if key in positions:
                raise Undecided(f"two devices at grid row {key[0]}, column {key[1]}: {device['where']}")
            positions[key] = device
    return positions


# CHECK
def check(placement, rows, cols, devices):
    positions = grid_positions(devices, rows, cols)
    inner_use = Counter(net for device in devices for net in device["nets"][2:])
    misplaced = []
    elements = dummies = 0
    for row in range(rows + 2):
        for col in range(cols + 2):
            cascode = positions[(row, col, "cascode")]
            source = positions[(row, col, "source")]
            port = placement.get((row, col))
            if port is None:
                dummies += 1
                good = all("AVSS" in net for net in cascode["nets"] + source["nets"])
                found = "not tied to AVSS"
            else:
                elements += 1
                good, found = element_wiring(cascode, source, port, inner_use)
            if not good:
                misplaced.append((row, col, port or "dummy", found))
    return elements, dummies, misplaced


def element_wiring(cascode, source, port, inner_use):
    cascode_bulk, cascode_gate, *cascode_ends = cascode["nets"]
    source_bulk, source_gate, *source_ends = source["nets"]
    if "AVSS" not in cascode_bulk or "AVSS" not in source_bulk:
        return False, "bulk not on AVSS"
    if "VCAS" not in cascode_gate or "VBN" not in source_gate:
        return False, "gates not on VCAS and VBN"
    shared = set(cascode_ends) & set(source_ends)
    if len(shared) != 1:
        return False, "cascode not in series with its unit source"
    inner = shared.pop()
    if inner & set(PORTS + ["AVSS", "VBN", "VCAS"]) or inner_use[inner] != 2:
        return False, "inner node reaches other devices"
    drain = [net for net in cascode_ends if net != inner]
    ground = [net for net in source_ends if net != inner]
    if len(ground) != 1 or "AVSS" not in ground[0]:
        return False, "unit source not on AVSS"
    if len(drain) != 1 or port not in drain[0]:
        return False, "drain on " + (" ".join(sorted(drain[0])) if drain else "its own source")
    return True, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Confirm that every drawn element lands on the bus its map assigns.")
    parser.add_argument("--map", required=True)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gds", help="layout to extract with Magic")
    source.add_argument("--ext", help="flat Magic extraction already made")
    parser.add_argument("--netlist", help="netlist that the sign-off simulates, compared bus by bus")
    parser.add_argument("--cell", default="dac_array")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="folder for the extraction")
    args = parser.parse_args(argv)

    try:
        placement, rows, cols = read_map(args.map)
        if args.netlist:
            compare_netlist(placement, rows, cols, read_netlist(args.netlist, args.cell))
        if args.gds:
            with tempfile.TemporaryDirectory() as scratch:
                devices = read_ext(extract(args.gds, args.cell, args.work or scratch))
        else:
            devices = read_ext(args.ext)
        elements, dummies, misplaced = check(placement, rows, cols, devices)
    except Undecided as error:
        print(f"check_elements: cannot decide: {error}", file=sys.stderr)
        return 2

    for row, col, port, found in misplaced[:20]:
        print(f"misplaced: row {row} column {col} ({port}): {found}")
    print(f"elements_checked = {elements}")
    print(f"dummies_checked = {dummies}")
    print(f"misplaced_elements = {len(misplaced)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
