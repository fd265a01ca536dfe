import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_results import assert_fails, figures, write_dat

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "startup.py"

ARRIVAL = 3e-6
RAMP = 1e-6
VBN = 0.83
VCAS = 1.17
SETTLED = 10.8e-3
OUTP = 1.3
CLEAN_LOG = f"vbn_v = {VBN}\nvcas_v = {VCAS}\nNo. of Data Rows : 1001\n"


# SYNTHETIC RUNS

def settling(time, start, final, tau):
    """Exponential approach from start to final after IREF arrives, held at start before."""
    after = np.clip(time - ARRIVAL, 0.0, None)
    return final + (start - final) * np.exp(-after / tau)


def band_time(start, final, tau, band=0.01):
    return tau * np.log(abs(start - final) / (band * final))


def pulse(time, centre, width):
    return np.exp(-(((time - centre) / width) ** 2))


def supply(time, peaks=()):
    """Current drawn from AVDD: a ramp to the settled value after IREF arrives, plus (time, amps) pulses."""
    drawn = SETTLED * np.clip((time - ARRIVAL) / 20e-6, 0.0, 1.0)
    for centre, height in peaks:
        drawn = drawn + height * pulse(time, centre, 1e-6)
    return drawn


def output(time, dips=()):
    """OUTP rising with AVDD, then (time, volts) dips below its settled value."""
    outp = OUTP * np.clip(time / RAMP, 0.0, 1.0)
    for centre, depth in dips:
        outp = outp - depth * pulse(time, centre, 1e-6)
    return outp


def make_run(folder, vbn, vcas, time, log=CLEAN_LOG, drawn=None, outp=None, drop=()):
    folder.mkdir(parents=True, exist_ok=True)
    drawn = supply(time) if drawn is None else drawn
    outp = output(time) if outp is None else outp
    columns = {"time": time, "v(vbn)": vbn, "v(vcas)": vcas, "v(outp)": outp, "i(vavdd)": -drawn}
    write_dat(folder / "startup.dat", {name: value for name, value in columns.items() if name not in drop})
    (folder / "run.log").write_text(log)
    return folder


def run_post(folder, arrival_us="3", ramp_us="1", settle_us=None):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--iref-us", arrival_us, "--ramp-us", ramp_us]
    if settle_us is not None:
        command += ["--settle-us", settle_us]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT / "benches" / "post")


def steady_run(folder, **extra):
    return make_run(folder, settling(COARSE, 1.8, VBN, 5e-6), settling(COARSE, 0.0, VCAS, 5e-6), COARSE, **extra)


TIME = np.linspace(0, 200e-6, 200001)
COARSE = np.linspace(0, 200e-6, 20001)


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


# SUPPLY CURRENT AND OUTPUT

@pytest.mark.parametrize("first, second", [(16e-3, 8e-3), (8e-3, 16e-3)])
def test_highest_current_peak_is_taken(tmp_path, first, second):
    drawn = supply(COARSE, peaks=[(10e-6, first), (40e-6, second)])
    result = figures(run_post(steady_run(tmp_path, drawn=drawn)))
    peak = SETTLED * 7e-6 / 20e-6 + first if first > second else SETTLED + second
    assert result["avdd_peak_ma"] == pytest.approx(peak * 1e3, rel=1e-3)
    assert result["avdd_settled_ma"] == pytest.approx(SETTLED * 1e3, rel=1e-6)
    assert result["avdd_peak_ratio"] == pytest.approx(peak / SETTLED, rel=1e-3)


def test_a_doubled_surge_doubles_the_excess(tmp_path):
    single = figures(run_post(steady_run(tmp_path / "single", drawn=supply(COARSE, peaks=[(60e-6, 8e-3)]))))
    double = figures(run_post(steady_run(tmp_path / "double", drawn=supply(COARSE, peaks=[(60e-6, 16e-3)]))))
    assert single["avdd_peak_ratio"] == pytest.approx((SETTLED + 8e-3) / SETTLED, rel=1e-4)
    assert double["avdd_peak_ratio"] == pytest.approx((SETTLED + 16e-3) / SETTLED, rel=1e-4)


def test_current_without_a_surge_has_ratio_one(tmp_path):
    result = figures(run_post(steady_run(tmp_path)))
    assert result["avdd_peak_ma"] == pytest.approx(SETTLED * 1e3, rel=1e-6)
    assert result["avdd_peak_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_settled_current_is_the_end_of_the_record(tmp_path):
    drawn = supply(COARSE) + np.where(COARSE > 150e-6, SETTLED, 0.0)
    result = figures(run_post(steady_run(tmp_path, drawn=drawn)))
    assert result["avdd_settled_ma"] == pytest.approx(2 * SETTLED * 1e3, rel=1e-6)
    assert result["avdd_peak_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.2, 0.6), (0.6, 1.2)])
def test_highest_vbn_is_taken(tmp_path, first, second):
    vbn = VBN + first * pulse(COARSE, 10e-6, 1e-6) + second * pulse(COARSE, 40e-6, 1e-6)
    result = figures(run_post(make_run(tmp_path, vbn, np.full_like(COARSE, VCAS), COARSE)))
    assert result["vbn_peak_v"] == pytest.approx(VBN + max(first, second), abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.8, 0.4), (0.4, 0.8)])
def test_lowest_output_is_taken(tmp_path, first, second):
    outp = output(COARSE, dips=[(10e-6, first), (40e-6, second)])
    result = figures(run_post(steady_run(tmp_path, outp=outp)))
    assert result["outp_low_v"] == pytest.approx(OUTP - max(first, second), abs=1e-4)


def test_output_during_the_supply_ramp_is_ignored(tmp_path):
    result = figures(run_post(steady_run(tmp_path, outp=output(COARSE, dips=[(20e-6, 0.3)]))))
    assert result["outp_low_v"] == pytest.approx(OUTP - 0.3, abs=1e-4)
    early = figures(run_post(steady_run(tmp_path, outp=output(COARSE, dips=[(20e-6, 0.3)])), ramp_us="0"))
    assert early["outp_low_v"] == pytest.approx(0.0, abs=1e-9)


# REFUSED RUNS

@pytest.mark.parametrize("column", ["i(vavdd)", "v(outp)", "v(vbn)", "v(vcas)"])
def test_missing_column_fails(tmp_path, column):
    assert_fails(run_post(steady_run(tmp_path, drop=(column,))))


@pytest.mark.parametrize("text", ["nan", "1.2e-3mA"])
def test_garbled_current_fails(tmp_path, text):
    folder = steady_run(tmp_path)
    lines = (folder / "startup.dat").read_text().splitlines()
    fields = lines[5000].split()
    fields[-1] = text
    lines[5000] = " ".join(fields)
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run_post(folder))


def test_current_of_the_wrong_sign_fails(tmp_path):
    assert_fails(run_post(steady_run(tmp_path, drawn=-supply(COARSE))))


def test_record_shorter_than_the_settling_window_fails(tmp_path):
    assert_fails(run_post(steady_run(tmp_path), settle_us="300"))


def test_record_ending_before_the_supply_is_up_fails(tmp_path):
    assert_fails(run_post(steady_run(tmp_path), ramp_us="300"))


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
