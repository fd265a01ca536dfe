#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)

PORTS = [f"S{k}" for k in range(1, 64)] + ["B3", "B2", "B1", "B0", "BD"]

# GRID (nm)
PITCH_X = 12000
PITCH_Y = 26500
TRACK_BASE = 8800  # first bus track above the element origin
TRACK_PITCH = 500
TRACK_WIDTH = 300
TRUNK_START = -7000  # centre of the first trunk, left of the edge straps
TRUNK_PITCH = 1200
TRUNK_WIDTH = 600

# ELEMENT (nm, element origin at the lower left of its diffusion)
WIDTH = 5000
SOURCE = (0, 900)
GATE_VBN = (900, 6100)  # L = 5.2
GATE_VCAS = (6600, 7100)  # L = 0.5
DRAIN = (7100, 8000)
CONTACT = 170
STUB_X = (2350, 2650)
DRAIN_PAD = (8100, 8400)

# ROW RAILS (nm, relative to the element origin)
RAIL_AVSS = (-800, 600)
RAIL_VBN = (2500, 4500)
RAIL_VCAS = (6700, 7000)
SHIELD_AVSS = (-1600, 200)  # met2, above the top track of the channel below

# GAP STRAPS (nm, relative to the element origin, right of the element)
STRAP_AVSS = (6800, 8800)
STRAP_VBN = (9200, 9800)
STRAP_VCAS = (10200, 10800)


def um(value):
    return value / 1000


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x_center, y_center, size):
    half = size // 2
    rect(cell, layer, x_center - half, y_center - half, x_center + half, y_center + half)


def cut_starts(low, high, size, pitch):
    count = (high - low - size) // pitch + 1
    span = (count - 1) * pitch + size
    start = low + (high - low - span) // 10 * 5
    return [start + index * pitch for index in range(count)]


