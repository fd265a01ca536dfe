import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_results import assert_fails, figures, write_dat

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"

FREQUENCY = np.array([1e6, 10e6])
DENSITY = {512: [52e-12, 48e-12], 1023: [189e-12, 51e-12]}
CHECK = [0.908e-9, 0.908e-9]


def noise_run(folder, check_ratio=1.0, densities=None, log="Using SPARSE 1.3 as Direct Linear Solver\n"):
    densities = densities or DENSITY
    write_dat(folder / "noise_check.dat", {"frequency": FREQUENCY,
                                           "onoise_spectrum": np.array(CHECK) * check_ratio,
                                           "expected": np.array(CHECK)})
    for code, values in densities.items():
        write_dat(folder / f"noise_{code}.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.array(values)})
    (folder / "run.log").write_text(log)
    return folder


def run_noise(folder):
    return subprocess.run([sys.executable, str(POST / "noise.py"), "--dir", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def test_densities_in_picoamps(tmp_path):
    result = figures(run_noise(noise_run(tmp_path)))
    assert result["noise_512_1m_pa"] == pytest.approx(52, rel=1e-6)
    assert result["noise_512_10m_pa"] == pytest.approx(48, rel=1e-6)
    assert result["noise_1023_1m_pa"] == pytest.approx(189, rel=1e-6)
    assert result["noise_1023_10m_pa"] == pytest.approx(51, rel=1e-6)
    assert result["load_noise_ratio"] == pytest.approx(1.0)


def test_codes_and_frequencies_are_not_swapped(tmp_path):
    densities = {512: [10e-12, 20e-12], 1023: [30e-12, 40e-12]}
    result = figures(run_noise(noise_run(tmp_path, densities=densities)))
    assert [result[name] for name in ("noise_512_1m_pa", "noise_512_10m_pa",
                                      "noise_1023_1m_pa", "noise_1023_10m_pa")] == pytest.approx([10, 20, 30, 40])


@pytest.mark.parametrize("ratio, passes", [(1.01, True), (0.99, True), (0.5, False), (2.0, False), (0.0, False)])
def test_silent_or_doubled_resistor_fails(tmp_path, ratio, passes):
    result = run_noise(noise_run(tmp_path, check_ratio=ratio))
    if passes:
        assert figures(result)["load_noise_ratio"] == pytest.approx(ratio)
    else:
        assert_fails(result)


def test_worst_check_ratio_in_both_orders(tmp_path):
    folder = noise_run(tmp_path)
    for ratios, worst in (([1.005, 1.015], 1.015), ([0.985, 1.005], 0.985)):
        write_dat(folder / "noise_check.dat", {"frequency": FREQUENCY,
                                               "onoise_spectrum": np.array(CHECK) * ratios,
                                               "expected": np.array(CHECK)})
        assert figures(run_noise(folder))["load_noise_ratio"] == pytest.approx(worst)


@pytest.mark.parametrize("name", ["noise_check.dat", "noise_512.dat", "noise_1023.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = noise_run(tmp_path)
    (folder / name).unlink()
    assert_fails(run_noise(folder))


def test_missing_frequency_fails(tmp_path):
    folder = noise_run(tmp_path)
    write_dat(folder / "noise_512.dat", {"frequency": FREQUENCY[:1], "onoise_spectrum": np.array([52e-12])})
    assert_fails(run_noise(folder))


@pytest.mark.parametrize("damage", ["garble", "header", "zero"])
def test_garbled_or_empty_spectrum_fails(tmp_path, damage):
    folder = noise_run(tmp_path)
    path = folder / "noise_1023.dat"
    if damage == "garble":
        path.write_text(path.read_text().replace("1.89", "1.8x"))
    elif damage == "header":
        path.write_text(path.read_text().replace("onoise_spectrum", "inoise_spectrum"))
    else:
        write_dat(path, {"frequency": FREQUENCY, "onoise_spectrum": np.zeros(2)})
    assert_fails(run_noise(folder))


def test_operating_point_fallback_fails(tmp_path):
    folder = noise_run(tmp_path, log="Warning: transient op started\n")
    assert_fails(run_noise(folder))
