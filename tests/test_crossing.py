import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_results import assert_fails, figures, write_dat

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "crossing.py"

AVDD = 1.8
FALL_EDGE = 15e-9
RISE_EDGE = 25e-9
RISE_TIME = 0.2e-9
FALL_TIME = 0.3e-9
START = 0.5e-9
COMMON = 0.85
CLEAN_LOG = "Initial Transient Solution\nNo. of Data Rows : 3201\n"


# SYNTHETIC RUNS

def ramp(time, start, duration):
    return np.clip((time - start) / duration, 0.0, 1.0)


def edge(time, clock, level):
    """Rising gate from clock + START, falling gate timed so that the pair crosses at level x AVDD."""
    falling_start = clock + START + level * RISE_TIME - (1 - level) * FALL_TIME
    return ramp(time, clock + START, RISE_TIME), 1 - ramp(time, falling_start, FALL_TIME)


def dip(time, center, depth, width=0.3e-9):
    return depth * np.exp(-((time - center) / width) ** 2)


def make_columns(rise_level=0.75, fall_level=0.65, rise_dip=0.05, fall_dip=0.03, release=7.5e-9):
    time = np.arange(0, 32.001e-9, 10e-12)
    up, down = edge(time, FALL_EDGE, fall_level)       # GN rises and GP falls
    rising, falling = edge(time, RISE_EDGE, rise_level)
    gp = np.where(time < RISE_EDGE, down, rising)
    gn = np.where(time < RISE_EDGE, up, falling)
    com = (COMMON - dip(time, FALL_EDGE + 0.7e-9, fall_dip) - dip(time, RISE_EDGE + 0.7e-9, rise_dip))
    return {
        "time": time,
        "v(gp)": AVDD * gp,
        "v(gn)": AVDD * gn,
        "v(com)": com,
        "v(avdd)": np.full_like(time, AVDD),
        "v(rst_n)": AVDD * ramp(time, release, 0.1e-9),
    }


def make_run(folder, columns=None, log=CLEAN_LOG):
    write_dat(folder / "crossing.dat", columns if columns is not None else make_columns())
    (folder / "run.log").write_text(log)
    return folder


def run_post(folder, rise="25", fall="15"):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--rise-ns", rise, "--fall-ns", fall]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


# KNOWN CROSSINGS

def test_known_levels_and_delays(tmp_path):
    result = figures(run_post(make_run(tmp_path)))
    assert result["rise_fraction"] == pytest.approx(0.75, abs=2e-3)
    assert result["fall_fraction"] == pytest.approx(0.65, abs=2e-3)
    assert result["rise_delay_ns"] == pytest.approx((START + 0.75 * RISE_TIME) * 1e9, abs=2e-3)
    assert result["fall_delay_ns"] == pytest.approx((START + 0.65 * RISE_TIME) * 1e9, abs=2e-3)


@pytest.mark.parametrize("rise_level, fall_level", [(0.8, 0.4), (0.4, 0.8)])
def test_edges_are_not_swapped(tmp_path, rise_level, fall_level):
    result = figures(run_post(make_run(tmp_path, make_columns(rise_level, fall_level))))
    assert result["rise_fraction"] == pytest.approx(rise_level, abs=2e-3)
    assert result["fall_fraction"] == pytest.approx(fall_level, abs=2e-3)


def test_fraction_is_of_the_supply(tmp_path):
    columns = make_columns(0.6, 0.6)
    for name in ("v(gp)", "v(gn)", "v(avdd)", "v(rst_n)"):
        columns[name] = columns[name] * 1.62 / AVDD
    result = figures(run_post(make_run(tmp_path, columns)))
    assert result["rise_fraction"] == pytest.approx(0.6, abs=2e-3)
    assert result["fall_fraction"] == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("rise_dip, fall_dip", [(0.10, 0.02), (0.02, 0.10)])
def test_common_node_minimum_in_both_orders(tmp_path, rise_dip, fall_dip):
    result = figures(run_post(make_run(tmp_path, make_columns(rise_dip=rise_dip, fall_dip=fall_dip))))
    assert result["common_node_min_v"] == pytest.approx(COMMON - 0.10, abs=1e-3)


# REFUSED RUNS

def test_edge_times_swapped_fail(tmp_path):
    assert_fails(run_post(make_run(tmp_path), rise="15", fall="25"))


def test_edge_without_crossing_fails(tmp_path):
    columns = make_columns()
    late = columns["time"] >= RISE_EDGE
    columns["v(gp)"][late] = 0.0
    columns["v(gn)"][late] = AVDD
    assert_fails(run_post(make_run(tmp_path, columns)))


def test_glitch_with_three_crossings_fails(tmp_path):
    columns = make_columns()
    time = columns["time"]
    glitch = np.abs(time - (RISE_EDGE + 2e-9)) < 0.1e-9
    columns["v(gp)"] = columns["v(gp)"] - 0.6 * AVDD * glitch
    columns["v(gn)"] = columns["v(gn)"] + 0.9 * AVDD * glitch
    assert_fails(run_post(make_run(tmp_path, columns)))


def test_gates_off_the_rails_fail(tmp_path):
    columns = make_columns()
    columns["v(gp)"] = np.minimum(columns["v(gp)"], 0.8 * AVDD)
    assert_fails(run_post(make_run(tmp_path, columns)))


@pytest.mark.parametrize("release", [-1e-9, 16e-9])
def test_reset_must_hold_through_the_operating_point(tmp_path, release):
    assert_fails(run_post(make_run(tmp_path, make_columns(release=release))))


@pytest.mark.parametrize("line", ["Note: Transient op started", "Warning: stepping failed",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_bad_log_fails(tmp_path, line):
    assert_fails(run_post(make_run(tmp_path, log=CLEAN_LOG + line + "\n")))


def test_missing_waveform_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "crossing.dat").unlink()
    assert_fails(run_post(tmp_path))


def test_missing_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "run.log").unlink()
    assert_fails(run_post(tmp_path))


@pytest.mark.parametrize("name", ["v(gp)", "v(gn)", "v(com)", "v(avdd)", "v(rst_n)"])
def test_missing_column_fails(tmp_path, name):
    columns = make_columns()
    del columns[name]
    assert_fails(run_post(make_run(tmp_path, columns)))


@pytest.mark.parametrize("damage", ["truncate", "text", "short_row"])
def test_garbled_waveform_fails(tmp_path, damage):
    make_run(tmp_path)
    path = tmp_path / "crossing.dat"
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:len(lines) // 2]
    elif damage == "text":
        lines[1500] = lines[1500].replace("e", "x", 1)
    else:
        lines[1500] = " ".join(lines[1500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path))


def test_no_run_folder_fails(tmp_path):
    command = [sys.executable, str(SCRIPT), "--rise-ns", "25", "--fall-ns", "15"]
    environment = {"PATH": "/usr/bin:/bin"}
    assert_fails(subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment))
