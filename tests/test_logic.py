import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
KIT_SPICE = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MODEL_LIB = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")

VDD = 1.8
PERIOD = 20e-9
CODE_TIME = 2 * PERIOD  # each code is held for two clock cycles
FIRST_CODE = 40e-9
CODES = [1023, 314, 709]
CHECKED_THERM = [1, 2, 19, 20, 32, 33, 44, 45, 63]
FLOP_CELLS = ("sky130_fd_sc_hd__dfrtp_", "sky130_fd_sc_hd__dfstp_")


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} not found on PATH")
    return path


def run(command, cwd=ROOT, **kwargs):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, **kwargs)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} exited {result.returncode}\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result


def kit_cells():
    cells = set()
    with open(KIT_SPICE) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                cells.add(fields[1])
    return cells


def expected_outputs(code):
    levels = {f"T{k}": int((code >> 4) >= k) for k in CHECKED_THERM}
    levels.update({f"L{i}": (code >> i) & 1 for i in range(4)})
    return levels


@pytest.fixture(scope="module")
def synthesized():
    require("yosys")
    run(["yosys", "-q", "-c", "scripts/synth_logic.tcl", "-l", str(BUILD / "synth.log")],
        env={**os.environ, "TMPDIR": "/tmp"})
    standalone = BUILD / "dac_logic_standalone.spice"
    run(["python3", "scripts/netlist_to_spice.py", "--standalone", str(standalone)])
    return BUILD / "dac_logic.spice", standalone


# SYNTHESIS AND SPICE NETLIST

def test_spice_netlist(synthesized):
    spice, standalone = synthesized
    lines = spice.read_text().splitlines()

    ports = (["CKB", "RST_N"] + [f"D{i}" for i in range(10)] + [f"T{k}" for k in range(1, 64)]
             + [f"L{i}" for i in range(4)] + ["DVDD", "DVSS"])
    assert lines[0] == ".subckt dac_logic " + " ".join(ports)
    assert lines[-1].split()[0] == ".ends"
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)

    instances = [line.split() for line in lines[1:-1]]
    assert instances and all(fields[0].startswith("X") for fields in instances)
    cells = kit_cells()
    unknown = {fields[-1] for fields in instances} - cells
    assert not unknown, f"cells not in the kit: {unknown}"
    for fields in instances:
        assert all(re.fullmatch(r"[A-Za-z0-9_]+", node) for node in fields), fields

    flops = [fields for fields in instances if fields[-1].startswith(FLOP_CELLS)]
    assert len(flops) == 10 + 63 + 4
    assert not any("probe" in fields[-1] or "lpflow" in fields[-1] for fields in instances)
    print(f"{len(instances)} cells, {len(flops)} flops")

    assert standalone.read_text().startswith(f".include {KIT_SPICE}")


# TRANSISTOR LEVEL

def pwl(points):
    return "PWL(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def write_deck(path, standalone):
    edge = 200e-12
    data_sources = []
    for bit in range(10):
        points = [(0.0, 0.0)]
        for index, code in enumerate(CODES):
            start = FIRST_CODE + index * CODE_TIME
            level = VDD * ((code >> bit) & 1)
            points += [(start, points[-1][1]), (start + edge, level)]
        data_sources.append(f"VD{bit} D{bit} 0 {pwl(points)}")

    # Sample each code just before the next one is applied: R2 has held it since the
    # previous rising edge, and the new code only reaches R2 two edges later.
    samples = [("reset", 25e-9, expected_outputs(512))]
    for index, code in enumerate(CODES):
        samples.append((f"c{index}", FIRST_CODE + (index + 1) * CODE_TIME - 2e-9, expected_outputs(code)))
    measures = []
    for label, time, levels in samples:
        for node in levels:
            measures.append(f".meas tran {label}_{node} FIND v({node}) AT={time:.4g}")

    stop = FIRST_CODE + len(CODES) * CODE_TIME
    ports = (["CKB", "RST_N"] + [f"D{i}" for i in range(10)] + [f"T{k}" for k in range(1, 64)]
             + [f"L{i}" for i in range(4)] + ["DVDD", "0"])
    deck = [
        "* dac_logic transistor level check",
        f".lib {MODEL_LIB} tt",
        f".include {standalone}",
        ".temp 27",
        f"VDVDD DVDD 0 {VDD}",
        f"VCKB CKB 0 PULSE(0 {VDD} {PERIOD / 2:.4g} {edge:.4g} {edge:.4g} {PERIOD / 2 - edge:.4g} {PERIOD:.4g})",
        f"VRST RST_N 0 {pwl([(0, 0), (35e-9, 0), (35e-9 + edge, VDD)])}",
        *data_sources,
        "XDUT " + " ".join(ports) + " dac_logic",
        *measures,
        ".option klu",
        f".tran 1n {stop:.4g}",
        ".control",
        "run",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(deck) + "\n")
    return samples


def test_transistor_level(synthesized, tmp_path):
    require("ngspice")
    _, standalone = synthesized
    deck = tmp_path / "dac_logic_tran.spice"
    samples = write_deck(deck, standalone)

    # Set HSPICE compatibility in .spiceinit so it is in force before the kit models are parsed.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = run(["ngspice", "-b", str(deck)], cwd=tmp_path)

    measured = {name.lower(): float(value) for name, value in
                re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)}
    errors = []
    for label, _, levels in samples:
        for node, level in levels.items():
            name = f"{label}_{node}".lower()
            if name not in measured:
                errors.append(f"{name}: not measured")
                continue
            target = VDD * level
            if abs(measured[name] - target) > 0.1 * VDD:
                errors.append(f"{name}: {measured[name]:.3f} V, expected {target:.1f} V")
    assert not errors, "\n".join(errors)
