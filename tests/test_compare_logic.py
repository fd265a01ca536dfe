import sys
from pathlib import Path

import numpy as np
import pytest

from bench_results import write_dat

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import compare_logic  # noqa: E402
import test_tone  # noqa: E402

CODES = [0, 144, 288, 432, 576, 720, 864, 1008]
LSB = 1e-3
VBN = 0.83
VCAS = 1.17
CLEAN_LOG = "Initial Transient Solution\nNo. of Data Rows : 100\n"


def edge_ns(word):
    return 45 + 10 * word


def write_codes(path, codes=CODES):
    lines = [f"# stop_ns = {edge_ns(len(codes) - 1) + 10.5:g}", "word,code,edge_ns,sample_ns"]
    lines += [f"{word},{code},{edge_ns(word):g},{edge_ns(word) + 9.5:g}" for word, code in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def staircase_run(folder, offsets=None, vbn_kick=-1e-6, vcas_kick=-20e-6, drop_column=None):
    """Settled levels of CODES, each word's own offset in LSB added, and the bias kicked after 1 ns."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0.0, (edge_ns(len(CODES) - 1) + 10.5) * 1e-9, 4001)
    levels = np.array(CODES, dtype=float) * LSB
    if offsets is not None:
        levels = levels + np.asarray(offsets) * LSB
    word = np.clip(np.floor((time * 1e9 - 45) / 10).astype(int), 0, len(CODES) - 1)
    vdiff = levels[word]
    kicked = time > 1e-9
    columns = {
        "time": time,
        "v(outp)": 0.9 - vdiff / 2,
        "v(outn)": 0.9 + vdiff / 2,
        "v(xdut.vbn)": VBN + np.where(kicked, vbn_kick, 0.0),
        "v(xdut.vcas)": VCAS + np.where(kicked, vcas_kick, 0.0),
        "v(dvdd)": np.full_like(time, 1.8),
        "v(rst_n)": np.where(time > 22.5e-9, 1.8, 0.0),
    }
    if drop_column:
        del columns[drop_column]
    write_dat(folder / "staircase.dat", columns)
    (folder / "run.log").write_text(CLEAN_LOG)
    return folder


def run_compare(tmp_path, reference, candidate, bench="staircase", codes=None, capsys=None):
    codes = codes or write_codes(tmp_path / "staircase8.codes")
    status = compare_logic.main(["--bench", bench, "--codes", str(codes),
                                 "--reference", str(reference), "--candidate", str(candidate)])
    printed = {}
    if capsys is not None:
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed


# SETTLED SAMPLES

def test_identical_runs_agree(tmp_path, capsys):
    reference = staircase_run(tmp_path / "kit")
    candidate = staircase_run(tmp_path / "cosim")
    status, printed = run_compare(tmp_path, reference, candidate, capsys=capsys)
    assert status == 0
    assert printed["settled_change_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert printed["vbn_kick_change_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset, status", [(0.01, 0), (0.03, 1)])
def test_one_moved_sample_is_found(tmp_path, capsys, offset, status):
    offsets = np.zeros(len(CODES))
    offsets[3] = offset
    reference = staircase_run(tmp_path / "kit")
    candidate = staircase_run(tmp_path / "cosim", offsets=offsets)
    result, printed = run_compare(tmp_path, reference, candidate, capsys=capsys)
    assert result == status
    assert printed["settled_change_lsb"] == pytest.approx(offset, rel=1e-3)
    assert printed["settled_change_code"] == CODES[3]


def test_change_keeps_its_sign_in_both_orders(tmp_path, capsys):
    offsets = np.zeros(len(CODES))
    offsets[2], offsets[5] = 0.004, -0.012
    plain = staircase_run(tmp_path / "kit")
    moved = staircase_run(tmp_path / "cosim", offsets=offsets)
    _, forward = run_compare(tmp_path, plain, moved, capsys=capsys)
    _, backward = run_compare(tmp_path, moved, plain, capsys=capsys)
    assert forward["settled_change_lsb"] == pytest.approx(-0.012, rel=1e-2)
    assert forward["settled_change_code"] == CODES[5]
    assert backward["settled_change_lsb"] == pytest.approx(0.012, rel=1e-2)


# BIAS NODES

@pytest.mark.parametrize("kick, status", [(-2.5e-6, 0), (-4e-6, 1)])
def test_vbn_kick_change(tmp_path, capsys, kick, status):
    reference = staircase_run(tmp_path / "kit", vbn_kick=-1e-6)
    candidate = staircase_run(tmp_path / "cosim", vbn_kick=kick)
    result, printed = run_compare(tmp_path, reference, candidate, capsys=capsys)
    assert result == status
    assert printed["vbn_kick_change_uv"] == pytest.approx((kick + 1e-6) * 1e6, rel=1e-3)
    assert printed["vbn_sample_change_uv"] == pytest.approx((kick + 1e-6) * 1e6, rel=1e-3)


def test_vcas_kick_change(tmp_path, capsys):
    reference = staircase_run(tmp_path / "kit", vcas_kick=-20e-6)
    candidate = staircase_run(tmp_path / "cosim", vcas_kick=-0.3e-3)
    result, printed = run_compare(tmp_path, reference, candidate, capsys=capsys)
    assert result == 1
    assert printed["vcas_kick_change_mv"] == pytest.approx(-0.28, rel=1e-3)


# REFUSED INPUTS

def test_missing_run_fails(tmp_path):
    reference = staircase_run(tmp_path / "kit")
    status, _ = run_compare(tmp_path, reference, tmp_path / "absent")
    assert status == 1


def test_missing_bias_column_fails(tmp_path):
    reference = staircase_run(tmp_path / "kit")
    candidate = staircase_run(tmp_path / "cosim", drop_column="v(xdut.vbn)")
    status, _ = run_compare(tmp_path, reference, candidate)
    assert status == 1


def test_failed_simulation_log_fails(tmp_path):
    reference = staircase_run(tmp_path / "kit")
    candidate = staircase_run(tmp_path / "cosim")
    (candidate / "run.log").write_text("Error: timestep too small\n")
    status, _ = run_compare(tmp_path, reference, candidate)
    assert status == 1


# TONE

def tone_run(folder, hd3_dbc):
    folder.mkdir(parents=True, exist_ok=True)
    time = test_tone.time_grid(0.0)
    levels = test_tone.sine_levels([(3, hd3_dbc, 0.4)])
    columns = test_tone.columns(time, test_tone.waveform(time, levels), test_tone.clock(time))
    columns["v(xdut.vbn)"] = np.full_like(time, VBN)
    columns["v(xdut.vcas)"] = np.full_like(time, VCAS)
    write_dat(folder / "tone.dat", columns)
    (folder / "run.log").write_text(CLEAN_LOG)
    return folder


@pytest.mark.parametrize("hd3_after, status", [(-51.7, 0), (-49.0, 1)])
def test_tone_hd3_change_against_a_tenth_of_the_limit(tmp_path, capsys, hd3_after, status):
    codes = tmp_path / "tone.codes"
    codes.write_text(test_tone.stimulus.generate()["tone.codes"])
    reference = tone_run(tmp_path / "kit", -51.5)
    candidate = tone_run(tmp_path / "cosim", hd3_after)
    result, printed = run_compare(tmp_path, reference, candidate, bench="tone", codes=codes, capsys=capsys)
    assert result == status
    assert printed["hd3_change_db"] == pytest.approx(hd3_after + 51.5, abs=0.05)
    expected = abs(10 ** (hd3_after / 20) - 10 ** (-51.5 / 20)) / 1e-3
    assert printed["hd3_change_of_limit"] == pytest.approx(expected, rel=0.02)
    assert printed["sfdr_change_db"] == pytest.approx(-51.5 - hd3_after, abs=0.05)
    assert "settled_change_lsb" in printed


def test_unknown_judged_figure_fails():
    assert compare_logic.exceeded({"settled_change_lsb": 0.0}, "staircase") == [
        "vbn_kick_change_uv was not measured", "vcas_kick_change_mv was not measured"]


# CUT TONE RECORD, PERIOD BY PERIOD

CUT_LAST_WORD = 31


def cut_codes(path):
    lines = []
    for line in test_tone.stimulus.generate()["tone.codes"].splitlines():
        if line.startswith("# stop_ns"):
            line = f"# stop_ns = {edge_ns(CUT_LAST_WORD) + 10.5:g}"
        elif line[:1].isdigit() and int(line.split(",")[0]) > CUT_LAST_WORD:
            continue
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def cut_tone_run(folder, areas=None, delay=0.0):
    """The tone at its code levels, delayed against the clock, with extra area (V s) in the given words."""
    folder.mkdir(parents=True, exist_ok=True)
    time = test_tone.time_grid(0.0)
    levels = test_tone.code_levels()
    glitches = np.zeros(len(levels))
    for word, area in (areas or {}).items():
        glitches[word] = area
    output = test_tone.waveform(time, levels, glitches, shift=delay)
    columns = test_tone.columns(time, output, test_tone.clock(time))
    columns["v(xdut.vbn)"] = np.full_like(time, VBN)
    columns["v(xdut.vcas)"] = np.full_like(time, VCAS)
    write_dat(folder / "tone.dat", columns)
    (folder / "run.log").write_text(CLEAN_LOG)
    return folder


def test_margin_is_the_limit_less_the_worst_spur():
    assert compare_logic.tone_margin() == pytest.approx(1e-3 - 10 ** (-65.3 / 20))


@pytest.mark.parametrize("area, status", [(0.5e-13, 0), (2.5e-13, 1), (-2.5e-13, 1)])
def test_one_period_area_against_a_tenth_of_the_margin(tmp_path, capsys, area, status):
    codes = cut_codes(tmp_path / "tone_cut.codes")
    reference = cut_tone_run(tmp_path / "ref")
    candidate = cut_tone_run(tmp_path / "ci", {12: area})
    result, printed = run_compare(tmp_path, reference, candidate, bench="periods", codes=codes, capsys=capsys)
    assert result == status
    lsb = test_tone.AMPLITUDE / 511.5
    assert printed["periods"] == 24
    assert printed["period_change_word"] == 12
    assert printed["period_change_lsb"] == pytest.approx(area / 10e-9 / lsb, rel=0.02)
    bound = 2 * abs(area) / 10e-9 / test_tone.AMPLITUDE
    assert printed["spur_bound_of_fundamental"] == pytest.approx(bound, rel=0.02)
    assert printed["spur_bound_of_margin"] == pytest.approx(bound / compare_logic.tone_margin(), rel=0.02)


def test_period_change_worst_in_both_orders(tmp_path, capsys):
    codes = cut_codes(tmp_path / "tone_cut.codes")
    plain = cut_tone_run(tmp_path / "ref")
    moved = cut_tone_run(tmp_path / "ci", {10: 0.4e-13, 20: -1.2e-13})
    _, forward = run_compare(tmp_path, plain, moved, bench="periods", codes=codes, capsys=capsys)
    _, backward = run_compare(tmp_path, moved, plain, bench="periods", codes=codes, capsys=capsys)
    assert forward["period_change_word"] == backward["period_change_word"] == 20
    assert forward["period_change_lsb"] == pytest.approx(-backward["period_change_lsb"], rel=1e-3)
    assert forward["period_change_lsb"] < 0


def test_cut_record_on_a_narrow_code_range_fails(tmp_path):
    codes = cut_codes(tmp_path / "tone_cut.codes")
    text = codes.read_text().splitlines()
    kept = [line for line in text if not line[:1].isdigit() or int(line.split(",")[0]) <= 10]
    codes.write_text("\n".join(kept).replace(f"stop_ns = {edge_ns(CUT_LAST_WORD) + 10.5:g}",
                                             f"stop_ns = {edge_ns(10) + 10.5:g}") + "\n")
    reference = cut_tone_run(tmp_path / "ref")
    candidate = cut_tone_run(tmp_path / "ci")
    status, _ = run_compare(tmp_path, reference, candidate, bench="periods", codes=codes)
    assert status == 1


def test_cut_record_with_a_missing_run_fails(tmp_path):
    codes = cut_codes(tmp_path / "tone_cut.codes")
    reference = cut_tone_run(tmp_path / "ref")
    status, _ = run_compare(tmp_path, reference, tmp_path / "absent", bench="periods", codes=codes)
    assert status == 1


@pytest.mark.parametrize("delay", [10e-12, -10e-12])
def test_delay_is_fitted_and_leaves_no_rest(tmp_path, capsys, delay):
    codes = cut_codes(tmp_path / "tone_cut.codes")
    reference = cut_tone_run(tmp_path / "ref")
    candidate = cut_tone_run(tmp_path / "ci", delay=delay)
    result, printed = run_compare(tmp_path, reference, candidate, bench="periods", codes=codes, capsys=capsys)
    assert printed["period_delay_ps"] == pytest.approx(delay * 1e12, rel=0.05)
    assert printed["spur_bound_of_margin"] > 1
    assert printed["rest_spur_bound_of_margin"] < 0.01
    assert result == 1


def test_rest_keeps_a_single_period_area_beside_a_delay(tmp_path, capsys):
    codes = cut_codes(tmp_path / "tone_cut.codes")
    reference = cut_tone_run(tmp_path / "ref")
    candidate = cut_tone_run(tmp_path / "ci", {20: 2.5e-13}, delay=10e-12)
    _, printed = run_compare(tmp_path, reference, candidate, bench="periods", codes=codes, capsys=capsys)
    lsb = test_tone.AMPLITUDE / 511.5
    assert printed["period_rest_word"] == 20
    assert printed["period_rest_lsb"] == pytest.approx(2.5e-13 / 10e-9 / lsb, rel=0.15)
    assert printed["rest_spur_bound_of_margin"] > 0.1