def cut_row(cell, layer, x0, x1, y_center, size, pitch):
    for x in cut_starts(x0, x1, size, pitch):
        rect(cell, layer, x, y_center - size // 2, x + size, y_center + size // 2)


def cut_column(cell, layer, x_center, y0, y1, size, pitch):
    for y in cut_starts(y0, y1, size, pitch):
        rect(cell, layer, x_center - size // 2, y, x_center + size // 2, y + size)


# MAP
def read_map(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"draw_array: cannot read map {path}: {error}")
    if not rows or set(rows[0]) != {"row", "col", "source", "port"}:
        raise SystemExit(f"draw_array: {path} is not a map with columns row,col,source,port")
    placement = {}
    for line, entry in enumerate(rows, start=2):
        try:
            position = (int(entry["row"]), int(entry["col"]))
        except (TypeError, ValueError):
            raise SystemExit(f"draw_array: {path}:{line}: unreadable position")
        if entry["port"] not in PORTS:
            raise SystemExit(f"draw_array: {path}:{line}: unknown port {entry['port']!r}")
        if position in placement:
            raise SystemExit(f"draw_array: {path}:{line}: position {position} given twice")
        placement[position] = entry["port"]
    rows_count = max(row for row, _ in placement)
    columns_count = max(col for _, col in placement)
    if len(placement) != rows_count * columns_count or min(min(p) for p in placement) != 1:
        raise SystemExit(f"draw_array: {path} does not fill a {rows_count} x {columns_count} grid from (1, 1)")
    return placement, rows_count, columns_count


# CELLS
def unit_cell():
    cell = gdstk.Cell("dac_array_unit")

    # Diffusion and implants
    rect(cell, DIFF, 0, SOURCE[0], WIDTH, DRAIN[1])
    rect(cell, NSDM, -125, -200, WIDTH + 125, DRAIN[1] + 125)
    rect(cell, TAP, 0, -900, WIDTH, -400)
    rect(cell, PSDM, -125, -1025, WIDTH + 125, -200)

    # Gates, extended right to their contacts
    rect(cell, POLY, -200, GATE_VBN[0], 6300, GATE_VBN[1])
    rect(cell, POLY, -200, GATE_VCAS[0], 6300, GATE_VCAS[1])
    cut_column(cell, LICON, 5685, 1125, 5875, CONTACT, 340)
    cut(cell, LICON, 5685, 6850, CONTACT)
    rect(cell, NPC, 5480, 1025, 5890, 7035)
    rect(cell, LI, 5520, 1125, 6250, 5875)
    rect(cell, LI, 5520, 6685, 6250, 7015)

    # Source, tap, inner node and drain contacts
    # Magic cannot hold a first-metal contact that partly covers a diffusion contact,
    # so every mcon sits on local interconnect clear of the licons
    for y_center in (-650, 450, 6350, 7550):
        cut_row(cell, LICON, 200, WIDTH - 200, y_center, CONTACT, 340)
    rect(cell, LI, 125, -815, WIDTH - 125, 615)
    rect(cell, LI, 125, 6185, WIDTH - 125, 6515)
    rect(cell, LI, 125, 7385, WIDTH - 125, 8500)
    cut_row(cell, MCON, 80, WIDTH - 80, -200, CONTACT, 360)
    cut_row(cell, MCON, 80, WIDTH - 80, 8250, CONTACT, 360)
    rect(cell, MET1, 100, RAIL_AVSS[0], WIDTH - 100, RAIL_AVSS[1])
    rect(cell, MET1, 100, DRAIN_PAD[0], WIDTH - 100, DRAIN_PAD[1])
    return cell


def element_cell(unit):
    cell = gdstk.Cell("dac_array_element")
    cell.add(gdstk.Reference(unit))
    cut_column(cell, MCON, 6075, RAIL_VBN[0] + 100, RAIL_VBN[1] - 100, CONTACT, 360)
    cut(cell, MCON, 6075, 6850, CONTACT)
    rect(cell, MET1, 5930, RAIL_VBN[0], 6220, RAIL_VBN[1])
    rect(cell, MET1, 5930, RAIL_VCAS[0], 6220, RAIL_VCAS[1])
    return cell


def dummy_cell(unit):
    # Both gates, the inner node and the drain are tied to the source in local interconnect,
    # so the row rails pass over a dummy without touching it
    cell = gdstk.Cell("dac_array_dummy")
    cell.add(gdstk.Reference(unit))
    rect(cell, LI, 5520, -815, 5850, 8500)
    rect(cell, LI, 4800, -815, 5850, 615)
    rect(cell, LI, 4800, 6185, 5850, 6515)
    rect(cell, LI, 4800, 7385, 5850, 8500)
    return cell


# ARRAY
def draw(placement, rows_count, columns_count, top_name="dac_array"):
    unit = unit_cell()
    element = element_cell(unit)
    dummy = dummy_cell(unit)
    top = gdstk.Cell(top_name)
    ports = [port for port in PORTS if port in set(placement.values())]
    trunk_x = {port: TRUNK_START - index * TRUNK_PITCH for index, port in enumerate(ports)}

    def origin(row, col):
        return col * PITCH_X, (rows_count + 1 - row) * PITCH_Y

    # Elements and dummy ring
    for row in range(rows_count + 2):
        for col in range(columns_count + 2):
            x, y = origin(row, col)
            top.add(gdstk.Reference(element if (row, col) in placement else dummy, (um(x), um(y))))

    # Row rails
    left = -PITCH_X + STRAP_AVSS[0] - 500
    right = (columns_count + 2) * PITCH_X
    for row in range(rows_count + 2):
        y = origin(row, 0)[1]
        rect(top, MET1, left, y + RAIL_AVSS[0], right, y + RAIL_AVSS[1])
        rect(top, MET2, left, y + SHIELD_AVSS[0], right, y + SHIELD_AVSS[1])
        if 1 <= row <= rows_count:
            rect(top, MET1, PITCH_X, y + RAIL_VBN[0], right, y + RAIL_VBN[1])
            rect(top, MET1, PITCH_X, y + RAIL_VCAS[0], right, y + RAIL_VCAS[1])

    # Gap straps and their via stacks
    # VBN and VCAS are strapped only in the two gaps right of the last active column,
    # because every other gap is crossed by bus tracks that would couple into the bias
    bottom = -1500
    ceiling = (rows_count + 2) * PITCH_Y + 1000
    for col in range(-1, columns_count + 2):
        x = col * PITCH_X
        feed = col >= columns_count
        rect(top, MET3, x + STRAP_AVSS[0], bottom, x + STRAP_AVSS[1], ceiling)
        if feed:
            rect(top, MET3, x + STRAP_VBN[0], bottom, x + STRAP_VBN[1], ceiling)
            rect(top, MET3, x + STRAP_VCAS[0], bottom, x + STRAP_VCAS[1], ceiling)
        for row in range(rows_count + 2):
            y = origin(row, 0)[1]
            for x_center in (x + 7300, x + 7800, x + 8300):
                cut(top, VIA1, x_center, y - 100, 150)
                cut(top, VIA2, x_center, y - 100, 200)
                cut(top, VIA3, x_center, y + 13000, 200)
            if feed and 1 <= row <= rows_count:
                rect(top, MET2, x + STRAP_VBN[0], y + 3200, x + STRAP_VBN[1], y + 3800)
                cut(top, VIA1, x + 9500, y + 3500, 150)
                cut(top, VIA2, x + 9500, y + 3500, 200)
                rect(top, MET2, x + STRAP_VCAS[0], y + RAIL_VCAS[0], x + STRAP_VCAS[1], y + RAIL_VCAS[1])
                cut(top, VIA1, x + 10500, y + 6850, 150)
                cut(top, VIA2, x + 10500, y + 6850, 200)

    # AVSS plane
    rect(top, MET4, left, bottom, right, ceiling)

    # Bus tracks, one per column in each row channel, and the trunks at the left edge
    lowest = {}
    for (row, col), port in placement.items():
        x, y = origin(row, col)
        track = y + TRACK_BASE + (col - 1) * TRACK_PITCH
        center = track + TRACK_WIDTH // 2
        rect(top, MET1, x + STUB_X[0], y + DRAIN_PAD[0] + 100, x + STUB_X[1], track + TRACK_WIDTH + 100)
        cut(top, VIA1, x + (STUB_X[0] + STUB_X[1]) // 2, center, 150)
        rect(top, MET2, trunk_x[port] - 300, track, x + STUB_X[1] + 100, track + TRACK_WIDTH)
        cut(top, VIA2, trunk_x[port], center, 200)
        lowest[port] = min(lowest.get(port, track), track)
    for port in ports:
        x = trunk_x[port]
        rect(top, MET3, x - TRUNK_WIDTH // 2, lowest[port] - 200, x + TRUNK_WIDTH // 2, ceiling)

    # Port labels
    labels = {port: trunk_x[port] for port in ports}
    labels["AVSS"] = -PITCH_X + (STRAP_AVSS[0] + STRAP_AVSS[1]) // 2
    labels["VBN"] = (columns_count + 1) * PITCH_X + (STRAP_VBN[0] + STRAP_VBN[1]) // 2
    labels["VCAS"] = (columns_count + 1) * PITCH_X + (STRAP_VCAS[0] + STRAP_VCAS[1]) // 2
    for name, x in labels.items():
        rect(top, MET3_PIN, x - 150, ceiling - 600, x + 150, ceiling - 300)
        top.add(gdstk.Label(name, (um(x), um(ceiling - 450)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, element, dummy, unit)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the unit current-source array from its map.")
    parser.add_argument("--map", default="build/array/dac_array.map")
    parser.add_argument("--out", default="build/array/dac_array.gds")
    parser.add_argument("--cell", default="dac_array")
    args = parser.parse_args(argv)

    placement, rows_count, columns_count = read_map(args.map)
    library = draw(placement, rows_count, columns_count, args.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"draw_array: {rows_count} x {columns_count} elements with a dummy ring written to {args.out}")


if __name__ == "__main__":
    sys.exit(main())
