import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_results import assert_fails, figures, write_dat

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "startup.py"

ARRIVAL = 3e-6
VBN = 0.83
VCAS = 1.17
CLEAN_LOG = f"vbn_v = {VBN}\nvcas_v = {VCAS}\nNo. of Data Rows : 1001\n"


# SYNTHETIC RUNS

def settling(time, start, final, tau):
    """Exponential approach from start to final after IREF arrives, held at start before."""
    after = np.clip(time - ARRIVAL, 0.0, None)
    return final + (start - final) * np.exp(-after / tau)


def band_time(start, final, tau, band=0.01):
    return tau * np.log(abs(start - final) / (band * final))


def make_run(folder, vbn, vcas, time, log=CLEAN_LOG):
    folder.mkdir(parents=True, exist_ok=True)
    write_dat(folder / "startup.dat", {"time": time, "v(vbn)": vbn, "v(vcas)": vcas})
    (folder / "run.log").write_text(log)
    return folder


def run_post(folder, arrival_us="3"):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), "--iref-us", arrival_us],
                          capture_output=True, text=True, cwd=ROOT / "benches" / "post")


TIME = np.linspace(0, 200e-6, 200001)


# KNOWN ANSWERS

@pytest.mark.parametrize("vbn_tau, vcas_tau", [(4e-6, 9e-6), (9e-6, 4e-6)])
def test_later_of_the_two_traces_sets_the_time(tmp_path, vbn_tau, vcas_tau):
    vbn = settling(TIME, 1.8, VBN, vbn_tau)
    vcas = settling(TIME, 0.0, VCAS, vcas_tau)
    expected = max(band_time(1.8, VBN, vbn_tau), band_time(0.0, VCAS, vcas_tau))
    result = figures(run_post(make_run(tmp_path, vbn, vcas, TIME)))
    assert result["startup_us"] == pytest.approx(expected * 1e6, abs=0.01)
    assert result["vbn_end_v"] == pytest.approx(VBN, rel=1e-4)
    assert result["vcas_end_v"] == pytest.approx(VCAS, rel=1e-4)


def test_time_counts_from_the_arrival_of_iref(tmp_path):
    vbn = settling(TIME, 1.8, VBN, 5e-6)
    vcas = settling(TIME, 0.0, VCAS, 5e-6)
    folder = make_run(tmp_path, vbn, vcas, TIME)
    early = figures(run_post(folder, arrival_us="3"))["startup_us"]
    late = figures(run_post(folder, arrival_us="1"))["startup_us"]
    assert late - early == pytest.approx(2.0, abs=0.01)


def test_a_late_excursion_restarts_the_count(tmp_path):
    vbn = settling(TIME, 1.8, VBN, 4e-6)
    vcas = settling(TIME, 0.0, VCAS, 4e-6)
    vcas[(TIME > 60e-6) & (TIME < 61e-6)] = VCAS * 0.97
    result = figures(run_post(make_run(tmp_path, vbn, vcas, TIME)))
    assert result["startup_us"] == pytest.approx(61 - 3, abs=0.01)


def test_band_is_relative_to_the_operating_point(tmp_path):
    vbn = np.where(TIME < 20e-6, 1.8, VBN * 1.005)
    vcas = np.where(TIME < 30e-6, 0.0, VCAS * 0.985)
    result = figures(run_post(make_run(tmp_path, vbn, vcas, TIME)))
    assert result["startup_us"] == pytest.approx(197, abs=0.01)


def test_a_bias_that_never_starts_prints_the_record_length(tmp_path):
    vbn = np.where(TIME < ARRIVAL, 0.0, 1.8)
    vcas = np.full_like(TIME, 2e-3)
    result = figures(run_post(make_run(tmp_path, vbn, vcas, TIME)))
    assert result["startup_us"] == pytest.approx(197, abs=0.01)
    assert result["vbn_end_v"] == pytest.approx(1.8)


def test_traces_inside_before_arrival_do_not_count(tmp_path):
    vbn = np.full_like(TIME, VBN)
    vcas = np.full_like(TIME, VCAS)
    result = figures(run_post(make_run(tmp_path, vbn, vcas, TIME)))
    assert result["startup_us"] == pytest.approx(0.0, abs=0.01)


# REFUSED RUNS

def test_missing_waveforms_fail(tmp_path):
    folder = make_run(tmp_path, settling(TIME, 1.8, VBN, 5e-6), settling(TIME, 0.0, VCAS, 5e-6), TIME)
    (folder / "startup.dat").unlink()
    assert_fails(run_post(folder))


def test_missing_operating_point_fails(tmp_path):
    folder = make_run(tmp_path, settling(TIME, 1.8, VBN, 5e-6), settling(TIME, 0.0, VCAS, 5e-6), TIME,
                      log=f"vbn_v = {VBN}\n")
    assert_fails(run_post(folder))


def test_garbled_waveforms_fail(tmp_path):
    folder = make_run(tmp_path, settling(TIME, 1.8, VBN, 5e-6), settling(TIME, 0.0, VCAS, 5e-6), TIME)
    with (folder / "startup.dat").open("a") as handle:
        handle.write("1.0 two\n")
    assert_fails(run_post(folder))


def test_record_ending_before_arrival_fails(tmp_path):
    time = np.linspace(0, 2e-6, 101)
    folder = make_run(tmp_path, np.zeros_like(time), np.zeros_like(time), time)
    assert_fails(run_post(folder))


def test_failed_operating_point_fails(tmp_path):
    folder = make_run(tmp_path, settling(TIME, 1.8, VBN, 5e-6), settling(TIME, 0.0, VCAS, 5e-6), TIME,
                      log=CLEAN_LOG + "Warning: transient op started\n")
    assert_fails(run_post(folder))
