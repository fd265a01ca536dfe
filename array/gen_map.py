#!/usr/bin/env python3
import argparse
import csv
import itertools
import os
import sys

# ARRAY A
# Typed from Fig. 1 of "A 12-bit current steering DAC with 2-dimensional
# gradient-error tolerant switching scheme", rows top to bottom
ARRAY_A = (
    (16, 4, 8, 9, 14, 5, 11, 7, 15, 3, 6, 2, 1, 10, 12, 13),
    (3, 2, 1, 15, 8, 9, 10, 12, 5, 11, 13, 4, 16, 6, 7, 14),
    (6, 10, 7, 12, 1, 13, 4, 15, 8, 14, 16, 9, 11, 5, 2, 3),
    (5, 13, 11, 14, 2, 3, 16, 6, 7, 12, 10, 1, 9, 8, 4, 15),
    (13, 15, 5, 1, 4, 12, 6, 11, 14, 16, 8, 7, 10, 9, 3, 2),
    (9, 7, 4, 6, 3, 10, 8, 5, 1, 2, 12, 15, 13, 14, 11, 16),
    (12, 14, 3, 2, 7, 16, 13, 9, 10, 5, 11, 6, 4, 1, 15, 8),
    (10, 11, 16, 8, 15, 2, 1, 14, 9, 13, 4, 3, 7, 12, 5, 6),
    (15, 5, 12, 3, 9, 14, 7, 16, 6, 10, 2, 11, 8, 13, 1, 4),
    (8, 9, 13, 4, 12, 6, 15, 3, 16, 1, 14, 5, 2, 11, 10, 7),
    (1, 16, 14, 11, 10, 4, 2, 8, 13, 9, 7, 12, 3, 15, 6, 5),
    (7, 6, 2, 10, 11, 1, 5, 13, 4, 15, 3, 8, 12, 16, 14, 9),
    (11, 8, 15, 5, 13, 7, 12, 10, 3, 4, 9, 14, 6, 2, 16, 1),
    (14, 12, 9, 7, 5, 8, 3, 2, 11, 6, 1, 16, 15, 4, 13, 10),
    (4, 3, 10, 16, 6, 11, 14, 1, 2, 8, 15, 13, 5, 7, 9, 12),
    (2, 1, 6, 13, 16, 15, 9, 4, 12, 7, 5, 10, 14, 3, 8, 11),
)

ARRAY_A_SIZE = 16
REGION_SIZE = 4            # each 4 x 4 region of A holds 1..16
ARRAY_B_SIZE = 32
SOURCE_COUNT = 64          # 16 elements each
UNARY_COUNT = 63
BINARY_SOURCE = 64         # split into B3..B0 and BD

# BINARY SPLIT
BINARY_PORTS = (("B3", 8), ("B2", 4), ("B1", 2), ("B0", 1), ("BD", 1))
WEIGHTED_BINARY_PORTS = ("B3", "B2", "B1", "B0")   # BD never reaches the output

# EXPANSION OFFSETS
# Eq. 1 holds where i + j is odd and Eq. 2 where it is even, each giving the
# offsets of the 2 x 2 block ((1,1), (1,2)), ((2,1), (2,2)) added to entry a
EQUATION_1_OFFSETS = ((0, 32), (16, 48))
EQUATION_2_OFFSETS = ((48, 32), (16, 0))

# DEVICE SIZES
# In um, since the kit runs with scale=1e-6
UNIT_SOURCE_W = 5.0        # 26 um2 for sigma(I)/I near 0.4 % at gm/ID 6
UNIT_SOURCE_L = 5.2        # long for matching and output resistance
CASCODE_W = 5.0            # same diffusion pitch as the source
CASCODE_L = 0.5            # shields only, little headroom
DIFFUSION_EXTENT = 0.29    # ad = as = W * 0.29
DEVICE_MODEL = "sky130_fd_pr__nfet_01v8"

MAP_FILE = "dac_array.map"
NETLIST_FILE = "dac_array.spice"
DEFAULT_OUT = os.path.join("build", "array")


class ArrayError(Exception):
    pass


# ARRAY A: READING AND VALIDATION
def read_array_a(path):
    rows = []
    with open(path, encoding="utf-8") as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                rows.append(tuple(int(token) for token in text.split()))
            except ValueError:
                raise ArrayError(
                    f"{path}:{line_number}: not a row of integers: {text!r}"
                ) from None
    return tuple(rows)


