#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "dac_logic.sv"
MODEL = ROOT / "model" / "dac_model.sv"
NETLIST = ROOT / "build" / "logic" / "dac_logic.v"
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
TIMEOUT_SECONDS = 600  # a hung simulation must fail, while a healthy run takes seconds


class LogicError(Exception):
    pass


def parse_log(text, figures, end_marker):
    """Return {name: int} for exactly the named figures, or raise LogicError."""
    values = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if ended:
            raise LogicError(f"line {number} after the end marker: {line!r}")
        if line == end_marker:
            ended = True
            continue
        if line.startswith(("FAIL ", "UNKNOWN ")):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in figures:
            raise LogicError(f"line {number} cannot be parsed: {line!r}")
        name, value = match.groups()
        if name in values:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    if not ended:
        raise LogicError(f"no end marker {end_marker!r}")
    missing = [name for name in figures if name not in values]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")
    return values


def require_file(path, what):
    if not path.is_file():
        raise LogicError(f"{what} not found: {path}")
    return path


def run_step(command, log):
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True,
                                text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} timed out after {TIMEOUT_SECONDS} s")
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited {result.returncode}, see {log}")
    return result.stdout


def simulate(name, sources, work, figures, end_marker, defines=()):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise LogicError("iverilog or vvp not found on PATH")
    binary = work / f"{name}.vvp"
    run_step([iverilog, "-g2012", *defines, "-o", binary, *sources], work / f"{name}.compile.log")
    output = run_step([vvp, "-n", binary], work / f"{name}.log")
    for line in output.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(f"{name}: {line}", file=sys.stderr)
    try:
        return parse_log(output, figures, end_marker)
    except LogicError as error:
        raise LogicError(f"{name}: {error}")


def main():
    parser = argparse.ArgumentParser(description="Logic bench and reset test of dac_logic in Icarus")
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise LogicError("PDK_ROOT is not set")
        kit = Path(kit_root) / KIT_VERILOG
        primitives = require_file(kit / "primitives.v", "kit primitives")
        cells = require_file(kit / "sky130_fd_sc_hd.v", "kit cell models")
        bench = require_file(BENCH_DIR / "logic_bench.sv", "logic bench")
        reset_test = require_file(BENCH_DIR / "reset_test.sv", "reset test")
        rtl = require_file(RTL, "RTL")
        model = require_file(MODEL, "model")
        netlist = require_file(NETLIST, "synthesized netlist (make logic)")

        # SELF-CHECKING BENCH
        bench_figures = simulate("logic_bench", [bench, rtl, model], work,
                                 ["failures", "msb_codes_covered"], "logic bench done")

        # RESET TEST, RTL AND KIT CELLS
        reset_rtl = simulate("reset_rtl", [reset_test, rtl, model], work,
                             ["unknown_outputs"], "reset test done")
        reset_gates = simulate("reset_gates", [reset_test, netlist, primitives, cells, model], work,
                               ["unknown_outputs"], "reset test done",
                               defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    except LogicError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench_figures['failures']}")
    print(f"msb_codes_covered = {bench_figures['msb_codes_covered']}")
    print(f"unknown_outputs = {reset_rtl['unknown_outputs'] + reset_gates['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
