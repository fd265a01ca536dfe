import csv
import importlib.util
import re
import shlex
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
MAP = CASES / "checker_map_4x4.csv"
MODEL = "sky130_fd_pr__nfet_01v8"


def load(name):
    # array/ would shadow the standard array module, so load by path
    spec = importlib.util.spec_from_file_location(name, ROOT / "array" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


checker = load("check_elements")
drawing = load("draw_array")


def run(capsys, *args):
    code = checker.main([str(arg) for arg in args])
    output = capsys.readouterr().out
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE)}
    return code, figures


def read_map():
    with open(MAP, newline="") as handle:
        return list(csv.reader(handle))


def write_map(path, lines):
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(lines)
    return path


# FIXTURES
# Magic extracts a 4 x 4 array drawn by the project's own script; without Magic these fail
@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    work = tmp_path_factory.mktemp("array")
    gds = work / "dac_array.gds"
    drawing.main(["--map", str(MAP), "--out", str(gds)])
    return gds


@pytest.fixture(scope="module")
def extraction(layout):
    return checker.extract(layout, "dac_array", layout.parent / "magic").read_text()


def device_lines(text):
    return [index for index, line in enumerate(text.splitlines()) if line.startswith("device ")]


def write_ext(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def schematic_netlist(path, placement_lines, moved=None):
    # The sign-off netlist as a plain subcircuit: one cascode and one unit source per grid position
    placement = {(int(row), int(col)): port for row, col, _, port in placement_lines[1:]}
    rows = max(row for row, _ in placement)
    cols = max(col for _, col in placement)
    lines = [".subckt dac_array S1 S2 S3 S4 B3 B0 BD VBN VCAS AVSS"]
    for row in range(rows + 2):
        for col in range(cols + 2):
            port = placement.get((row, col))
            if (row, col) == moved:
                port = "S4" if port != "S4" else "S3"
            if port is None:
                lines.append(f"XD{row}_{col}a AVSS AVSS AVSS AVSS {MODEL} w=5 l=5.2")
                lines.append(f"XD{row}_{col}b AVSS AVSS AVSS AVSS {MODEL} w=5 l=0.5")
            else:
                lines.append(f"XS{row}_{col} n{row}_{col} VBN AVSS AVSS {MODEL} w=5 l=5.2")
                lines.append(f"XC{row}_{col} {port} VCAS n{row}_{col} AVSS {MODEL} w=5 l=0.5")
    lines.append("C1 VBN AVSS 1f")
    lines.append(".ends dac_array")
    path.write_text("\n".join(lines) + "\n")
    return path


# CLEAN AND MISPLACED LAYOUTS
def test_clean_layout_passes(capsys, layout, tmp_path):
    code, figures = run(capsys, "--map", MAP, "--gds", layout, "--work", tmp_path)
    assert code == 0
    assert figures == {"elements_checked": 16, "dummies_checked": 20, "misplaced_elements": 0}


def test_two_swapped_elements_in_layout_report_two(capsys, tmp_path):
    lines = read_map()
    lines[1][2:], lines[6][2:] = lines[6][2:], lines[1][2:]
    assert lines[1][3] != lines[6][3]
    gds = tmp_path / "swapped.gds"
    drawing.main(["--map", str(write_map(tmp_path / "swapped.csv", lines)), "--out", str(gds)])
    code, figures = run(capsys, "--map", MAP, "--gds", gds, "--work", tmp_path)
    assert code == 0
    assert figures["misplaced_elements"] == 2


def test_swapped_map_against_clean_layout_reports_two(capsys, extraction, tmp_path):
    lines = read_map()
    lines[2][2:], lines[16][2:] = lines[16][2:], lines[2][2:]
    code, figures = run(capsys, "--map", write_map(tmp_path / "swapped.csv", lines),
                        "--ext", write_ext(tmp_path / "clean.ext", extraction.splitlines()))
    assert code == 0
    assert figures["misplaced_elements"] == 2


# GARBLED EXTRACTIONS
def test_two_swapped_drains_are_misplaced(capsys, extraction, tmp_path):
    lines = extraction.splitlines()
    drains = {}
    for index in device_lines(extraction):
        fields = shlex.split(lines[index])
        if fields[10] == "VCAS":
            port = next(net for net in (fields[13], fields[16]) if re.fullmatch(r"S\d+|B[0-3D]", net))
            drains.setdefault(port, index)
    (first_port, first), (second_port, second) = list(drains.items())[:2]
    lines[first] = lines[first].replace(f'"{first_port}"', f'"{second_port}"')
    lines[second] = lines[second].replace(f'"{second_port}"', f'"{first_port}"')
    code, figures = run(capsys, "--map", MAP, "--ext", write_ext(tmp_path / "swapped.ext", lines))
    assert code == 0
    assert figures["misplaced_elements"] == 2


def test_dummy_gate_on_vbn_is_misplaced(capsys, extraction, tmp_path):
    lines = extraction.splitlines()
    index = next(index for index in device_lines(extraction) if lines[index].count('"AVSS"') == 4)
    lines[index] = lines[index].replace('"AVSS" "AVSS"', '"AVSS" "VBN"', 1)
    code, figures = run(capsys, "--map", MAP, "--ext", write_ext(tmp_path / "dummy.ext", lines))
    assert code == 0
    assert figures["misplaced_elements"] == 1


def test_missing_device_fails(capsys, extraction, tmp_path):
    lines = extraction.splitlines()
    del lines[device_lines(extraction)[5]]
    code, figures = run(capsys, "--map", MAP, "--ext", write_ext(tmp_path / "missing.ext", lines))
    assert code != 0
    assert "misplaced_elements" not in figures


def test_unparsed_line_fails(capsys, extraction, tmp_path):
    lines = extraction.splitlines()
    lines.insert(device_lines(extraction)[3], "devise msubckt garbled")
    code, figures = run(capsys, "--map", MAP, "--ext", write_ext(tmp_path / "unparsed.ext", lines))
    assert code != 0
    assert "misplaced_elements" not in figures


def test_truncated_device_line_fails(capsys, extraction, tmp_path):
    lines = extraction.splitlines()
    index = device_lines(extraction)[0]
    lines[index] = lines[index].rsplit(" ", 1)[0]
    code, _ = run(capsys, "--map", MAP, "--ext", write_ext(tmp_path / "truncated.ext", lines))
    assert code != 0


def test_moved_device_fails(capsys, extraction, tmp_path):
    lines = extraction.splitlines()
    index = device_lines(extraction)[0]
    fields = lines[index].split(" ")
    fields[3] = str(int(fields[3]) + 700)
    lines[index] = " ".join(fields)
    code, _ = run(capsys, "--map", MAP, "--ext", write_ext(tmp_path / "moved.ext", lines))
    assert code != 0


# MISSING INPUTS
def test_missing_files_fail(capsys, extraction, tmp_path):
    clean = write_ext(tmp_path / "clean.ext", extraction.splitlines())
    assert run(capsys, "--map", MAP, "--ext", tmp_path / "none.ext")[0] != 0
    assert run(capsys, "--map", tmp_path / "none.csv", "--ext", clean)[0] != 0
    assert run(capsys, "--map", MAP, "--gds", tmp_path / "none.gds", "--work", tmp_path)[0] != 0


def test_missing_cell_fails(capsys, layout, tmp_path):
    code, _ = run(capsys, "--map", MAP, "--gds", layout, "--cell", "dac_nocell", "--work", tmp_path)
    assert code != 0


def test_missing_magic_fails(capsys, layout, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, _ = run(capsys, "--map", MAP, "--gds", layout, "--work", tmp_path)
    assert code != 0


def test_garbled_map_fails(capsys, extraction, tmp_path):
    clean = write_ext(tmp_path / "clean.ext", extraction.splitlines())
    lines = read_map()
    lines[3][3] = "S9"
    assert run(capsys, "--map", write_map(tmp_path / "port.csv", lines), "--ext", clean)[0] != 0
    assert run(capsys, "--map", write_map(tmp_path / "hole.csv", read_map()[:-1]), "--ext", clean)[0] != 0
    with pytest.raises(SystemExit):
        drawing.read_map(write_map(tmp_path / "hole.csv", read_map()[:-1]))


# SIGN-OFF NETLIST
def test_netlist_with_same_buses_passes(capsys, extraction, tmp_path):
    clean = write_ext(tmp_path / "clean.ext", extraction.splitlines())
    netlist = schematic_netlist(tmp_path / "cells.spice", read_map())
    code, figures = run(capsys, "--map", MAP, "--ext", clean, "--netlist", netlist)
    assert code == 0
    assert figures["misplaced_elements"] == 0


def test_netlist_with_other_buses_fails(capsys, extraction, tmp_path):
    clean = write_ext(tmp_path / "clean.ext", extraction.splitlines())
    netlist = schematic_netlist(tmp_path / "cells.spice", read_map(), moved=(2, 3))
    assert run(capsys, "--map", MAP, "--ext", clean, "--netlist", netlist)[0] != 0
    assert run(capsys, "--map", MAP, "--ext", clean, "--netlist", tmp_path / "none.spice")[0] != 0