def describe_defect(values, what):
    repeated = sorted({value for value in values if values.count(value) > 1})
    missing = sorted(set(range(1, ARRAY_A_SIZE + 1)) - set(values))
    outside = sorted({value for value in values
                      if not 1 <= value <= ARRAY_A_SIZE})
    parts = []
    if repeated:
        parts.append("repeats " + ", ".join(map(str, repeated)))
    if missing:
        parts.append("misses " + ", ".join(map(str, missing)))
    if outside:
        parts.append("has out-of-range " + ", ".join(map(str, outside)))
    return f"{what} is not a permutation of 1..{ARRAY_A_SIZE}: " + "; ".join(parts)


def validate_array_a(array_a):
    if len(array_a) != ARRAY_A_SIZE:
        raise ArrayError(f"array A has {len(array_a)} rows, expected {ARRAY_A_SIZE}")
    for row_index, row in enumerate(array_a, start=1):
        if len(row) != ARRAY_A_SIZE:
            raise ArrayError(
                f"array A row {row_index} has {len(row)} entries, expected {ARRAY_A_SIZE}")
    expected = set(range(1, ARRAY_A_SIZE + 1))
    problems = []
    for row_index, row in enumerate(array_a, start=1):
        values = list(row)
        if sorted(values) != sorted(expected):
            problems.append(describe_defect(values, f"row {row_index}"))
    for column_index in range(ARRAY_A_SIZE):
        values = [array_a[row][column_index] for row in range(ARRAY_A_SIZE)]
        if sorted(values) != sorted(expected):
            problems.append(describe_defect(values, f"column {column_index + 1}"))
    regions_per_side = ARRAY_A_SIZE // REGION_SIZE
    for region_row in range(regions_per_side):
        for region_column in range(regions_per_side):
            values = [array_a[region_row * REGION_SIZE + row][region_column * REGION_SIZE + column]
                      for row in range(REGION_SIZE) for column in range(REGION_SIZE)]
            if sorted(values) != sorted(expected):
                first_row = region_row * REGION_SIZE + 1
                first_column = region_column * REGION_SIZE + 1
                problems.append(describe_defect(
                    values,
                    f"4x4 region rows {first_row}..{first_row + REGION_SIZE - 1} "
                    f"cols {first_column}..{first_column + REGION_SIZE - 1}"))
    if problems:
        raise ArrayError("array A is damaged:\n  " + "\n  ".join(problems))


# ARRAY B
def build_array_b(array_a):
    array_b = [[0] * ARRAY_B_SIZE for _ in range(ARRAY_B_SIZE)]
    for i in range(1, ARRAY_A_SIZE + 1):
        for j in range(1, ARRAY_A_SIZE + 1):
            entry = array_a[i - 1][j - 1]
            offsets = EQUATION_1_OFFSETS if (i + j) % 2 else EQUATION_2_OFFSETS
            for block_row in range(2):
                for block_column in range(2):
                    array_b[2 * i - 2 + block_row][2 * j - 2 + block_column] = (
                        entry + offsets[block_row][block_column])
    return array_b


