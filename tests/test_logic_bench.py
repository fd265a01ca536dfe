import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN_LOGIC = ROOT / "benches" / "logic" / "run_logic.py"
COPIED = ["rtl", "model", "benches/logic", "scripts/synth_logic.tcl"]
FIGURES = ["failures", "msb_codes_covered", "unknown_outputs"]

spec = importlib.util.spec_from_file_location("run_logic", RUN_LOGIC)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


@pytest.fixture(scope="module")
def synthesized_tree(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found on PATH")
    tree = tmp_path_factory.mktemp("logic") / "tree"
    for name in COPIED:
        source = ROOT / name
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)
    result = subprocess.run(["yosys", "-q", "-c", "scripts/synth_logic.tcl"], cwd=tree,
                            capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (tree / "build" / "logic" / "dac_logic.v").is_file()
    return tree


@pytest.fixture
def tree(synthesized_tree, tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(synthesized_tree, copy)
    return copy


def apply_patch(tree, patch):
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def run(tree, env=None):
    return subprocess.run([sys.executable, str(tree / "benches" / "logic" / "run_logic.py"),
                           "--work", str(tree / "work")],
                          cwd=tree, capture_output=True, text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr[-3000:]
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES, result.stdout
    return {name: int(line.split(" = ")[1]) for name, line in zip(FIGURES, lines)}


# REAL RTL AND FAULTS

def test_real_rtl(tree):
    assert figures(run(tree)) == {"failures": 0, "msb_codes_covered": 64, "unknown_outputs": 0}


def test_encoder_fault(tree):
    apply_patch(tree, ROOT / "signoff" / "faults" / "encoder_off_by_one.patch")
    result = figures(run(tree))
    assert result["failures"] > 0
    assert result["msb_codes_covered"] == 64
    assert result["unknown_outputs"] == 0


def test_lsb_stage_missing(tree):
    apply_patch(tree, CASES / "lsb_stage_missing.patch")
    result = run(tree)
    assert figures(result)["failures"] > 0
    assert "latency from code 100 to 101: 1 cycles" in result.stderr


@pytest.mark.parametrize("case", ["bench_outputs_swapped.patch", "bench_lsb_doubled.patch"])
def test_output_check(tree, case):
    apply_patch(tree, CASES / case)
    result = run(tree)
    assert figures(result)["failures"] > 0
    assert "V(OUTN) - V(OUTP)" in result.stderr


# RESET TEST

def test_reset_unassigned_bit(tree):
    # LSB[0] stays unknown before the first clock edge and at the four samples with reset held
    apply_patch(tree, CASES / "reset_unassigned_bit.patch")
    assert figures(run(tree))["unknown_outputs"] == 5


def test_gate_level_reset_counts(tree):
    # With its reset pin tied off, the flop of LSB[1] is unknown only until the first CKB edge
    # loads it from the reset input register.
    netlist = tree / "build" / "logic" / "dac_logic.v"
    text = netlist.read_text()
    flop = re.search(r"\(\s*\.CLK\(CKB\),\s*\.D\(code\[1\]\),\s*\.Q\(LSB\[1\]\),\s*\.RESET_B\(RST_N\)\s*\)", text)
    assert flop, "no reset flop for LSB[1] in the netlist"
    netlist.write_text(text[:flop.start()] + flop.group(0).replace("RESET_B(RST_N)", "RESET_B(1'b1)")
                       + text[flop.end():])
    assert figures(run(tree))["unknown_outputs"] == 1


# FAILURES OF THE COMMAND

def test_missing_netlist(tree):
    (tree / "build" / "logic" / "dac_logic.v").unlink()
    result = run(tree)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "synthesized netlist" in result.stderr


def test_missing_tool(tree, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(tree, env={**os.environ, "PATH": str(empty)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog" in result.stderr


def test_compile_failure(tree):
    rtl = tree / "rtl" / "dac_logic.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run(tree)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "exited" in result.stderr


# LOG PARSER

GOOD_LOG = "FAIL cycle 3: output code 5\nfailures = 1\nmsb_codes_covered = 64\nlogic bench done\n"
BENCH = (["failures", "msb_codes_covered"], "logic bench done")


def test_parser_reads_figures():
    assert run_logic.parse_log(GOOD_LOG, *BENCH) == {"failures": 1, "msb_codes_covered": 64}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("failures = 1", "failures = 1.5"), "not a count"),
    (GOOD_LOG.replace("failures = 1", "failures = x"), "not a count"),
    (GOOD_LOG.replace("failures = 1", "failures: 1"), "cannot be parsed"),
    (GOOD_LOG.replace("FAIL cycle", "cycle"), "cannot be parsed"),
    (GOOD_LOG.replace("failures = 1\n", ""), "missing failures"),
    (GOOD_LOG.replace("failures = 1\n", "failures = 1\nfailures = 0\n"), "twice"),
    (GOOD_LOG.replace("logic bench done\n", ""), "no end marker"),
    (GOOD_LOG + "failures = 0\n", "after the end marker"),
    ("", "no end marker"),
])
def test_parser_refuses(log, message):
    with pytest.raises(run_logic.LogicError, match=message):
        run_logic.parse_log(log, *BENCH)
