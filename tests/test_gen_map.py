import csv
import importlib.util
import itertools
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "array" / "gen_map.py"
CASES = Path(__file__).resolve().parent / "cases"

PORTS = [f"S{k}" for k in range(1, 64)] + ["B3", "B2", "B1", "B0", "BD"]
BINARY_COUNTS = {"B3": 8, "B2": 4, "B1": 2, "B0": 1, "BD": 1}
SOURCE_PARAMETERS = "w=5.0 l=5.2 ad=1.45 as=1.45 pd=10.58 ps=10.58"
CASCODE_PARAMETERS = "w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58"
MODEL = "sky130_fd_pr__nfet_01v8"


def load_generator():
    # array/ would shadow the standard array module, so load by path
    spec = importlib.util.spec_from_file_location("gen_map", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen_map = load_generator()


def run_generator(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def read_matrix(path):
    return [[int(token) for token in line.split()]
            for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("array")
    result = run_generator("--out", out)
    assert result.returncode == 0, result.stderr
    with open(out / "dac_array.map", newline="") as handle:
        map_rows = list(csv.DictReader(handle))
    netlist = (out / "dac_array.spice").read_text()
    return {"out": out, "stdout": result.stdout, "map": map_rows, "netlist": netlist}


@pytest.fixture(scope="module")
def array_b():
    return gen_map.build_array_b(gen_map.ARRAY_A)


# ARRAY A
def test_array_a_constant_passes_validation():
    gen_map.validate_array_a(gen_map.ARRAY_A)


def test_array_a_rows_columns_regions_are_permutations():
    a = gen_map.ARRAY_A
    full = list(range(1, 17))
    assert len(a) == 16 and all(len(row) == 16 for row in a)
    for index in range(16):
        assert sorted(a[index]) == full
        assert sorted(a[row][index] for row in range(16)) == full
    for region_row in range(0, 16, 4):
        for region_column in range(0, 16, 4):
            values = [a[region_row + r][region_column + c] for r in range(4) for c in range(4)]
            assert sorted(values) == full


def test_array_a_quadrants_hold_each_source_four_times():
    a = gen_map.ARRAY_A
    for quadrant_row in (0, 8):
        for quadrant_column in (0, 8):
            rows = [a[quadrant_row + r][quadrant_column:quadrant_column + 8] for r in range(8)]
            counts = Counter(value for row in rows for value in row)
            assert counts == {source: 4 for source in range(1, 17)}
            # never twice in one row or one column of the quadrant
            for row in rows:
                assert len(set(row)) == 8
            for column in range(8):
                values = [rows[r][column] for r in range(8)]
                assert len(set(values)) == 8


# ARRAY B
def test_partial_array_b_reproduces_fig2(array_b):
    case = CASES / "partial_array_b.txt"
    first_line = case.read_text().splitlines()[0]
    assert first_line.startswith("#") and "Fig. 2" in first_line
    expected = read_matrix(case)
    assert len(expected) == 8 and all(len(row) == 8 for row in expected)
    # B rows 9..16, cols 25..32 (1-indexed)
    assert [row[24:32] for row in array_b[8:16]] == expected


def test_partial_array_b_in_generated_map(generated):
    expected = read_matrix(CASES / "partial_array_b.txt")
    sources = {(int(r["row"]), int(r["col"])): int(r["source"]) for r in generated["map"]}
    found = [[sources[(row, column)] for column in range(25, 33)] for row in range(9, 17)]
    assert found == expected


def test_array_b_block_equations(array_b):
    a = gen_map.ARRAY_A
    for i in range(1, 17):
        for j in range(1, 17):
            entry = a[i - 1][j - 1]
            block = [array_b[2 * i - 2][2 * j - 2:2 * j], array_b[2 * i - 1][2 * j - 2:2 * j]]
            if (i + j) % 2:
                assert block == [[entry, entry + 32], [entry + 16, entry + 48]]
            else:
                assert block == [[entry + 48, entry + 32], [entry + 16, entry]]


def test_array_b_source_distribution(array_b):
    all_sources = list(range(1, 65))
    assert len(array_b) == 32 and all(len(row) == 32 for row in array_b)
    assert Counter(v for row in array_b for v in row) == {s: 16 for s in all_sources}
    for region_row in range(0, 32, 8):
        for region_column in range(0, 32, 8):
            values = [array_b[region_row + r][region_column + c]
                      for r in range(8) for c in range(8)]
            assert sorted(values) == all_sources
    for pair in range(16):
        rows = array_b[2 * pair] + array_b[2 * pair + 1]
        columns = [row[2 * pair] for row in array_b] + [row[2 * pair + 1] for row in array_b]
        assert sorted(rows) == all_sources
        assert sorted(columns) == all_sources
    for index in range(32):
        assert len(set(array_b[index])) == 32
        assert len({row[index] for row in array_b}) == 32


# MAP AND BINARY SPLIT
def test_map_covers_every_element_once(generated, array_b):
    rows = generated["map"]
    assert len(rows) == 1024
    assert list(rows[0].keys()) == ["row", "col", "source", "port"]
    positions = [(int(r["row"]), int(r["col"])) for r in rows]
    assert sorted(positions) == [(r, c) for r in range(1, 33) for c in range(1, 33)]
    for r in rows:
        row, column, source = int(r["row"]), int(r["col"]), int(r["source"])
        assert array_b[row - 1][column - 1] == source
        if source <= 63:
            assert r["port"] == f"S{source}"
        else:
            assert r["port"] in BINARY_COUNTS
    header = (generated["out"] / "dac_array.map").read_text().splitlines()[0]
    assert header == "row,col,source,port"


def test_binary_split_counts_and_positions(generated, array_b):
    binary = [r for r in generated["map"] if r["port"] in BINARY_COUNTS]
    assert Counter(r["port"] for r in binary) == BINARY_COUNTS
    used = sorted((int(r["row"]), int(r["col"])) for r in binary)
    source64 = sorted((r + 1, c + 1) for r in range(32) for c in range(32) if array_b[r][c] == 64)
    assert used == source64 and len(set(used)) == 16
    assert all(int(r["source"]) == 64 for r in binary)


def test_binary_centroids_printed_and_b3_centred(generated):
    printed = {}
    for line in generated["stdout"].splitlines():
        match = re.match(r"\s*(B[3210D]): (\d+) elements?, dx=([-+\d.]+) dy=([-+\d.]+) "
                         r"\|d\|=([\d.]+)", line)
        if match:
            printed[match.group(1)] = (int(match.group(2)), float(match.group(3)),
                                       float(match.group(4)), float(match.group(5)))
    assert set(printed) == set(BINARY_COUNTS)
    for port, (count, dx, dy, distance) in printed.items():
        assert count == BINARY_COUNTS[port]
        positions = [(int(r["row"]), int(r["col"])) for r in generated["map"]
                     if r["port"] == port]
        expected_dx = sum(c for _, c in positions) / count - 16.5
        expected_dy = sum(r for r, _ in positions) / count - 16.5
        assert dx == pytest.approx(expected_dx, abs=1e-3)
        assert dy == pytest.approx(expected_dy, abs=1e-3)
        assert distance == pytest.approx((dx * dx + dy * dy) ** 0.5, abs=2e-3)
    assert printed["B3"][3] <= 1.0


def test_binary_split_is_optimal_for_its_criterion(array_b):
    # brute force over B1, B2 and BD with B0 on the element nearest the centre
    positions = gen_map.source_positions(array_b, 64)
    split = gen_map.split_binary_source(positions)
    offsets = [(2 * c - 33, 2 * r - 33) for r, c in positions]   # doubled, integer

    def moment_squared(indices):
        x = sum(offsets[i][0] for i in indices)
        y = sum(offsets[i][1] for i in indices)
        return x * x + y * y

    index_of = {p: i for i, p in enumerate(positions)}
    chosen = {port: [index_of[p] for p in split[port]] for port in split}
    chosen_cost = sum(moment_squared(chosen[port]) for port in ("B3", "B2", "B1", "B0"))
    nearest = min(range(16), key=lambda i: moment_squared([i]))
    assert chosen["B0"] == [nearest]
    best = None
    rest0 = [i for i in range(16) if i != nearest]
    for bit1 in itertools.combinations(rest0, 2):
        rest1 = [i for i in rest0 if i not in bit1]
        for bit2 in itertools.combinations(rest1, 4):
            rest2 = [i for i in rest1 if i not in bit2]
            partial = moment_squared([nearest]) + moment_squared(bit1) + moment_squared(bit2)
            for dummy in rest2:
                cost = partial + moment_squared([i for i in rest2 if i != dummy])
                best = cost if best is None else min(best, cost)
    assert chosen_cost == best
    assert moment_squared(chosen["B3"]) == 0          # B3 sits on the centre


def test_generator_is_deterministic(generated, tmp_path):
    result = run_generator("--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("dac_array.map", "dac_array.spice"):
        assert (tmp_path / name).read_bytes() == (generated["out"] / name).read_bytes()
    assert result.stdout.replace(str(tmp_path), "OUT") == \
        generated["stdout"].replace(str(generated["out"]), "OUT")


def test_array_a_from_file_matches_builtin(generated, tmp_path):
    array_file = tmp_path / "array_a.txt"
    array_file.write_text("# Fig. 1 array A\n" + "\n".join(
        " ".join(str(v) for v in row) for row in gen_map.ARRAY_A) + "\n")
    out = tmp_path / "out"
    result = run_generator("--array-a", array_file, "--out", out)
    assert result.returncode == 0, result.stderr
    for name in ("dac_array.map", "dac_array.spice"):
        assert (out / name).read_bytes() == (generated["out"] / name).read_bytes()


# NETLIST
def instance_lines(netlist, prefix):
    return [line.split() for line in netlist.splitlines() if line.startswith(prefix)]


def test_netlist_header_and_ports(generated):
    lines = generated["netlist"].splitlines()
    assert lines[0].startswith("*")
    assert "written by array/gen_map.py" in lines[0]
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0].split() == [".subckt", "dac_array", *PORTS, "VBN", "VCAS", "AVSS"]
    assert lines[-1].lower().startswith(".ends")


def test_netlist_device_counts_and_no_multipliers(generated):
    netlist = generated["netlist"]
    assert len(instance_lines(netlist, "XMS_")) == 1024
    assert len(instance_lines(netlist, "XMC_")) == 1024
    assert len(instance_lines(netlist, "XDS_")) == 132
    assert len(instance_lines(netlist, "XDC_")) == 132
    devices = [line for line in netlist.splitlines() if line.startswith("X")]
    assert len(devices) == 2048 + 264
    assert len({line.split()[0] for line in devices}) == len(devices)
    for line in netlist.splitlines():
        if line.startswith("*"):
            continue
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
        assert not re.search(r"\bmult\s*=", line, re.IGNORECASE), line


def test_netlist_elements_follow_map(generated):
    netlist = generated["netlist"]
    port_at = {(int(r["row"]), int(r["col"])): r["port"] for r in generated["map"]}
    sources = {tokens[0][4:]: tokens for tokens in instance_lines(netlist, "XMS_")}
    cascodes = {tokens[0][4:]: tokens for tokens in instance_lines(netlist, "XMC_")}
    assert set(sources) == set(cascodes) == {f"R{r:02d}_C{c:02d}" for r, c in port_at}
    for (row, column), port in port_at.items():
        label = f"R{row:02d}_C{column:02d}"
        source, cascode = sources[label], cascodes[label]
        assert source[1:6] == [f"nS_{label}", "VBN", "AVSS", "AVSS", MODEL]
        assert " ".join(source[6:]) == SOURCE_PARAMETERS
        assert cascode[1:6] == [port, "VCAS", f"nS_{label}", "AVSS", MODEL]
        assert " ".join(cascode[6:]) == CASCODE_PARAMETERS


def test_netlist_dummy_ring(generated):
    netlist = generated["netlist"]
    ring = {(r, c) for r in range(34) for c in range(34) if r in (0, 33) or c in (0, 33)}
    assert len(ring) == 132
    for prefix, parameters in (("XDS_", SOURCE_PARAMETERS), ("XDC_", CASCODE_PARAMETERS)):
        dummies = instance_lines(netlist, prefix)
        found = set()
        for tokens in dummies:
            match = re.fullmatch(prefix + r"R(\d\d)_C(\d\d)", tokens[0])
            assert match, tokens[0]
            found.add((int(match.group(1)), int(match.group(2))))
            assert tokens[1:6] == ["AVSS", "AVSS", "AVSS", "AVSS", MODEL]
            assert " ".join(tokens[6:]) == parameters
        assert found == ring
    assert "XDS_R00_C05" in netlist and "XDC_R00_C05" in netlist


def test_netlist_holds_devices_only(generated):
    # the drawn array's extraction supplies every wire load
    for line in generated["netlist"].splitlines():
        assert line[:1] in ("", "*", "X", ".", "+"), line


# DAMAGED ARRAY A
def test_damaged_array_a_file_is_rejected(tmp_path):
    case = CASES / "array_a_damaged_repeat.txt"
    damaged = read_matrix(case)
    flat = [v for row in damaged for v in row]
    good = [v for row in gen_map.ARRAY_A for v in row]
    assert sum(1 for x, y in zip(flat, good) if x != y) == 1   # exactly one entry damaged
    out = tmp_path / "out"
    result = run_generator("--array-a", case, "--out", out)
    assert result.returncode != 0
    assert "damaged" in result.stderr and "repeats 10" in result.stderr \
        and "misses 5" in result.stderr
    assert not (out / "dac_array.spice").exists()


@pytest.mark.parametrize("damage", ["swap_in_row", "cyclic_latin", "short_row", "fifteen_rows"])
def test_damaged_array_a_is_rejected_in_process(damage, tmp_path):
    rows = [list(row) for row in gen_map.ARRAY_A]
    if damage == "swap_in_row":        # rows still permutations, columns are not
        rows[0][0], rows[0][1] = rows[0][1], rows[0][0]
    elif damage == "cyclic_latin":     # rows and columns fine, 4x4 regions are not
        rows = [[(i + j) % 16 + 1 for j in range(16)] for i in range(16)]
    elif damage == "short_row":
        rows[3] = rows[3][:15]
    elif damage == "fifteen_rows":
        rows = rows[:15]
    with pytest.raises(gen_map.ArrayError):
        gen_map.validate_array_a(rows)
    array_file = tmp_path / "a.txt"
    array_file.write_text("\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    assert gen_map.main(["--array-a", str(array_file), "--out", str(tmp_path / "out")]) != 0


def test_non_numeric_array_a_is_rejected(tmp_path):
    array_file = tmp_path / "a.txt"
    array_file.write_text("16 4 x\n")
    result = run_generator("--array-a", array_file, "--out", tmp_path / "out")
    assert result.returncode != 0 and "not a row of integers" in result.stderr