def validate_array_b(array_b):
    # 16 times each, once per 8 x 8 region, pair of rows and pair of columns
    counts = {}
    for row in array_b:
        for source in row:
            counts[source] = counts.get(source, 0) + 1
    if sorted(counts) != list(range(1, SOURCE_COUNT + 1)) or set(counts.values()) != {16}:
        raise ArrayError("array B does not hold sources 1..64 sixteen times each")
    expected = list(range(1, SOURCE_COUNT + 1))
    for pair in range(ARRAY_B_SIZE // 2):
        row_values = array_b[2 * pair] + array_b[2 * pair + 1]
        column_values = ([row[2 * pair] for row in array_b]
                         + [row[2 * pair + 1] for row in array_b])
        if sorted(row_values) != expected:
            raise ArrayError(f"array B rows {2 * pair + 1}..{2 * pair + 2} miss a source")
        if sorted(column_values) != expected:
            raise ArrayError(f"array B cols {2 * pair + 1}..{2 * pair + 2} miss a source")
    for region_row in range(0, ARRAY_B_SIZE, 8):
        for region_column in range(0, ARRAY_B_SIZE, 8):
            values = [array_b[region_row + row][region_column + column]
                      for row in range(8) for column in range(8)]
            if sorted(values) != expected:
                raise ArrayError(
                    f"array B 8x8 region at row {region_row + 1} col {region_column + 1} "
                    "misses a source")


def source_positions(array_b, source):
    return [(row + 1, column + 1)
            for row in range(ARRAY_B_SIZE) for column in range(ARRAY_B_SIZE)
            if array_b[row][column] == source]


# BINARY SPLIT OF SOURCE 64
def doubled_offset(position):
    # doubled so the offset from the centre stays an integer
    row, column = position
    return (2 * column - (ARRAY_B_SIZE + 1), 2 * row - (ARRAY_B_SIZE + 1))


def squared_moment(indices, offsets):
    x_sum = sum(offsets[index][0] for index in indices)
    y_sum = sum(offsets[index][1] for index in indices)
    return x_sum * x_sum + y_sum * y_sum


def split_binary_source(positions):
    # A linear gradient g moves bit k by n_k g.d_k, so the split minimises the
    # sum of |n_k d_k|^2 over B3..B0 by exhaustive branch and bound. Ties go to
    # the smaller moment of B3, then B2, B1, B0, then the lowest indices.
    total_count = sum(count for _, count in BINARY_PORTS)
    if len(positions) != total_count:
        raise ArrayError(
            f"source {BINARY_SOURCE} has {len(positions)} elements, expected {total_count}")
    offsets = [doubled_offset(position) for position in positions]
    all_indices = tuple(range(len(positions)))
    best = {"key": None}

    def remaining(indices, taken):
        return tuple(index for index in indices if index not in taken)

    def candidates(pool, size):
        # cheapest first for an early bound; the key below decides
        choices = list(itertools.combinations(pool, size))
        choices.sort(key=lambda choice: (squared_moment(choice, offsets), choice))
        return choices

    def bound_exceeded(partial_cost):
        return best["key"] is not None and partial_cost > best["key"][0]

    for bit0 in candidates(all_indices, 1):
        cost0 = squared_moment(bit0, offsets)
        if bound_exceeded(cost0):
            break
        pool1 = remaining(all_indices, bit0)
        for bit1 in candidates(pool1, 2):
            cost1 = squared_moment(bit1, offsets)
            if bound_exceeded(cost0 + cost1):
                break
            pool2 = remaining(pool1, bit1)
            for bit2 in candidates(pool2, 4):
                cost2 = squared_moment(bit2, offsets)
                if bound_exceeded(cost0 + cost1 + cost2):
                    break
                pool3 = remaining(pool2, bit2)
                for dummy in pool3:
                    bit3 = remaining(pool3, (dummy,))
                    cost3 = squared_moment(bit3, offsets)
                    key = (cost0 + cost1 + cost2 + cost3, cost3, cost2, cost1, cost0,
                           bit3, bit2, bit1, bit0, (dummy,))
                    if best["key"] is None or key < best["key"]:
                        best["key"] = key
    bit3, bit2, bit1, bit0, dummy = best["key"][5:]
    chosen = {"B3": bit3, "B2": bit2, "B1": bit1, "B0": bit0, "BD": dummy}
    return {port: [positions[index] for index in chosen[port]]
            for port, _ in BINARY_PORTS}


def centroid_offset(positions):
    centre = (ARRAY_B_SIZE + 1) / 2
    count = len(positions)
    dx = sum(column for _, column in positions) / count - centre
    dy = sum(row for row, _ in positions) / count - centre
    return dx, dy


# PORT ASSIGNMENT AND OUTPUTS
def port_order():
    return [f"S{k}" for k in range(1, UNARY_COUNT + 1)] + [port for port, _ in BINARY_PORTS]


def assign_ports(array_b, binary_split):
    ports = [[None] * ARRAY_B_SIZE for _ in range(ARRAY_B_SIZE)]
    for row in range(ARRAY_B_SIZE):
        for column in range(ARRAY_B_SIZE):
            source = array_b[row][column]
            if source <= UNARY_COUNT:
                ports[row][column] = f"S{source}"
    for port, positions in binary_split.items():
        for row, column in positions:
            if array_b[row - 1][column - 1] != BINARY_SOURCE or ports[row - 1][column - 1]:
                raise ArrayError(f"binary split reuses or misplaces ({row}, {column})")
            ports[row - 1][column - 1] = port
    if any(port is None for row in ports for port in row):
        raise ArrayError(f"binary split leaves a source-{BINARY_SOURCE} element unassigned")
    return ports


def write_map(path, array_b, ports):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "col", "source", "port"])
        for row in range(ARRAY_B_SIZE):
            for column in range(ARRAY_B_SIZE):
                writer.writerow([row + 1, column + 1, array_b[row][column], ports[row][column]])


