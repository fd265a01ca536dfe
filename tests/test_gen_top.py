import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_top  # noqa: E402


def test_committed_top_matches_generator():
    assert (ROOT / "src" / "dac_top.spice").read_text() == "\n".join(gen_top.lines_of_top())


def test_committed_core_matches_generator():
    assert (ROOT / "benches" / "core.inc").read_text() == "\n".join(gen_top.lines_of_core())


def test_switch_widths_leave_a_gate_pad_of_kit_width():
    for width in gen_top.SWITCH_WIDTH.values():
        assert 17 - width >= 0.42
    assert sorted(gen_top.SWITCH_WIDTH) == [1, 2, 4, 8, 16]
    widths = [gen_top.SWITCH_WIDTH[weight] for weight in sorted(gen_top.SWITCH_WIDTH)]
    assert widths == sorted(widths)


def test_core_steers_mid_scale_groups():
    core = gen_top.lines_of_core()
    switches = [line.split() for line in core if line.startswith("XSW")]
    group_a = [fields[0] for fields in switches if fields[4] == "gap"]
    assert group_a == [f"XSW{k}" for k in range(1, 33)] + ["XSWB0"]
    assert len(switches) == 63 + 4 + 1


def test_committed_model_bench_files_match_generator():
    model = ROOT / "benches" / "model"
    assert (model / "core.inc").read_text() == "\n".join(gen_top.lines_of_model_core())
    assert (model / "staircase_gates.inc").read_text() == "\n".join(gen_top.lines_of_staircase_gates())
    assert (model / "step_gates.inc").read_text() == "\n".join(gen_top.lines_of_step_gates())


def test_model_step_gates_leave_the_stepped_source_to_its_latch():
    drives = [line.split()[0] for line in gen_top.lines_of_step_gates() if line.startswith("VG")]
    assert f"VGP{gen_top.MODEL_STEP_SOURCE}" not in drives
    assert len(drives) == 2 * (63 - 1 + 4)


def test_committed_noise_gates_match_generator():
    assert (ROOT / "benches" / "noise_gates.inc").read_text() == "\n".join(gen_top.lines_of_noise_gates())


def noise_code(full):
    levels = {}
    for line in gen_top.lines_of_noise_gates():
        if line.startswith("VG"):
            _, gate, _, value = line.split()
            levels[gate] = eval(value.strip("{}"), {"vdd": 1.8, "full": full}) if value != "0" else 0.0
    code = 0
    for k in range(1, 64):
        assert levels[f"GP{k}"] + levels[f"GN{k}"] == 1.8
        code += 16 * (levels[f"GP{k}"] > 0.9)
    for bit in range(4):
        assert levels[f"GPB{bit}"] + levels[f"GNB{bit}"] == 1.8
        code += 2 ** bit * (levels[f"GPB{bit}"] > 0.9)
    return code


def test_noise_gates_hold_codes_512_and_1023():
    assert noise_code(0) == 512
    assert noise_code(1) == 1023