def format_number(value):
    text = f"{round(value, 6):.6f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def device_parameters(width, length):
    area = width * DIFFUSION_EXTENT
    perimeter = 2 * (width + DIFFUSION_EXTENT)
    return (f"w={format_number(width)} l={format_number(length)} "
            f"ad={format_number(area)} as={format_number(area)} "
            f"pd={format_number(perimeter)} ps={format_number(perimeter)}")


def element_label(row, column):
    return f"R{row:02d}_C{column:02d}"


def dummy_ring_positions():
    edge = ARRAY_B_SIZE + 1
    return [(row, column)
            for row in range(edge + 1) for column in range(edge + 1)
            if row in (0, edge) or column in (0, edge)]


def netlist_lines(ports):
    source_parameters = device_parameters(UNIT_SOURCE_W, UNIT_SOURCE_L)
    cascode_parameters = device_parameters(CASCODE_W, CASCODE_L)
    ring = dummy_ring_positions()
    lines = [
        "* dac_array, written by array/gen_map.py from its map dac_array.map",
        ".subckt dac_array " + " ".join(port_order() + ["VBN", "VCAS", "AVSS"]),
        "",
        "* ACTIVE ELEMENTS",
        "* XMS is the unit source on VBN, XMC its cascode on VCAS with its drain on the bus",
    ]
    for row in range(ARRAY_B_SIZE):
        for column in range(ARRAY_B_SIZE):
            label = element_label(row + 1, column + 1)
            lines.append(f"XMS_{label} nS_{label} VBN AVSS AVSS {DEVICE_MODEL} {source_parameters}")
            lines.append(f"XMC_{label} {ports[row][column]} VCAS nS_{label} AVSS "
                         f"{DEVICE_MODEL} {cascode_parameters}")
    lines += ["", "* DUMMY RING"]
    for row, column in ring:
        label = element_label(row, column)
        lines.append(f"XDS_{label} AVSS AVSS AVSS AVSS {DEVICE_MODEL} {source_parameters}")
        lines.append(f"XDC_{label} AVSS AVSS AVSS AVSS {DEVICE_MODEL} {cascode_parameters}")
    lines += ["", ".ends dac_array"]
    return lines


def write_netlist(path, ports):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(netlist_lines(ports)) + "\n")


def summary_lines(binary_split):
    lines = [f"binary split of source {BINARY_SOURCE} (centroid offset from array centre, "
             "element pitches, x = col, y = row down):"]
    for port, _ in BINARY_PORTS:
        positions = binary_split[port]
        dx, dy = centroid_offset(positions)
        distance = (dx * dx + dy * dy) ** 0.5
        where = " ".join(f"({row},{column})" for row, column in positions)
        noun = "element" if len(positions) == 1 else "elements"
        lines.append(f"  {port}: {len(positions)} {noun}, dx={dx:+.3f} dy={dy:+.3f} "
                     f"|d|={distance:.3f}  at {where}")
    return lines


def generate(array_a, out_directory):
    validate_array_a(array_a)
    array_b = build_array_b(array_a)
    validate_array_b(array_b)
    binary_split = split_binary_source(source_positions(array_b, BINARY_SOURCE))
    ports = assign_ports(array_b, binary_split)
    os.makedirs(out_directory, exist_ok=True)
    write_map(os.path.join(out_directory, MAP_FILE), array_b, ports)
    write_netlist(os.path.join(out_directory, NETLIST_FILE), ports)
    return array_b, binary_split, ports


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Generate the DAC unit-array map and netlist from array A.")
    parser.add_argument("--array-a", metavar="FILE",
                        help="read array A from FILE (16 whitespace-separated rows; "
                             "'#' lines ignored) instead of the built-in Fig. 1 array")
    parser.add_argument("--out", metavar="DIR", default=DEFAULT_OUT,
                        help=f"output directory (default {DEFAULT_OUT})")
    arguments = parser.parse_args(argv)
    try:
        array_a = read_array_a(arguments.array_a) if arguments.array_a else ARRAY_A
        _, binary_split, _ = generate(array_a, arguments.out)
    except (ArrayError, OSError) as error:
        print(f"gen_map: error: {error}", file=sys.stderr)
        return 1
    for line in summary_lines(binary_split):
        print(line)
    print(f"wrote {os.path.join(arguments.out, MAP_FILE)} and "
          f"{os.path.join(arguments.out, NETLIST_FILE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
